.subckt sampler VIN SAMPLE BOOT VDDA VSS

* sample complements
* GNDON rises fast and falls slowly, DISON the other way round. the capacitor bottom is then grounded before
* BOOT discharges, so BOOT first falls with it to about VDDA, and it stays grounded while BOOT is first boosted.
* 1x0.15: fast GNDON rise, so CBOT is grounded first
xgndp GNDON SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42x1: slow GNDON fall
* a 2 um channel dumped its charge on GNDON at turn-off and kicked it 0.08 V below VSS. half the length on
* twice the load keeps the delay with a quarter of the kick.
xgndn GNDON SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42x1: slow DISON rise, as xgndn
xdisp DISON SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42x0.15: fast DISON fall, so the discharge lets go of BOOT first
xdisn DISON SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 6x6 (76 fF): sets both slow edges and holds the kicks from SAMPLE to about 20 mV
xgndcap GNDON VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 mult=1
xdiscap DISON VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 mult=1

* boost capacitor
* 14x14: 400 fF, about ten times the gate load of the 47 unit input switches and the keepers on BOOT
xcboost CTOP CBOT sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1 mult=1

* recharge while holding
* both pfets keep their n-well on CTOP, the highest node of the cell, so no junction opens when CTOP rises above VDDA
* 2x0.15: recharges CTOP well within the hold time
xcharge VDDA BOOT CTOP CTOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.4x0.15: holds CBOT near VSS while BOOT draws its first charge from CTOP
* a wider device grounds CBOT faster than BOOT can follow at the hold edge, and xinput then sees more than VDDA.
xground CBOT GNDON VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.4 ps=5.4

* boost path while tracking
* xinput, xgatehold, xprotect and xclamp sit in an isolated p-well on CBOT, inside a deep n-well on CTOP
* shared with the pfets. with the bulk on VSS their gate or drain saw VIN + VDDA (3.0 V) to the bulk, and
* the p-well junction now sees only the capacitor's voltage.
* 1x0.15: BOOT reaches 90% of VDDA within about 1 ns, and the gate charge it moves stays small
xtop BOOT GATE CTOP CTOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2x0.15: carries VIN onto CBOT, so CBOT and BOOT follow the input
xinput VIN BOOT CBOT CBOT sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate of the boost pfet
* 0.42x0.15: minimum, since its channel charge kicks GATE above VDDA as SAMPLE rises
xgateup GATE SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42x0.15: minimum, enough to take GATE to CBOT in under 0.2 ns
xgatekick GATE SAMPLE CBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42x1: weaker than the pull-up, so GATE goes high once BOOT has fallen to about VDDA
xgatehold GATE BOOT CBOT CBOT sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOOT discharge
* xprotect takes its gate from GATE, and xclamp holds its source at VIN while tracking, so it stays off
* with exactly VDDA from drain to source
* 1.5x0.15: as strong as xdischarge behind it, with little gate charge to couple into BOOT and GATE
xprotect BOOT GATE MID CBOT sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 0.42x0.15: minimum, only holds MID
xclamp MID BOOT CBOT CBOT sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1x0.15: BOOT falls below 0.3 V within 7 ns of the hold edge at tt and 14 ns at ss_cold
xdischarge MID DISON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* CTOP includes the deep n-well's bottom junction to the substrate
cwboot BOOT VSS 8f
cwtop CTOP VSS 10f
cwbot CBOT VSS 8f
cwgate GATE VSS 1f

.ends

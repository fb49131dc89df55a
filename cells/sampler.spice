.subckt sampler VIN SAMPLE BOOT VDDA VSS

* sample complements
* GNDON rises fast and falls slowly, DISON the other way round. The capacitor bottom is then grounded before
* BOOT discharges, so BOOT first falls with it to about VDDA, and it stays grounded while BOOT is first boosted.
xgndp GNDON SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgndn GNDON SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisp DISON SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisn DISON SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4x4 loads: the edge of SAMPLE would otherwise kick these weakly driven nodes 0.4 V past the rails
xgndcap GNDON VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
xdiscap DISON VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1

* boost capacitor
* 14x14: 400 fF, about ten times the gate load of the 47 unit input switches and the keepers on BOOT
xcboost CTOP CBOT sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1 mult=1

* recharge while holding
* both pfets keep their n-well on CTOP, the highest node of the cell, so no junction opens when CTOP rises above VDDA
xcharge VDDA BOOT CTOP CTOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xground CBOT GNDON VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* boost path while tracking
xtop BOOT GATE CTOP CTOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput VIN BOOT CBOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate of the boost pfet
xgateup GATE SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatekick GATE SAMPLE CBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42x0.5: weaker than the pull-up, so GATE goes high once BOOT has fallen to about VDDA
xgatehold GATE BOOT CBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOOT discharge
* xprotect takes its gate from GATE, and xclamp holds its source at VIN while tracking, so it stays off
* with exactly VDDA from drain to source
xprotect BOOT GATE MID VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclamp MID BOOT CBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdischarge MID DISON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwboot BOOT VSS 8f
cwtop CTOP VSS 3f
cwbot CBOT VSS 8f
cwgate GATE VSS 1f

.ends

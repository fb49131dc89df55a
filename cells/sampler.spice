.subckt sampler VIN SAMPLE BOOT VDDA VSS

* sample complements
* the ground switch turns on fast and off slowly, and the discharge the other way round, so that the capacitor
* bottom is grounded before BOOT discharges (BOOT falls with it to VDDA first) and BOOT is boosted from a grounded
* bottom plate (no undershoot below VSS when the boost pfet opens)
xgndp GNDON SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgndn GNDON SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisp DISON SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisn DISON SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* 0.42x1: weaker than the pull-up, so GATE goes high quickly when SAMPLE falls
xgatehold GATE BOOT CBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOOT discharge
* the protection device takes its gate from GATE and its source is held at VIN through xclamp while tracking, so it stays off and never sees more than VDDA across drain and source
xprotect BOOT GATE MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp MID BOOT CBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdischarge MID DISON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwboot BOOT VSS 8f
cwtop CTOP VSS 3f
cwbot CBOT VSS 8f
cwgate GATE VSS 1f

.ends

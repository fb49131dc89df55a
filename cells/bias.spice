.subckt bias PD NBIAS VDDA VSS

* power-down inverter
* 1/0.5 um: drives only the gate of xpd2
xpdi_p PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdi_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier
* 5x1 lvt diode, the unit that the preamp tail copies twice
xmn1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four units over the resistor: 11 uA at tt, 8.3 uA at ss_cold, 15.6 uA at ff_hot
xmn2 PG NBIAS RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 4x1 lvt mirror, one to one: l=1 keeps both branches equal, and lvt leaves the nfet stack and the
* resistor their headroom at 1.62 V
xmp1 NBIAS PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.69x14 high_po, 6.9 kohm at tt
xr1 RS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14

* start-up
* 0.42x15 pull-up, 0.4 to 1.1 uA while running; longer devices hit a bin with negative pclm at ss
xms1 SU PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 3x1 lvt sinks several times the pull-up once NBIAS is up, so the kick device is held off
xms2 SU NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.42x1 kick: pulls PG down until the loop runs, and leaks little once SU is low
xms3 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, only holds SU low in power-down
xms4 SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down switches
* minimum, they only hold NBIAS at VSS and PG at VDDA while the bias is off
xpd1 NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 PG PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw1 NBIAS VSS 10f
cw2 PG VSS 5f
cw3 SU VSS 2f
.ends

.subckt preamp INP INN OUTP OUTN NBIAS VDDA VSS

* input pair
* 32x0.5 lvt: 1.93 mV pair offset, and 0.2 V more tail headroom than nfet_01v8, so gain and
* bandwidth move under 6% from top-plate common mode 0.76 to 1.04 V at every corner
xm1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* tail
* 10x1 lvt, twice the bias diode: about 20 uA, saturated with the 0.2 V or more left under the pair at ss_cold
xmt TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* diode loads
* 3x1.5 lvt at about 2 uA: output common mode 0.82 V at ss_cold, 0.8 mV of offset through gm 21 uS
xm3 OUTN OUTN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 OUTP OUTP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bleed
* 3x2 lvt, three times the reference: carries about three quarters of each side, so gain is 8 to 10
* with the 60 MHz pole kept, and its 1.1 mV of offset stays small at gm/id 6
xm5 OUTN PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 OUTP PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bleed reference
* 1.5x1 lvt: 0.15 of the tail, about 2 to 4.5 uA over the corners
xm7 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends

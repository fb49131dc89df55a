.subckt preamp INP INN OUTP OUTN NBIAS VDDA VSS

* input pair
* 16x0.5: 1.86 mV pair offset with the kit's small-device factor 1.10, gm/id 24 at ss_cold
xm1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail
* 10x1 lvt, twice the bias diode: about 20 uA, saturated at the 0.2 V left under the pair at ss_cold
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

* wire loads
cw1 OUTP VSS 5f
cw2 OUTN VSS 5f
cw3 TAIL VSS 3f
cw4 PB VSS 2f
.ends

.subckt preamp INP INN OUTP OUTN NBIAS VDDA VSS

* input pair
* 32x0.5 lvt: 1.93 mV pair offset, and 0.2 V more tail headroom than nfet_01v8, so gain and
* bandwidth move under 7% from top-plate common mode 0.76 to 1.04 V at every corner
xm1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* tail
* 15x1 lvt, three bias diodes: 33 uA at tt, saturated with the 0.3 V left under the pair at ss_cold
xmt TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* diode loads
* 3x1.125 lvt at about 4 uA: output common mode 0.80 V at ss_cold and gain 7 to 9
xm3 OUTN OUTN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1.125 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 OUTP OUTP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=1.125 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bleed
* 4.5x4 lvt takes three quarters of each side. a bleed of 90% left the diodes a difference that
* mismatch moved by half, so the pole fell to 32 MHz in some samples. at l=4 the bleed runs at
* gm/id 3.6 with 2.6 mV of Vth sigma, which moves the diode current by about 3%
xm5 OUTN PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm6 OUTP PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58

* bleed reference
* 4.2x4 lvt, the bleed's length, so the two track over the corners
xm7 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98
* 5x1 lvt, one bias diode: 11 uA at tt
xm8 PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends

* one bit: its bottom-plate switches and their break-before-make decode
* CMON waits for RN low and PON low (RPB high), so the VCM switch closes only after both reference switches
* have opened. RPB and RN wait for CMONB high, which follows CMON low, so a reference switch closes only after
* both VCM devices have opened. the order then holds at every corner, whatever the gate delays.
* the pull-ups of CMONB, PON and RN are hvt because they are the decode devices that are off in power-down,
* where a plain pfet leaks about 50 nA/um at ff_hot.
.subckt cdac_bit BP HI LO SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS
+ wup=1 wsel=0.42 wlate=0.42 wcmb=1 wrpb=0.42 wrnb=0.42 wrngp=0.42 wrngn=0.42 win=0.42 wrp=0.6 wrn=0.42 wcm=1.5

* vcm switch decode
* the pull-ups are five in series, so they are widened to 2 um on the large bits
xcmp1 CA SAMPLE_LATE VDDA VDDA sky130_fd_pr__pfet_01v8 w={wup} l=0.15 ad={0.29*wup} as={0.29*wup} pd={2*wup+0.58} ps={2*wup+0.58}
xcmp2 CB LO CA VDDA sky130_fd_pr__pfet_01v8 w={wup} l=0.15 ad={0.29*wup} as={0.29*wup} pd={2*wup+0.58} ps={2*wup+0.58}
xcmp3 CC HI CB VDDA sky130_fd_pr__pfet_01v8 w={wup} l=0.15 ad={0.29*wup} as={0.29*wup} pd={2*wup+0.58} ps={2*wup+0.58}
xcmp4 CD RN CC VDDA sky130_fd_pr__pfet_01v8 w={wup} l=0.15 ad={0.29*wup} as={0.29*wup} pd={2*wup+0.58} ps={2*wup+0.58}
xcmp5 CMON PON CD VDDA sky130_fd_pr__pfet_01v8 w={wup} l=0.15 ad={0.29*wup} as={0.29*wup} pd={2*wup+0.58} ps={2*wup+0.58}
* HI and LO discharge the VCM gate at the head of the path to the reference switches
xcmn1 CMON HI VSS VSS sky130_fd_pr__nfet_01v8 w={wsel} l=0.15 ad={0.29*wsel} as={0.29*wsel} pd={2*wsel+0.58} ps={2*wsel+0.58}
xcmn2 CMON LO VSS VSS sky130_fd_pr__nfet_01v8 w={wsel} l=0.15 ad={0.29*wsel} as={0.29*wsel} pd={2*wsel+0.58} ps={2*wsel+0.58}
* half of wsel on SAMPLE_LATE, so that the VCM switch opens promptly as the input switch closes
xcmn3 CMON SAMPLE_LATE VSS VSS sky130_fd_pr__nfet_01v8 w={wlate} l=0.15 ad={0.29*wlate} as={0.29*wlate} pd={2*wlate+0.58} ps={2*wlate+0.58}
xcmn4 CMON RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmn5 CMON PON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a third of the VCM switch width, because its rise on the VCM gate times both reference switches
xcmbp CMONB CMON VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w={wcmb} l=0.15 ad={0.29*wcmb} as={0.29*wcmb} pd={2*wcmb+0.58} ps={2*wcmb+0.58}
xcmbn CMONB CMON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vrefp switch decode
* the series pull-down is sized to the VREFP gate, and PON follows RPB for the VCM decode
xrpbp1 RPB HI VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpbp2 RPB CMONB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpbn1 RPB HI RPS VSS sky130_fd_pr__nfet_01v8 w={wrpb} l=0.15 ad={0.29*wrpb} as={0.29*wrpb} pd={2*wrpb+0.58} ps={2*wrpb+0.58}
xrpbn2 RPS CMONB VSS VSS sky130_fd_pr__nfet_01v8 w={wrpb} l=0.15 ad={0.29*wrpb} as={0.29*wrpb} pd={2*wrpb+0.58} ps={2*wrpb+0.58}
xponp PON RPB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xponn PON RPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vrefn switch decode
* RNB drives only the RN inverter, so its series pull-down is half of RPB's
xrnbp1 RNB LO VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnbp2 RNB CMONB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnbn1 RNB LO RNS VSS sky130_fd_pr__nfet_01v8 w={wrnb} l=0.15 ad={0.29*wrnb} as={0.29*wrnb} pd={2*wrnb+0.58} ps={2*wrnb+0.58}
xrnbn2 RNS CMONB VSS VSS sky130_fd_pr__nfet_01v8 w={wrnb} l=0.15 ad={0.29*wrnb} as={0.29*wrnb} pd={2*wrnb+0.58} ps={2*wrnb+0.58}
xrngp RN RNB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w={wrngp} l=0.15 ad={0.29*wrngp} as={0.29*wrngp} pd={2*wrngp+0.58} ps={2*wrngp+0.58}
xrngn RN RNB VSS VSS sky130_fd_pr__nfet_01v8 w={wrngn} l=0.15 ad={0.29*wrngn} as={0.29*wrngn} pd={2*wrngn+0.58} ps={2*wrngn+0.58}

* bottom-plate switches
* per unit: input 0.42 um, VREFP 0.6 um, VREFN 0.42 um, VCM 1.5 um each side, so every unit branch
* is under 15 kohm at ss_cold (0.3 ns on 20 fF)
xin BP BOOT VIN VSS sky130_fd_pr__nfet_01v8 w={win} l=0.15 ad={0.29*win} as={0.29*win} pd={2*win+0.58} ps={2*win+0.58}
xrp BP RPB VREFP VDDA sky130_fd_pr__pfet_01v8 w={wrp} l=0.15 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xrn BP RN VREFN VSS sky130_fd_pr__nfet_01v8 w={wrn} l=0.15 ad={0.29*wrn} as={0.29*wrn} pd={2*wrn+0.58} ps={2*wrn+0.58}
xcmnl BP CMON VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wcm} l=0.35 ad={0.29*wcm} as={0.29*wcm} pd={2*wcm+0.58} ps={2*wcm+0.58}
xcmpl BP CMONB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w={wcm} l=0.35 ad={0.29*wcm} as={0.29*wcm} pd={2*wcm+0.58} ps={2*wcm+0.58}

.ends cdac_bit

.subckt cdac TOP VIN BOOT SAMPLE SAMPLE_TOP HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 LO8 LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0 HIT LOT VREFP VREFN VCM VDDA VSS

* sample complements
xsinvp SAMPLEB SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinvn SAMPLEB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinvp SAMPLE_TOPB SAMPLE_TOP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinvn SAMPLE_TOPB SAMPLE_TOP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* late sample for the VCM switches
* 0.42x5.5 um on 34 fF and the 70 fF of the drawn bus keeps the VCM switches open until BOOT has fallen
* (15 ns at ss_cold). the input switches would otherwise short VIN to VCM for that time (1.9 mA and
* 19 pC a side at full scale).
xlatep SAMPLE_LATE SAMPLEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlaten SAMPLE_LATE SAMPLEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatecap SAMPLE_LATE VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1

* top-plate reset
* lvt transmission gates, because at ss_cold a plain device passing 0.9 V is below threshold; the LSB-segment node
* is reset with the top plate so that it has a DC path and starts every conversion at VCM
* 8 um a side: 2.3 kohm at ss_cold, 1.5 ns on the 32u array
xrtopn TOP SAMPLE_TOP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrtopp TOP SAMPLE_TOPB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrlsbn LSBTOP SAMPLE_TOP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrlsbp LSBTOP SAMPLE_TOPB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* capacitor arrays
* unit 3x3 um, 19.96 fF
xc8 TOP BP8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16 mult=16
xc7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8 mult=8
xc6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4 mult=4
xc5 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2 mult=2
xc4 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
xc3 LSBTOP BP3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8 mult=8
xc2 LSBTOP BP2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4 mult=4
xc1 LSBTOP BP1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2 mult=2
xc0 LSBTOP BP0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
xct LSBTOP BPT sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
* 3.145x3.14 um, 21.8 fF at tt. with the 1.5 fF of fixed TOP to LSBTOP coupling in the drawn array it makes the
* LSB segment weigh 1u against the junctions and wiring that load the LSB-segment node. trimmed with cdac_weights
* on the extracted array at tt, ss_cold, ss_hot and ff_hot, where the mean mirrored major carry of bits 4 to 8
* reads 0.987 to 0.992 LSB (0.994 to 1.000 on the first equal-metal array, where 3.14x3.14 um read 1.013 to 1.020)
xbridge TOP LSBTOP sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.14 m=1 mult=1

* bit switches
* decode widths scale with the switches that they drive, down to 0.42 um
xbit8 BP8 HI8 LO8 SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=2 wsel=4 wlate=2 wcmb=8 wrpb=3 wrnb=1.5 wrngp=4 wrngn=2 win=6.72 wrp=9.6 wrn=6.72 wcm=24
xbit7 BP7 HI7 LO7 SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=2 wsel=2 wlate=1 wcmb=4 wrpb=1.5 wrnb=0.75 wrngp=2 wrngn=1 win=3.36 wrp=4.8 wrn=3.36 wcm=12
xbit6 BP6 HI6 LO6 SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=1 wsel=1 wlate=0.5 wcmb=2 wrpb=0.75 wrnb=0.42 wrngp=1 wrngn=0.5 win=1.68 wrp=2.4 wrn=1.68 wcm=6
xbit5 BP5 HI5 LO5 SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=1 wsel=0.5 wlate=0.42 wcmb=1 wrpb=0.42 wrnb=0.42 wrngp=0.5 wrngn=0.42 win=0.84 wrp=1.2 wrn=0.84 wcm=3
xbit4 BP4 HI4 LO4 SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=1 wsel=0.42 wlate=0.42 wcmb=1 wrpb=0.42 wrnb=0.42 wrngp=0.42 wrngn=0.42 win=0.42 wrp=0.6 wrn=0.42 wcm=1.5
xbit3 BP3 HI3 LO3 SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=2 wsel=2 wlate=1 wcmb=4 wrpb=1.5 wrnb=0.75 wrngp=2 wrngn=1 win=3.36 wrp=4.8 wrn=3.36 wcm=12
xbit2 BP2 HI2 LO2 SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=1 wsel=1 wlate=0.5 wcmb=2 wrpb=0.75 wrnb=0.42 wrngp=1 wrngn=0.5 win=1.68 wrp=2.4 wrn=1.68 wcm=6
xbit1 BP1 HI1 LO1 SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=1 wsel=0.5 wlate=0.42 wcmb=1 wrpb=0.42 wrnb=0.42 wrngp=0.5 wrngn=0.42 win=0.84 wrp=1.2 wrn=0.84 wcm=3
xbit0 BP0 HI0 LO0 SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=1 wsel=0.42 wlate=0.42 wcmb=1 wrpb=0.42 wrnb=0.42 wrngp=0.42 wrngn=0.42 win=0.42 wrp=0.6 wrn=0.42 wcm=1.5

* termination
* switched like bit 0, so HIT and LOT move it half an LSB in the refinement mode; both stay low otherwise
xbitt BPT HIT LOT SAMPLE_LATE BOOT VIN VREFP VREFN VCM VDDA VSS cdac_bit
+ wup=1 wsel=0.42 wlate=0.42 wcmb=1 wrpb=0.42 wrnb=0.42 wrngp=0.42 wrngn=0.42 win=0.42 wrp=0.6 wrn=0.42 wcm=1.5

* dummy ring
* both plates on VSS, around the array and between the TOP and LSBTOP units
xcdummy VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=42 mult=42

.ends

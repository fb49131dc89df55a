* linear cdac: ideal switches and plain capacitors, with the ports and inner node names of cells/cdac.spice
* extra puts a capacitance from LSBTOP to VSS that the bridge (16 units over 15) does not absorb
.subckt cdac TOP VIN BOOT SAMPLE SAMPLE_TOP HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 LO8 LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0
+ HIT LOT VREFP VREFN VCM VDDA VSS unit=20f extra=0

* top-plate reset
.model reset sw vt=0.9 vh=0.1 ron=100 roff=1e15
stop TOP VCM SAMPLE_TOP VSS reset
slsb LSBTOP VCM SAMPLE_TOP VSS reset

* bottom plates
* the input while SAMPLE is high, else VREFP for HI, VREFN for LO and VCM for neither; the termination
* follows HIT and LOT
bbp8 DBP8 VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HI8) * v(VREFP) + v(LO8) * v(VREFN) + (v(VDDA) - v(HI8) - v(LO8)) * v(VCM)) / v(VDDA)
bbp7 DBP7 VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HI7) * v(VREFP) + v(LO7) * v(VREFN) + (v(VDDA) - v(HI7) - v(LO7)) * v(VCM)) / v(VDDA)
bbp6 DBP6 VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HI6) * v(VREFP) + v(LO6) * v(VREFN) + (v(VDDA) - v(HI6) - v(LO6)) * v(VCM)) / v(VDDA)
bbp5 DBP5 VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HI5) * v(VREFP) + v(LO5) * v(VREFN) + (v(VDDA) - v(HI5) - v(LO5)) * v(VCM)) / v(VDDA)
bbp4 DBP4 VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HI4) * v(VREFP) + v(LO4) * v(VREFN) + (v(VDDA) - v(HI4) - v(LO4)) * v(VCM)) / v(VDDA)
bbp3 DBP3 VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HI3) * v(VREFP) + v(LO3) * v(VREFN) + (v(VDDA) - v(HI3) - v(LO3)) * v(VCM)) / v(VDDA)
bbp2 DBP2 VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HI2) * v(VREFP) + v(LO2) * v(VREFN) + (v(VDDA) - v(HI2) - v(LO2)) * v(VCM)) / v(VDDA)
bbp1 DBP1 VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HI1) * v(VREFP) + v(LO1) * v(VREFN) + (v(VDDA) - v(HI1) - v(LO1)) * v(VCM)) / v(VDDA)
bbp0 DBP0 VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HI0) * v(VREFP) + v(LO0) * v(VREFN) + (v(VDDA) - v(HI0) - v(LO0)) * v(VCM)) / v(VDDA)
bbpt DBPT VSS v=v(SAMPLE) / v(VDDA) * v(VIN) + (1 - v(SAMPLE) / v(VDDA))
+ * (v(HIT) * v(VREFP) + v(LOT) * v(VREFN) + (v(VDDA) - v(HIT) - v(LOT)) * v(VCM)) / v(VDDA)
rbp8 DBP8 BP8 100
rbp7 DBP7 BP7 100
rbp6 DBP6 BP6 100
rbp5 DBP5 BP5 100
rbp4 DBP4 BP4 100
rbp3 DBP3 BP3 100
rbp2 DBP2 BP2 100
rbp1 DBP1 BP1 100
rbp0 DBP0 BP0 100
rbpt DBPT BPT 100

* capacitors
c8 TOP BP8 {16*unit}
c7 TOP BP7 {8*unit}
c6 TOP BP6 {4*unit}
c5 TOP BP5 {2*unit}
c4 TOP BP4 {unit}
c3 LSBTOP BP3 {8*unit}
c2 LSBTOP BP2 {4*unit}
c1 LSBTOP BP1 {2*unit}
c0 LSBTOP BP0 {unit}
ct LSBTOP BPT {unit}
cbridge TOP LSBTOP {16*unit/15}
cextra LSBTOP VSS {extra+1e-21}

.ends cdac

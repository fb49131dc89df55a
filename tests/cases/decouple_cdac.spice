* a cut-down extracted cdac written for the decoupling tests
.subckt cdac TOP VCM VSS
X0 bp8 xbit8_cmon VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.35
X1 VCM xbit8_cmon bp8 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.35
X2 bp8 xbit8_cmon VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X3 TOP bp8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 TOP bp8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X6 TOP bp8 sky130_fd_pr__cap_mim_m3_1 l=3.14 w=3.14
X7 bp8 TOP sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 xbit8_cmon xbit8_rpb 2.0f
C1 TOP xbit8_rpb 0.5f
C2 bp8 xbit8_cmon 1.5e-15
C3 xbit8_rpb VSS 3f
C4 BOOT VIN 21f
C5 BOOT xbit8_rpb 0.2f
.ends

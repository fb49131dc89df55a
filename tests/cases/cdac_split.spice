* a split array written for the model's netlist reader: 16u..1u on top, 8u..1u and a termination behind a bridge
.subckt cdac TOP VIN BOOT
xc8 TOP b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16 mult=16
xc7 TOP b7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8 mult=8
xc6 TOP b6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4 mult=4
xc5 TOP b5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2 mult=2
xc4 TOP b4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
xbridge TOP lsb sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=1 mult=1
xc3 lsb b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8 mult=8
xc2 lsb b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4 mult=4
xc1 lsb b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2 mult=2
xc0 lsb b0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
xct lsb bt sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
cw_top TOP 0 8f
cw_lsb lsb 0 5f
.ends

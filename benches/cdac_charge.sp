charge drawn from VCM and the references by both cdac sides over one conversion
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/bias.spice

* klu factors the extracted cdac's coupled matrix faster than sparse, to the same figures
.option klu

* supply and references
vdda vdda 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* differential input of +171 LSB, whose decisions alternate from bit 8 down (1 0 1 0 1 0 1 0 1)
vinp inp_src 0 {vcm+0.2004}
rinp inp_src vinp 100
vinn inn_src 0 {vcm-0.2004}
rinn inn_src vinn 100

* controls: conversion frames of 1000 ns from 100 ns
* sampling until 150 ns (top) and 175 ns (bottom), bit k set at 250 + 50 (8 - k) ns, all cleared at 900 ns
vsample sample_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 174.5n 1000n)
rsample sample_src sample_in 50
xbsample sample_in 0 0 vdda vdda sample sky130_fd_sc_hd__buf_4
vsample_top sample_top_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 149.5n 1000n)
rsample_top sample_top_src sample_top_in 50
xbsample_top sample_top_in 0 0 vdda vdda sample_top sky130_fd_sc_hd__buf_2
vhi8 hi8_src 0 pulse(0 {vdd} 350n 0.5n 0.5n 649.5n 1000n)
rhi8 hi8_src hi8_in 50
xbhi8 hi8_in 0 0 vdda vdda hi8 sky130_fd_sc_hd__buf_2
vlo7 lo7_src 0 pulse(0 {vdd} 400n 0.5n 0.5n 599.5n 1000n)
rlo7 lo7_src lo7_in 50
xblo7 lo7_in 0 0 vdda vdda lo7 sky130_fd_sc_hd__buf_2
vhi6 hi6_src 0 pulse(0 {vdd} 450n 0.5n 0.5n 549.5n 1000n)
rhi6 hi6_src hi6_in 50
xbhi6 hi6_in 0 0 vdda vdda hi6 sky130_fd_sc_hd__buf_2
vlo5 lo5_src 0 pulse(0 {vdd} 500n 0.5n 0.5n 499.5n 1000n)
rlo5 lo5_src lo5_in 50
xblo5 lo5_in 0 0 vdda vdda lo5 sky130_fd_sc_hd__buf_2
vhi4 hi4_src 0 pulse(0 {vdd} 550n 0.5n 0.5n 449.5n 1000n)
rhi4 hi4_src hi4_in 50
xbhi4 hi4_in 0 0 vdda vdda hi4 sky130_fd_sc_hd__buf_2
vlo3 lo3_src 0 pulse(0 {vdd} 600n 0.5n 0.5n 399.5n 1000n)
rlo3 lo3_src lo3_in 50
xblo3 lo3_in 0 0 vdda vdda lo3 sky130_fd_sc_hd__buf_2
vhi2 hi2_src 0 pulse(0 {vdd} 650n 0.5n 0.5n 349.5n 1000n)
rhi2 hi2_src hi2_in 50
xbhi2 hi2_in 0 0 vdda vdda hi2 sky130_fd_sc_hd__buf_2
vlo1 lo1_src 0 pulse(0 {vdd} 700n 0.5n 0.5n 299.5n 1000n)
rlo1 lo1_src lo1_in 50
xblo1 lo1_in 0 0 vdda vdda lo1 sky130_fd_sc_hd__buf_2
vhi0 hi0_src 0 pulse(0 {vdd} 750n 0.5n 0.5n 249.5n 1000n)
rhi0 hi0_src hi0_in 50
xbhi0 hi0_in 0 0 vdda vdda hi0 sky130_fd_sc_hd__buf_2
vpark park_src 0 0
rpark park_src park_in 50
xbpark park_in 0 0 vdda vdda park sky130_fd_sc_hd__buf_2

* sides as at the top level: the N side takes the HI bus on its LO port
xsampp vinp sample bootp vdda 0 sampler
xsampn vinn sample bootn vdda 0 sampler
xdacp topp vinp bootp sample sample_top hi8 park hi6 park hi4 park hi2 park hi0
+ park lo7 park lo5 park lo3 park lo1 park vrefp vrefn vcm vdda 0 cdac
xdacn topn vinn bootn sample sample_top park lo7 park lo5 park lo3 park lo1 park
+ hi8 park hi6 park hi4 park hi2 park hi0 vrefp vrefn vcm vdda 0 cdac

* comparator input
xbias park nbias vdda 0 bias
xpre topn topp outp outn nbias vdda 0 preamp
coutp outp 0 10f
coutn outn 0 10f

* wire loads as at the top level
cw_bootp bootp 0 8f
cw_bootn bootn 0 8f
cw_topp topp 0 6f
cw_topn topn 0 6f
cw_sample sample 0 40f
cw_sample_top sample_top 0 30f
cw_hi8 hi8 0 20f
cw_lo7 lo7 0 20f
cw_hi6 hi6 0 20f
cw_lo5 lo5 0 20f
cw_hi4 hi4 0 20f
cw_lo3 lo3 0 20f
cw_hi2 hi2 0 20f
cw_lo1 lo1 0 20f
cw_hi0 hi0 0 20f

.tran 0.05n 2100n
.save i(vrefp) i(vrefn) i(vvcm)

.control
run

* charge drawn from each source over the second conversion (1100 to 2100 ns)
* A source's current is positive when it flows into the source's positive node, so the charge drawn is the
* negative of its integral. VREFN lies below every level that a bottom plate leaves, so the arrays return charge
* to it and its figure is negative. VCM takes back about what it gives, so its small net figure may have either sign.
meas tran vcm_integral integ i(vvcm) from=1100n to=2100n
meas tran vrefp_integral integ i(vrefp) from=1100n to=2100n
meas tran vrefn_integral integ i(vrefn) from=1100n to=2100n
let vcm_charge_pc = -vcm_integral * 1e12
let vrefp_charge_pc = -vrefp_integral * 1e12
let vrefn_charge_pc = -vrefn_integral * 1e12
echo "vcm_charge_pc = $&vcm_charge_pc"
echo "vrefp_charge_pc = $&vrefp_charge_pc"
echo "vrefn_charge_pc = $&vrefn_charge_pc"
rusage time
quit
.endc

.end

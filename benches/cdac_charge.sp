charge drawn from VCM and the references over one conversion in each mode
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/bias.spice

* klu for the extracted cdac
.option klu

* supply, references, drivers and parked controls
.include block_bench.inc

* input of +171 LSB
* its decisions alternate from bit 8 down (1 0 1 0 1 0 1 0 1)
vinp inp_src 0 {vcm+0.2004}
rinp inp_src vinp 100
vinn inn_src 0 {vcm-0.2004}
rinn inn_src vinn 100

* controls
* frames of 1000 ns from 100 ns, sampling until 150 ns (top) and 175 ns (bottom), bit k set at 250 + 50 (8 - k) ns, all cleared at 900 ns
vsample sample_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 174.5n 1000n)
xdrive_sample sample_src sample vdda drive_buf4
vsample_top sample_top_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 149.5n 1000n)
xdrive_sample_top sample_top_src sample_top vdda drive_buf2
vhi8 hi8_src 0 pulse(0 {vdd} 350n 0.5n 0.5n 649.5n 1000n)
xdrive_hi8 hi8_src hi8 vdda drive_buf2
vlo7 lo7_src 0 pulse(0 {vdd} 400n 0.5n 0.5n 599.5n 1000n)
xdrive_lo7 lo7_src lo7 vdda drive_buf2
vhi6 hi6_src 0 pulse(0 {vdd} 450n 0.5n 0.5n 549.5n 1000n)
xdrive_hi6 hi6_src hi6 vdda drive_buf2
vlo5 lo5_src 0 pulse(0 {vdd} 500n 0.5n 0.5n 499.5n 1000n)
xdrive_lo5 lo5_src lo5 vdda drive_buf2
vhi4 hi4_src 0 pulse(0 {vdd} 550n 0.5n 0.5n 449.5n 1000n)
xdrive_hi4 hi4_src hi4 vdda drive_buf2
vlo3 lo3_src 0 pulse(0 {vdd} 600n 0.5n 0.5n 399.5n 1000n)
xdrive_lo3 lo3_src lo3 vdda drive_buf2
vhi2 hi2_src 0 pulse(0 {vdd} 650n 0.5n 0.5n 349.5n 1000n)
xdrive_hi2 hi2_src hi2 vdda drive_buf2
vlo1 lo1_src 0 pulse(0 {vdd} 700n 0.5n 0.5n 299.5n 1000n)
xdrive_lo1 lo1_src lo1 vdda drive_buf2
vhi0 hi0_src 0 pulse(0 {vdd} 750n 0.5n 0.5n 249.5n 1000n)
xdrive_hi0 hi0_src hi0 vdda drive_buf2

* refinement mode in the third frame only
* HIT at comparison 10, 50 ns after bit 0, until the bits clear
vhit hit_src 0 pulse(0 {vdd} 2800n 0.5n 0.5n 99.5n 1000n 1)
xdrive_hit hit_src hit vdda drive_buf2

* both cdac sides
* the n side takes the HI bus on its LO port, as at the top level
xsampp vinp sample bootp vdda 0 sampler
xsampn vinn sample bootn vdda 0 sampler
xdacp topp vinp bootp sample sample_top hi8 park hi6 park hi4 park hi2 park hi0
+ park lo7 park lo5 park lo3 park lo1 park hit park vrefp vrefn vcm vdda 0 cdac
xdacn topn vinn bootn sample sample_top park lo7 park lo5 park lo3 park lo1 park
+ hi8 park hi6 park hi4 park hi2 park hi0 park park vrefp vrefn vcm vdda 0 cdac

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
cw_hit hit 0 20f

.tran 0.05n 3100n
.save i(vrefp) i(vrefn) i(vvcm)

.control
run

* charge over the second conversion
* a source's current is positive when it flows into the source's positive node, so the charge drawn is the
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

* the same conversion with the termination moved to VREFP
meas tran refine_integral integ i(vrefp) from=2100n to=3100n
let vrefp_charge_refine_pc = -refine_integral * 1e12
let termination_charge_fc = (refine_integral - vrefp_integral) * -1e15
echo "vrefp_charge_refine_pc = $&vrefp_charge_refine_pc"
echo "termination_charge_fc = $&termination_charge_fc"
rusage time
quit
.endc

.end

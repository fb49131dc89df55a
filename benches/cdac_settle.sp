one cdac side settling after 256 LSB and 1 LSB steps into the preamp
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/bias.spice

* klu for the extracted cdac
.option klu

* supply, references, drivers and parked controls
.include block_bench.inc

* mid-scale input
vin in_src 0 {vcm}
rin in_src vin 100

* controls
* track 20 to 170 ns, bit 8 up at 250 ns, bit 0 up at 350 ns
vsample sample_src 0 pwl(0 0 20n 0 20.5n {vdd} 195n {vdd} 195.5n 0)
xdrive_sample sample_src sample vdda drive_buf2
vtop top_src 0 pwl(0 0 20n 0 20.5n {vdd} 170n {vdd} 170.5n 0)
xdrive_sample_top top_src sample_top vdda drive_buf2
vhi8 hi8_src 0 pwl(0 0 250n 0 250.5n {vdd})
xdrive_hi8 hi8_src hi8 vdda drive_buf2
vhi0 hi0_src 0 pwl(0 0 350n 0 350.5n {vdd})
xdrive_hi0 hi0_src hi0 vdda drive_buf2

* device under test and its neighbours
xsamp vin sample boot vdda 0 sampler
xdac top vin boot sample sample_top hi8 park park park park park park park hi0
+ park park park park park park park park park park park vrefp vrefn vcm vdda 0 cdac
xbias park nbias vdda 0 bias
xpre top vcm outp outn nbias vdda 0 preamp
coutp outp 0 10f
coutn outn 0 10f

.tran 0.05n 450n
.save v(top) v(hi8) v(hi0)

.control
run

* dac time constant
* from the area of the error after the 256 LSB step, timed from the control edge
meas tran msb_start_v find v(top) at=249n
meas tran msb_final_v find v(top) at=345n
meas tran msb_area_vs integ v(top) from=250.25n to=345n
let dac_tau_ns = (msb_final_v * 94.75e-9 - msb_area_vs) / (msb_final_v - msb_start_v) * 1e9
echo "dac_tau_ns = $&dac_tau_ns"

* error 20 ns after each edge
let lsb = (msb_final_v - msb_start_v) / 256
meas tran msb_at20_v find v(top) at=270.25n
let settle_msb_lsb = abs(msb_at20_v - msb_final_v) / lsb
echo "settle_msb_lsb = $&settle_msb_lsb"
meas tran lsb_final_v find v(top) at=445n
meas tran lsb_at20_v find v(top) at=370.25n
let settle_lsb_lsb = abs(lsb_at20_v - lsb_final_v) / lsb
echo "settle_lsb_lsb = $&settle_lsb_lsb"
let lsb_weight = (lsb_final_v - msb_final_v) / lsb
echo "lsb_weight = $&lsb_weight"
rusage time
quit
.endc

.end

bootstrapped sampler driving one cdac side
.include ../cells/sampler.spice
.include ../cells/cdac.spice

* klu for the extracted cdac
.option klu

* supply, references, drivers and parked controls
.include block_bench.inc

* full-scale input steps
vin in_src 0 pwl(0 0.3 250n 0.3 250.5n 1.5 700n 1.5 700.5n 0.3)
rin in_src vin 100

* two tracking frames
vsample sample_src 0 pwl(0 0 100n 0 100.5n {vdd} 425n {vdd} 425.5n 0 550n 0 550.5n {vdd} 875n {vdd} 875.5n 0)
xdrive_sample sample_src sample vdda drive_buf2
vtop top_src 0 pwl(0 0 100n 0 100.5n {vdd} 400n {vdd} 400.5n 0 550n 0 550.5n {vdd} 850n {vdd} 850.5n 0)
xdrive_sample_top top_src sample_top vdda drive_buf2

* device under test
xsamp vin sample boot vdda 0 sampler
xdac top vin boot sample sample_top park park park park park park park park park
+ park park park park park park park park park park park vrefp vrefn vcm vdda 0 cdac

.tran 0.05n 950n
.save v(vin) v(boot) v(top) v(sample) v(vdda) v(xdac.bp8) v(xsamp.ctop) v(xsamp.cbot) v(xsamp.gate) v(xsamp.mid) v(xsamp.gndon) v(xsamp.dison)

.control
run

* tracking time constant
* of the MSB capacitor charge after each input step, from the area of its error
let charge = v(xdac.bp8) - v(top)
meas tran rise_start_v find charge at=249n
meas tran rise_end_v find charge at=395n
meas tran rise_area_vs integ charge from=250n to=395n
meas tran fall_start_v find charge at=699n
meas tran fall_end_v find charge at=845n
meas tran fall_area_vs integ charge from=700n to=845n
let tauup = (rise_end_v * 145e-9 - rise_area_vs) / (rise_end_v - rise_start_v) * 1e9
let taudown = (fall_end_v * 145e-9 - fall_area_vs) / (fall_end_v - fall_start_v) * 1e9
let track_tau_ns = tauup + (taudown - tauup) * (taudown gt tauup)
echo "track_tau_ns = $&track_tau_ns"

* bootstrap overdrive
let overdrive = v(boot) - v(vin)
meas tran boot_overdrive_low_v find overdrive at=245n
meas tran boot_overdrive_high_v find overdrive at=395n

* largest device voltage
* each pair of gate, drain, source and bulk nodes is listed once, the boost capacitor's plates included.
* nothing checks that the list is complete, so extend it with every device or node added to the sampler.
let vss = 0 * v(vdda)
let vdda = v(vdda)
let vin = v(vin)
let boot = v(boot)
let sample = v(sample)
let ctop = v(xsamp.ctop)
let cbot = v(xsamp.cbot)
let gate = v(xsamp.gate)
let mid = v(xsamp.mid)
let gndon = v(xsamp.gndon)
let dison = v(xsamp.dison)
let sampler_max_v = 0
foreach pair sample-vdda sample-vss gndon-sample gndon-vdda gndon-vss dison-sample dison-vdda dison-vss
+ ctop-cbot ctop-vdda boot-vdda boot-ctop cbot-gndon cbot-vss
+ gate-boot gate-ctop boot-vin cbot-vin boot-cbot
+ gate-sample gate-vdda gate-cbot gate-vss sample-cbot
+ boot-mid gate-mid mid-cbot dison-mid mid-vss
  let across = vecmax(abs($pair))
  let sampler_max_v = sampler_max_v + (across - sampler_max_v) * (across gt sampler_max_v)
end
let sampler_excess_v = sampler_max_v - vecmax(vdda)
echo "sampler_max_v = $&sampler_max_v"
echo "sampler_excess_v = $&sampler_excess_v"
rusage time
quit
.endc

.end

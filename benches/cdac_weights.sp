cdac bit weights from mirrored major-carry runs
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/bias.spice

* klu for the extracted cdac
.option klu

* supply, references, drivers and parked controls
.include block_bench.inc

* run timing
* the attenuation run comes first, then bits 0 to 8 and the termination's HIT and LOT, 200 ns each. every run resets the top plates with SAMPLE_TOP and SAMPLE high until 40 and 45 ns, takes its
* baseline over 95 to 105 ns, moves its bits at 110 ns, reads the residue over 145 to 155 ns and
* returns the bits to VCM at 160 ns. the first run starts in reset so that the operating point has
* the top plates tied to VCM.
.param period=200n step=2.34375m

* one-LSB input, first run only
vinp inp_src 0 pwl(0 {vcm+step/2} 60n {vcm+step/2} 61n {vcm})
rinp inp_src vinp 100
vinn inn_src 0 pwl(0 {vcm-step/2} 60n {vcm-step/2} 61n {vcm})
rinn inn_src vinn 100

* sampling controls
vsample sample_src 0 pulse({vdd} 0 45n 0.5n 0.5n 154n {period})
xdrive_sample sample_src sample vdda drive_buf4
xsamplerp vinp sample bootp vdda 0 sampler
xsamplern vinn sample bootn vdda 0 sampler
vsample_top sample_top_src 0 pulse({vdd} 0 40n 0.5n 0.5n 159n {period})
xdrive_sample_top sample_top_src sample_top vdda drive_buf2

* bit controls
* HI of bit i is high in its own run only, LO of bit j in the runs of every higher bit, and HIT and LOT
* in the last two runs
vhi0 hi0_src 0 pulse(0 {vdd} {1*period+110n} 0.5n 0.5n 50n 1)
vhi1 hi1_src 0 pulse(0 {vdd} {2*period+110n} 0.5n 0.5n 50n 1)
vhi2 hi2_src 0 pulse(0 {vdd} {3*period+110n} 0.5n 0.5n 50n 1)
vhi3 hi3_src 0 pulse(0 {vdd} {4*period+110n} 0.5n 0.5n 50n 1)
vhi4 hi4_src 0 pulse(0 {vdd} {5*period+110n} 0.5n 0.5n 50n 1)
vhi5 hi5_src 0 pulse(0 {vdd} {6*period+110n} 0.5n 0.5n 50n 1)
vhi6 hi6_src 0 pulse(0 {vdd} {7*period+110n} 0.5n 0.5n 50n 1)
vhi7 hi7_src 0 pulse(0 {vdd} {8*period+110n} 0.5n 0.5n 50n 1)
vhi8 hi8_src 0 pulse(0 {vdd} {9*period+110n} 0.5n 0.5n 50n 1)
vlo0 lo0_src 0 pulse(0 {vdd} {2*period+110n} 0.5n 0.5n 50n {period} 8)
vlo1 lo1_src 0 pulse(0 {vdd} {3*period+110n} 0.5n 0.5n 50n {period} 7)
vlo2 lo2_src 0 pulse(0 {vdd} {4*period+110n} 0.5n 0.5n 50n {period} 6)
vlo3 lo3_src 0 pulse(0 {vdd} {5*period+110n} 0.5n 0.5n 50n {period} 5)
vlo4 lo4_src 0 pulse(0 {vdd} {6*period+110n} 0.5n 0.5n 50n {period} 4)
vlo5 lo5_src 0 pulse(0 {vdd} {7*period+110n} 0.5n 0.5n 50n {period} 3)
vlo6 lo6_src 0 pulse(0 {vdd} {8*period+110n} 0.5n 0.5n 50n {period} 2)
vlo7 lo7_src 0 pulse(0 {vdd} {9*period+110n} 0.5n 0.5n 50n {period} 1)
vlo8 lo8_src 0 0
vhit hit_src 0 pulse(0 {vdd} {10*period+110n} 0.5n 0.5n 50n 1)
vlot lot_src 0 pulse(0 {vdd} {11*period+110n} 0.5n 0.5n 50n 1)
xdrive_hi0 hi0_src hi0 vdda drive_buf2
xdrive_hi1 hi1_src hi1 vdda drive_buf2
xdrive_hi2 hi2_src hi2 vdda drive_buf2
xdrive_hi3 hi3_src hi3 vdda drive_buf2
xdrive_hi4 hi4_src hi4 vdda drive_buf2
xdrive_hi5 hi5_src hi5 vdda drive_buf2
xdrive_hi6 hi6_src hi6 vdda drive_buf2
xdrive_hi7 hi7_src hi7 vdda drive_buf2
xdrive_hi8 hi8_src hi8 vdda drive_buf2
xdrive_lo0 lo0_src lo0 vdda drive_buf2
xdrive_lo1 lo1_src lo1 vdda drive_buf2
xdrive_lo2 lo2_src lo2 vdda drive_buf2
xdrive_lo3 lo3_src lo3 vdda drive_buf2
xdrive_lo4 lo4_src lo4 vdda drive_buf2
xdrive_lo5 lo5_src lo5 vdda drive_buf2
xdrive_lo6 lo6_src lo6 vdda drive_buf2
xdrive_lo7 lo7_src lo7 vdda drive_buf2
xdrive_lo8 lo8_src lo8 vdda drive_buf2
xdrive_hit hit_src hit vdda drive_buf2
xdrive_lot lot_src lot vdda drive_buf2

* both sides, n side swapped
* only the p side's termination moves, as in the converter
xdacp topp vinp bootp sample sample_top hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ hit lot vrefp vrefn vcm vdda 0 cdac
xdacn topn vinn bootn sample sample_top lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ park park vrefp vrefn vcm vdda 0 cdac
cwtopp topp 0 6f
cwtopn topn 0 6f

* comparator load, latch in reset
xbias park nbias vdda 0 bias
xpre topn topp prep pren nbias vdda 0 preamp
xlat prep pren park outp outn vdda 0 latch
cwprep prep 0 4f
cwpren pren 0 4f

.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn)
tran 1n 2400n
let top = v(topp) - v(topn)
let input = v(vinp) - v(vinn)

* baseline, residue and drift
let period = 200e-9
let runs = 12
let base = vector(runs)
let moved = vector(runs)
let drift = vector(runs)
let quiet = vector(runs)
let run = 0
while run < runs
  let from = run * period + 95e-9
  let to = run * period + 105e-9
  meas tran window_v avg top from=$&from to=$&to
  let base[run] = window_v
  meas tran window_v avg v(topn) from=$&from to=$&to
  let quiet[run] = -window_v
  let from = run * period + 145e-9
  let to = run * period + 155e-9
  meas tran window_v avg top from=$&from to=$&to
  let moved[run] = window_v
  meas tran window_v avg v(topn) from=$&from to=$&to
  let quiet[run] = quiet[run] + window_v
  meas tran early_v find top at=$&from
  meas tran late_v find top at=$&to
  let drift[run] = late_v - early_v
  let run = run + 1
end

* weights: bit 0 alone, then each bit over the sum of those below it
let residue = moved - base
let weight = vector(9)
let below = 0
let bit = 0
while bit < 9
  let weight[bit] = residue[bit + 1] + below
  let below = below + weight[bit]
  let bit = bit + 1
end
* the termination counts as a second bit 0
let lsb = (below + weight[0]) / 512

* attenuation against the baseline of the next run, whose input sat at VCM
meas tran sampled_v find input at=40n
let attenuation = (base[1] - base[0]) / sampled_v

let error = 0
let bit = 8
while bit >= 0
  set index = $&bit
  let value = residue[bit + 1]
  echo "residue{$index}_v = $&value"
  let value = weight[bit]
  echo "weight{$index}_v = $&value"
  let value = abs(residue[bit + 1] / lsb - 1)
  let error = max(error, value)
  let bit = bit - 1
end
let lsb_mv = lsb * 1e3
let drift_lsb = vecmax(abs(drift)) / lsb
let weight_error_lsb = error
echo "lsb_mv = $&lsb_mv"
echo "attenuation = $&attenuation"
echo "drift_lsb = $&drift_lsb"
echo "weight_error_lsb = $&weight_error_lsb"

* carries of the top segment, bits 4 to 8
let carries = vector(5)
let bit = 4
while bit <= 8
  let carries[bit - 4] = residue[bit + 1] / lsb
  let bit = bit + 1
end
let carry_spread_lsb = vecmax(carries) - vecmin(carries)
let carry_mean_lsb = mean(carries)
echo "carry_spread_lsb = $&carry_spread_lsb"
echo "carry_mean_lsb = $&carry_mean_lsb"

* termination steps on the p side, against bit 0 moved on both sides
let termination_hit_v = residue[10]
let termination_lot_v = residue[11]
let termination_ratio_hit = residue[10] / residue[1]
let termination_ratio_lot = -residue[11] / residue[1]
let termination_topn_lsb = max(abs(quiet[10]), abs(quiet[11])) / lsb
echo "termination_hit_v = $&termination_hit_v"
echo "termination_lot_v = $&termination_lot_v"
echo "termination_ratio_hit = $&termination_ratio_hit"
echo "termination_ratio_lot = $&termination_ratio_lot"
echo "termination_topn_lsb = $&termination_topn_lsb"
rusage time
quit
.endc
.end

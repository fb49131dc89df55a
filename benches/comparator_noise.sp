comparator input-referred noise, estimated from .noise
.include ../cells/bias.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.option sparse

* supply, references, drivers and parked controls
.include block_bench.inc

* power-down
vpd pdsrc 0 0
rpd pdsrc pd 50

* preamp and latch
* the clock is low for op, ac and noise, and rises once in each transient
vclk clksrc 0 pulse(0 {vdd} 0.2n 0.5n 0.5n 1u 2u)
xdrive_clk clksrc clk vdda drive_buf4
cwclk clk 0 10f
vinp inpsrc 0 dc {vcm} ac 0.5
vinn innsrc 0 dc {vcm} ac -0.5
rinp inpsrc inp 100
rinn innsrc inn 100
xbias pd nbias vdda 0 bias
xpre inp inn prep pren nbias vdda 0 preamp
xlat prep pren clk outp outn vdda 0 latch
xoutbuf outp 0 0 vdda vdda comp sky130_fd_sc_hd__buf_2
cwire outp 0 10f

* latch held at its integration point
* ngspice has no periodic noise analysis, so the latch's noise is estimated at one frozen operating point.
* the clock is high, DP and DN are held below VDDA through ammeters and SP and SN sit at VDDA, so the
* input pair integrates while the cross-coupled pair is still off. the input feeds are noiseless because
* the noise that reaches the latch input is the preamp's, counted above.
* DP, DN, SP and SN are reached by name, so the latch layout must keep them labelled.
vhigh highsrc 0 {vdd}
xdrive_clkhigh highsrc clkhigh vdda drive_buf4
vlatp latpsrc 0 dc {vcm} ac 0.5
vlatn latnsrc 0 dc {vcm} ac -0.5
rlatp latpsrc latp 100 noisy=0
rlatn latnsrc latn 100 noisy=0
xheld latp latn clkhigh heldp heldn vdda 0 latch
xheldbuf heldp 0 0 vdda vdda heldcomp sky130_fd_sc_hd__buf_2
cwheld heldp 0 10f
vdrop vdda drain 0.3
vdp drain xheld.dp 0
vdn drain xheld.dn 0
vsp vdda xheld.sp 0
vsn vdda xheld.sn 0
* differential drain current, 1 V per A
hdp sensep 0 vdp 1
hdn idiff sensep vdn -1

* cdac sides into a preamp
* the tops are reset to VCM until 2 ns and then float. every other control is parked low, so each bottom
* plate sits on its own side's VCM, which steps by 2.5 mV at 10 ns, up on one side and down on the other.
vsampletop sampletopsrc 0 pulse({vdd} 0 2n 0.5n 0.5n 1u 2u)
xdrive_sampletop sampletopsrc sampletop vdda drive_buf2
vcmp cmpsrc 0 pwl(0 {vcm} 10n {vcm} 10.5n {vcm + 2.5m})
vcmn cmnsrc 0 pwl(0 {vcm} 10n {vcm} 10.5n {vcm - 2.5m})
rcmp cmpsrc vcmp 10
rcmn cmnsrc vcmn 10
vdacin dacinsrc 0 {vcm}
rdacinp dacinsrc dacinp 100
rdacinn dacinsrc dacinn 100
xdacp topp dacinp park park sampletop park park park park park park park park park park park park park park park park park park
+ park park vrefp vrefn vcmp vdda 0 cdac
xdacn topn dacinn park park sampletop park park park park park park park park park park park park park park park park park park
+ park park vrefp vrefn vcmn vdda 0 cdac
cwtopp topp 0 6f
cwtopn topn 0 6f
xbiasdac pd nbiasdac vdda 0 bias
xpredac topn topp dacoutp dacoutn nbiasdac vdda 0 preamp
xlatdac dacoutp dacoutn park dacp dacn vdda 0 latch
xdacbuf dacp 0 0 vdda vdda daccomp sky130_fd_sc_hd__buf_2
cwdac dacp 0 10f

.control
set num_threads=1
save v(vdda) v(prep) v(pren) v(topp) v(topn) v(vcmp) v(vcmn) v(xlat.dp) v(xlat.dn) vsp#branch v(idiff)
save onoise_spectrum inoise_spectrum onoise_total inoise_total

* preamp output common mode, gain and band (op, ac)
op
let outcm_v = (v(prep) + v(pren)) / 2
let supply = v(vdda)
set outcm_v = $&outcm_v
set supply = $&supply
ac dec 20 1k 10g
let vd = mag(v(prep) - v(pren))
meas ac gain find vd at=1k
let edge = gain / sqrt(2)
meas ac bw when vd=edge fall=1
let bw_mhz = bw / 1e6
set gain = $&gain
set bw_mhz = $&bw_mhz

* preamp share (noise)
noise v(prep,pren) vinp dec 20 1k 10g
setplot noise2
let preamp_out_v = onoise_total
set preamp_out_v = $&preamp_out_v

* top-plate attenuation (tran)
* differential top-plate move per volt of differential VCM move, 20 ns after the step
tran 20p 30n 0 0.2n
let topd = v(topp) - v(topn)
let cmd = v(vcmp) - v(vcmn)
meas tran top_before find topd at=9.9n
meas tran top_after find topd at=29.9n
meas tran cm_before find cmd at=9.9n
meas tran cm_after find cmd at=29.9n
let attenuation = (top_after - top_before) / (cm_after - cm_before)
set attenuation = $&attenuation

* cross-coupled nfet threshold (dc)
* vdrop is the gate-source voltage of the latch's own cross-coupled nfet, body effect included. the threshold
* is where the tangent to the square root of its current, taken at the steepest point, meets zero.
alter vlatp dc = $outcm_v
alter vlatn dc = $outcm_v
dc vdrop 0 1.4 0.02
let root = sqrt(abs(i(vsp)))
let slope = deriv(root)
meas dc steepest max_at slope
meas dc root_steep find root at=steepest
meas dc slope_steep max slope
let threshold = steepest - root_steep / slope_steep
set threshold = $&threshold

* integration time (tran)
* DP and DN fall at the rate set by the tail current until they are one threshold down. the time is taken
* from the 10 to 90% part of that fall, so the clock's kick on DP and DN and the ramp of the tail do not count.
tran 5p 3n
let dcm = (v(xlat.dp) + v(xlat.dn)) / 2
let upper = $supply - 0.1 * $threshold
let lower = $supply - 0.9 * $threshold
meas tran fall_start when dcm=upper fall=1
meas tran fall_end when dcm=lower fall=1
let integration = (fall_end - fall_start) / 0.8
let band = 1 / (2 * integration)
set integration = $&integration
set band = $&band

* latch share (noise at the integration point)
* a white source integrated for a time T has the noise of a band 1/(2 T). the sweep starts seven decades
* below that band so that its last point falls on it, because ngspice ends the sweep at the last grid point
* under fstop.
let drop = $threshold / 2
let start = band / 1e7
let stop = band * 1.001
set drop = $&drop
set start = $&start
set stop = $&stop
alter vdrop dc = $drop
noise v(idiff) vlatp dec 20 $start $stop
setplot noise4
let latch_in_v = inoise_total

* total in LSB at the input
let outcm_v = $outcm_v
let gain = $gain
let bw_mhz = $bw_mhz
let attenuation = $attenuation
let lsb_uv = 2343.75 * attenuation
let latch_vth_v = $threshold
let integration_ps = $integration * 1e12
let preamp_noise_est_uv = $preamp_out_v / gain * 1e6
let latch_input_noise_est_uv = latch_in_v * 1e6
let latch_noise_est_uv = latch_input_noise_est_uv / gain
let noise_est_uv = sqrt(preamp_noise_est_uv^2 + latch_noise_est_uv^2)
let noise_lsb = noise_est_uv / lsb_uv
print outcm_v gain bw_mhz attenuation lsb_uv latch_vth_v integration_ps
print preamp_noise_est_uv latch_input_noise_est_uv latch_noise_est_uv noise_est_uv noise_lsb
rusage time
quit
.endc
.end

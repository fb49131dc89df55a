comparator input-referred noise from .noise
.include ../cells/bias.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.option sparse

* supply and power-down
vdd vdda 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 50

* clock held low through the kit buffer, latch in reset
vclk clksrc 0 0
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdda vdda clk sky130_fd_sc_hd__buf_4

* inputs at the top-plate common mode
vinp inpsrc 0 dc {vcm} ac 0.5
vinn innsrc 0 dc {vcm} ac -0.5
rinp inpsrc inp 100
rinn innsrc inn 100

* comparator
xbias pd nbias vdda 0 bias
xpre inp inn prep pren nbias vdda 0 preamp
xlat prep pren clk outp outn vdda 0 latch
xoutbuf outp 0 0 vdda vdda comp sky130_fd_sc_hd__buf_2
cwire outp 0 10f

.control
op
let outcm_v = (v(prep) + v(pren)) / 2

ac dec 20 1k 10g
let vd = mag(v(prep) - v(pren))
meas ac gain find vd at=1k
let edge = gain / sqrt(2)
meas ac bw when vd=edge fall=1
let bw_mhz = bw / 1e6

noise v(prep,pren) vinp dec 20 1k 10g
setplot noise2
let vn_out = onoise_total

* refer to the comparator input and to the ADC LSB
* the top plate is 0.63 pF against a preamp input of 76 fF (gate and Miller, from an ac run at ss_hot)
* plus 15 fF of wire and junction, so one LSB is 2.34 mV * 0.63 / 0.721 = 2.045 mV here
* the latch is taken as 0.66 mV rms at its own input, from 4kT gamma / (gm T) with gm = 0.9 mS,
* an integration time of 50 ps, gamma = 1 and 358 K, and is divided by the preamp gain
let vn_pre = vn_out / ac1.gain
let vn_latch = 0.66e-3 / ac1.gain
let vn_in_uv = sqrt(vn_pre^2 + vn_latch^2) * 1e6
let noise_lsb = vn_in_uv / 2045
let gain = ac1.gain
let outcm_v = op1.outcm_v
let bw_mhz = ac1.bw_mhz
print outcm_v gain bw_mhz vn_in_uv noise_lsb
rusage time
quit
.endc
.end

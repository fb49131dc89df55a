preamp gain and bandwidth over the top-plate common-mode range
.include ../cells/bias.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice

* supply and power-down
vdd vdda 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 50

* latch in reset, as while the dac moves
vclk clksrc 0 0
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdda vdda clk sky130_fd_sc_hd__buf_4

* top plates at a common mode that alter moves
vinp inpsrc 0 dc {vcm} ac 0.5
vinn innsrc 0 dc {vcm} ac -0.5
rinp inpsrc inp 100
rinn innsrc inn 100

* preamp with its latch and the latch's output load
xbias pd nbias vdda 0 bias
xpre inp inn prep pren nbias vdda 0 preamp
xlat prep pren clk outp outn vdda 0 latch
xoutbuf outp 0 0 vdda vdda comp sky130_fd_sc_hd__buf_2
cwire outp 0 10f

.control
* input common mode 0.75, 0.9 and 1.05 V puts the sampled top plates near 1.04, 0.9 and 0.76 V
let levels = vector(3)
let levels[0] = 1.04
let levels[1] = 0.9
let levels[2] = 0.76
let gains = vector(3)
let bands = vector(3)
let index = 0
while index < 3
    let level = levels[index]
    alter vinp dc = level
    alter vinn dc = level
    ac dec 40 1k 10g
    let vd = mag(v(prep) - v(pren))
    meas ac gain find vd at=1k
    let edge = gain / sqrt(2)
    meas ac band when vd=edge fall=1
    let gains[index] = gain
    let bands[index] = band / 1e6
    let index = index + 1
end

* spread against the value at the middle common mode
let gain_spread_pct = 100 * vecmax(abs(gains - gains[1])) / gains[1]
let bw_spread_pct = 100 * vecmax(abs(bands - bands[1])) / bands[1]
let gain_low_cm = gains[2]
let gain_mid_cm = gains[1]
let gain_high_cm = gains[0]
let bw_low_cm_mhz = bands[2]
let bw_mid_cm_mhz = bands[1]
let bw_high_cm_mhz = bands[0]
let bw_min_mhz = vecmin(bands)
print gain_low_cm gain_mid_cm gain_high_cm bw_low_cm_mhz bw_mid_cm_mhz bw_high_cm_mhz
print gain_spread_pct bw_spread_pct bw_min_mhz
rusage time
quit
.endc
.end

comparator offset from a slow differential ramp
.include ../cells/bias.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice

* supply and power-down
vdd vdda 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 50

* clock through a kit buffer, evaluate while high
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdda vdda clk sky130_fd_sc_hd__buf_4

* input ramp from -15 mV to +15 mV over 5 us, 0.3 mV a decision
vinp inpsrc 0 pwl(0 {vcm-7.5m} 0.3u {vcm-7.5m} 5.3u {vcm+7.5m})
vinn innsrc 0 pwl(0 {vcm+7.5m} 0.3u {vcm+7.5m} 5.3u {vcm-7.5m})
rinp inpsrc inp 100
rinn innsrc inn 100

* comparator
xbias pd nbias vdda 0 bias
xpre inp inn prep pren nbias vdda 0 preamp
xlat prep pren clk outp outn vdda 0 latch

* comparator output load
xoutbuf outp 0 0 vdda vdda comp sky130_fd_sc_hd__buf_2
cwire outp 0 10f

.save v(outp) v(inpsrc)
.tran 0.5n 5.4u

* the flip lands one decision after the threshold is crossed, so half a step is taken off
.meas tran vflip find v(inpsrc) when v(outp)={vdd/2} rise=1 td=0.35u
.meas tran offset_mv param='(2*(vflip-vcm)-0.15m)*1000'
.end

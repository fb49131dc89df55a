latch decision time at ss with the preamp in front
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../bias.spice
.include ../preamp.spice
.include ../latch.spice
.param vdd=1.62

vdd vdda 0 {vdd}
vpd pd 0 0
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdda vdda clk sky130_fd_sc_hd__buf_4

* 0.125 mV at the preamp input, about 1 mV at the latch, sign flipped every cycle
vinp inpsrc 0 pulse(0.8999375 0.9000625 0 0.5n 0.5n 49.5n 100n)
vinn innsrc 0 pulse(0.9000625 0.8999375 0 0.5n 0.5n 49.5n 100n)
rinp inpsrc inp 100
rinn innsrc inn 100

xbias pd nbias vdda 0 bias
xpre inp inn prep pren nbias vdda 0 preamp
xlat prep pren clk outp outn vdda 0 latch
xoutbuf outp 0 0 vdda vdda comp sky130_fd_sc_hd__buf_2
cwire outp 0 10f

.control
foreach t -20 85
  option temp=$t
  tran 0.01n 200n
  let vdiff = v(prep) - v(pren)
  meas tran vlatch find vdiff at=109n
  meas tran cm find v(prep) at=109n
  meas tran tup trig v(clk) val=0.81 rise=1 td=105n targ v(outp) val=0.81 rise=1 td=105n
  meas tran tdown trig v(clk) val=0.81 rise=1 td=155n targ v(outp) val=0.81 fall=1 td=155n
  echo "temp $t: latch input $&vlatch V, common mode $&cm V, clk to outp $&tup s rising, $&tdown s falling"
end
.endc
.end

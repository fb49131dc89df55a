TAVAC whole circuit: power-down current and wake-up
* 2 us in power-down, then release and three conversions at mid-scale
.param t_release=2u
.include ../cells/tavac.spice
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/bias.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
vcm_src cm_src 0 {vcm}
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
rcm cm_src vcm 10

* clock and power-down
vclk clk_src 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 0.5n} 0)
rpd pd_src pd 50

xdut vinp vinn vrefp vrefn vcm clk pd data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdda vddd 0 tavac

* output loads
cl_data11 data11 0 10f
cl_data10 data10 0 10f
cl_data9 data9 0 10f
cl_data8 data8 0 10f
cl_data7 data7 0 10f
cl_data6 data6 0 10f
cl_data5 data5 0 10f
cl_data4 data4 0 10f
cl_data3 data3 0 10f
cl_data2 data2 0 10f
cl_data1 data1 0 10f
cl_data0 data0 0 10f
cl_done done 0 10f

* half an LSB above mid-scale
vinp_src inp_src 0 {vcm + 0.585m}
vinn_src inn_src 0 {vcm - 0.585m}
rinp inp_src vinp 100
rinn inn_src vinn 100

.tran 1n 5.95u
.save v(done) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vinp) v(vinn) v(pd) v(xdut.sample_top) i(vdda) i(vrefp_src) i(vrefn_src) i(vcm_src)
.meas tran i_vdda_pd avg i(vdda) from=1u to=2u
.meas tran pd_current_ua param='-1e6*i_vdda_pd'

* one run only: in batch mode ngspice would run the analysis again after the control section
.control
run
linearize v(done) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vinp) v(vinn) v(pd) v(xdut.sample_top)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trace.txt v(done) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vinp) v(vinn) v(pd) v(xdut.sample_top)
rusage time
quit
.endc

.end

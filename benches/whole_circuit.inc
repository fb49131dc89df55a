* klu for the extracted cdac
.option klu

* supplies and references
* the deck ties rail to ground or to its ripple source
vdda vdda rail {vdd}
vddd vddd rail {vdd}
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
vcm_src cm_src 0 {vcm}
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
rcm cm_src vcm 10

* clock and power-down
* PD falls at the deck's t_release
vclk clk_src 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 0.5n} 0)
rpd pd_src pd 50

* mode
* the deck drives refine_src, low for the specification's mode
rrefine refine_src refine 50

xdut vinp vinn vrefp vrefn vcm clk pd refine data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdda vddd 0 tavac

* input source impedance
* the deck drives inp_src and inn_src
rinp inp_src vinp 100
rinn inn_src vinn 100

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

.save v(done) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vinp) v(vinn) v(pd) v(xdut.sample_top) v(xdut.nbias) i(vdda) i(vddd) i(vrefp_src) i(vrefn_src) i(vcm_src)

* one run only: in batch mode ngspice would run the analysis again after the control section
* ngspice drops trtol to 1 when a circuit holds XSPICE devices, meant for analog code models. here they are
* only the controller and its bridges, whose edges are breakpoints, so the block benches' default of 7 stands.
.control
set xtrtol=7
run
linearize v(done) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vinp) v(vinn) v(pd) v(xdut.sample_top) v(xdut.nbias)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trace.txt v(done) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vinp) v(vinn) v(pd) v(xdut.sample_top) v(xdut.nbias)
rusage time
quit
.endc

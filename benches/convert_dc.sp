TAVAC whole circuit: eight DC levels over 90% of full scale, one a conversion
* each level is held from the middle of one conversion to the middle of the next
.param t_release=0.2u t_move=1.55u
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

* differential input, -1.08 V to +1.08 V in seven equal steps, through 100 ohm
.param level0=-1.08 step={2.16/7}
.param level1={level0 + step} level2={level0 + 2*step} level3={level0 + 3*step} level4={level0 + 4*step}
.param level5={level0 + 5*step} level6={level0 + 6*step} level7={level0 + 7*step}
vinp_src inp_src 0 pwl(
+ 0 {vcm + level0/2}
+ {t_move + 0u} {vcm + level0/2} {t_move + 0u + 10n} {vcm + level1/2}
+ {t_move + 1u} {vcm + level1/2} {t_move + 1u + 10n} {vcm + level2/2}
+ {t_move + 2u} {vcm + level2/2} {t_move + 2u + 10n} {vcm + level3/2}
+ {t_move + 3u} {vcm + level3/2} {t_move + 3u + 10n} {vcm + level4/2}
+ {t_move + 4u} {vcm + level4/2} {t_move + 4u + 10n} {vcm + level5/2}
+ {t_move + 5u} {vcm + level5/2} {t_move + 5u + 10n} {vcm + level6/2}
+ {t_move + 6u} {vcm + level6/2} {t_move + 6u + 10n} {vcm + level7/2})
vinn_src inn_src 0 pwl(
+ 0 {vcm - level0/2}
+ {t_move + 0u} {vcm - level0/2} {t_move + 0u + 10n} {vcm - level1/2}
+ {t_move + 1u} {vcm - level1/2} {t_move + 1u + 10n} {vcm - level2/2}
+ {t_move + 2u} {vcm - level2/2} {t_move + 2u + 10n} {vcm - level3/2}
+ {t_move + 3u} {vcm - level3/2} {t_move + 3u + 10n} {vcm - level4/2}
+ {t_move + 4u} {vcm - level4/2} {t_move + 4u + 10n} {vcm - level5/2}
+ {t_move + 5u} {vcm - level5/2} {t_move + 5u + 10n} {vcm - level6/2}
+ {t_move + 6u} {vcm - level6/2} {t_move + 6u + 10n} {vcm - level7/2})
rinp inp_src vinp 100
rinn inn_src vinn 100

.tran 1n 9.3u
.save v(done) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vinp) v(vinn) v(pd) v(xdut.sample_top) i(vdda) i(vrefp_src) i(vrefn_src) i(vcm_src)
.meas tran i_vdda avg i(vdda) from=2.3u to=9.3u
.meas tran i_vrefp avg i(vrefp_src) from=2.3u to=9.3u
.meas tran i_vrefn avg i(vrefn_src) from=2.3u to=9.3u
.meas tran i_vcm avg i(vcm_src) from=2.3u to=9.3u
.meas tran power_mw param='-1e3*(i_vdda*vdd + i_vrefp*vrefp + i_vrefn*vrefn + i_vcm*vcm)'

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

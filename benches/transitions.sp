TAVAC whole circuit: levels half an LSB either side of the major transitions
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

* differential input half an LSB either side of the transitions that comparisons 1 to 3 decide
* cm_shift moves both inputs together, so that the comparator is checked over the input common-mode range.
* At +/-0.15 V the outer levels reach 0.6 mV past the 0.3 to 1.5 V input range.
.param cm_shift=0
.param lsb={2.4/1024}
.param level0=-384.5 level1=-383.5 level2=-256.5 level3=-255.5 level4=-128.5
.param level5=-127.5 level6=-0.5 level7=0.5 level8=127.5 level9=128.5
.param level10=255.5 level11=256.5 level12=383.5 level13=384.5
vinp_src inp_src 0 pwl(
+ 0 {vcm + cm_shift + level0*lsb/2}
+ {t_move + 0u} {vcm + cm_shift + level0*lsb/2} {t_move + 0u + 10n} {vcm + cm_shift + level1*lsb/2}
+ {t_move + 1u} {vcm + cm_shift + level1*lsb/2} {t_move + 1u + 10n} {vcm + cm_shift + level2*lsb/2}
+ {t_move + 2u} {vcm + cm_shift + level2*lsb/2} {t_move + 2u + 10n} {vcm + cm_shift + level3*lsb/2}
+ {t_move + 3u} {vcm + cm_shift + level3*lsb/2} {t_move + 3u + 10n} {vcm + cm_shift + level4*lsb/2}
+ {t_move + 4u} {vcm + cm_shift + level4*lsb/2} {t_move + 4u + 10n} {vcm + cm_shift + level5*lsb/2}
+ {t_move + 5u} {vcm + cm_shift + level5*lsb/2} {t_move + 5u + 10n} {vcm + cm_shift + level6*lsb/2}
+ {t_move + 6u} {vcm + cm_shift + level6*lsb/2} {t_move + 6u + 10n} {vcm + cm_shift + level7*lsb/2}
+ {t_move + 7u} {vcm + cm_shift + level7*lsb/2} {t_move + 7u + 10n} {vcm + cm_shift + level8*lsb/2}
+ {t_move + 8u} {vcm + cm_shift + level8*lsb/2} {t_move + 8u + 10n} {vcm + cm_shift + level9*lsb/2}
+ {t_move + 9u} {vcm + cm_shift + level9*lsb/2} {t_move + 9u + 10n} {vcm + cm_shift + level10*lsb/2}
+ {t_move + 10u} {vcm + cm_shift + level10*lsb/2} {t_move + 10u + 10n} {vcm + cm_shift + level11*lsb/2}
+ {t_move + 11u} {vcm + cm_shift + level11*lsb/2} {t_move + 11u + 10n} {vcm + cm_shift + level12*lsb/2}
+ {t_move + 12u} {vcm + cm_shift + level12*lsb/2} {t_move + 12u + 10n} {vcm + cm_shift + level13*lsb/2})
vinn_src inn_src 0 pwl(
+ 0 {vcm + cm_shift - level0*lsb/2}
+ {t_move + 0u} {vcm + cm_shift - level0*lsb/2} {t_move + 0u + 10n} {vcm + cm_shift - level1*lsb/2}
+ {t_move + 1u} {vcm + cm_shift - level1*lsb/2} {t_move + 1u + 10n} {vcm + cm_shift - level2*lsb/2}
+ {t_move + 2u} {vcm + cm_shift - level2*lsb/2} {t_move + 2u + 10n} {vcm + cm_shift - level3*lsb/2}
+ {t_move + 3u} {vcm + cm_shift - level3*lsb/2} {t_move + 3u + 10n} {vcm + cm_shift - level4*lsb/2}
+ {t_move + 4u} {vcm + cm_shift - level4*lsb/2} {t_move + 4u + 10n} {vcm + cm_shift - level5*lsb/2}
+ {t_move + 5u} {vcm + cm_shift - level5*lsb/2} {t_move + 5u + 10n} {vcm + cm_shift - level6*lsb/2}
+ {t_move + 6u} {vcm + cm_shift - level6*lsb/2} {t_move + 6u + 10n} {vcm + cm_shift - level7*lsb/2}
+ {t_move + 7u} {vcm + cm_shift - level7*lsb/2} {t_move + 7u + 10n} {vcm + cm_shift - level8*lsb/2}
+ {t_move + 8u} {vcm + cm_shift - level8*lsb/2} {t_move + 8u + 10n} {vcm + cm_shift - level9*lsb/2}
+ {t_move + 9u} {vcm + cm_shift - level9*lsb/2} {t_move + 9u + 10n} {vcm + cm_shift - level10*lsb/2}
+ {t_move + 10u} {vcm + cm_shift - level10*lsb/2} {t_move + 10u + 10n} {vcm + cm_shift - level11*lsb/2}
+ {t_move + 11u} {vcm + cm_shift - level11*lsb/2} {t_move + 11u + 10n} {vcm + cm_shift - level12*lsb/2}
+ {t_move + 12u} {vcm + cm_shift - level12*lsb/2} {t_move + 12u + 10n} {vcm + cm_shift - level13*lsb/2})
rinp inp_src vinp 100
rinn inn_src vinn 100

.tran 1n 15.30u
.save v(done) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(vinp) v(vinn) v(pd) v(xdut.sample_top) i(vdda) i(vrefp_src) i(vrefn_src) i(vcm_src)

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

TAVAC whole circuit with eight DC levels over 90% of full scale, one a conversion
.param t_release=0.2u t_move=1.15u
.include ../cells/tavac.spice
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/bias.spice
.include whole_circuit.inc

* specification's mode
vrefine refine_src 0 0

* quiet supply return
vrail rail 0 0

* eight DC levels
* -1.08 V to +1.08 V in seven equal steps
* each level is held from the middle of one conversion to the middle of the next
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

.tran 1n 8.9u
.meas tran i_vdda avg i(vdda) from=1.9u to=8.9u
.meas tran i_vrefp avg i(vrefp_src) from=1.9u to=8.9u
.meas tran i_vrefn avg i(vrefn_src) from=1.9u to=8.9u
.meas tran i_vcm avg i(vcm_src) from=1.9u to=8.9u
.meas tran i_vddd avg i(vddd) from=1.9u to=8.9u
.meas tran power_mw param='-1e3*(i_vdda*vdd + i_vrefp*vrefp + i_vrefn*vrefn + i_vcm*vcm)'

* power by pin
* VDDD carries the kit buffers, which the power row leaves out
.meas tran vdda_mw param='-1e3*i_vdda*vdd'
.meas tran references_mw param='-1e3*(i_vrefp*vrefp + i_vrefn*vrefn)'
.meas tran vcm_mw param='-1e3*i_vcm*vcm'
.meas tran vddd_buffers_mw param='-1e3*i_vddd*vdd'

.end

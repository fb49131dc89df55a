TAVAC whole circuit power-down current and wake-up
.param t_release=1.2u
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

* mid-scale input
vinp_src inp_src 0 {vcm + 0.585m}
vinn_src inn_src 0 {vcm - 0.585m}

* release, then three conversions
.tran 1n 4.9u

* power-down current by pin
* the last microsecond of power-down
.meas tran i_vdda_pd avg i(vdda) from=0.2u to=1.2u
.meas tran i_vddd_pd avg i(vddd) from=0.2u to=1.2u
.meas tran i_vrefp_pd avg i(vrefp_src) from=0.2u to=1.2u
.meas tran i_vrefn_pd avg i(vrefn_src) from=0.2u to=1.2u
.meas tran i_vcm_pd avg i(vcm_src) from=0.2u to=1.2u
.meas tran pd_vdda_ua param='-1e6*i_vdda_pd'
.meas tran pd_vddd_ua param='-1e6*i_vddd_pd'
.meas tran pd_vrefp_ua param='-1e6*i_vrefp_pd'
.meas tran pd_vrefn_ua param='-1e6*i_vrefn_pd'
.meas tran pd_vcm_ua param='-1e6*i_vcm_pd'
* a pin that returns current counts as much as one that draws it
.meas tran pd_current_ua param='abs(pd_vdda_ua) + abs(pd_vddd_ua) + abs(pd_vrefp_ua) + abs(pd_vrefn_ua) + abs(pd_vcm_ua)'

.end

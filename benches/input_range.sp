TAVAC whole circuit at the largest differential levels that the input pins allow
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

* range edge at the shifted common mode
* both pins stay within 0.3 to 1.5 V, so at an input common mode of VCM + cm_shift the differential
* range is 2.4 V - 4 |cm_shift|. span puts each level half an LSB inside it, at the centre of the end code.
* the levels alternate in sign, so every sample follows a step of the whole range.
.param cm_shift=0
.param lsb={2.4/1024}
.param span={1.2 - 2*abs(cm_shift) - lsb/2}
vinp_src inp_src 0 pwl(
+ 0 {vcm + cm_shift - span/2}
+ {t_move + 0u} {vcm + cm_shift - span/2} {t_move + 0u + 10n} {vcm + cm_shift + span/2}
+ {t_move + 1u} {vcm + cm_shift + span/2} {t_move + 1u + 10n} {vcm + cm_shift - span/2}
+ {t_move + 2u} {vcm + cm_shift - span/2} {t_move + 2u + 10n} {vcm + cm_shift + span/2})
vinn_src inn_src 0 pwl(
+ 0 {vcm + cm_shift + span/2}
+ {t_move + 0u} {vcm + cm_shift + span/2} {t_move + 0u + 10n} {vcm + cm_shift - span/2}
+ {t_move + 1u} {vcm + cm_shift - span/2} {t_move + 1u + 10n} {vcm + cm_shift + span/2}
+ {t_move + 2u} {vcm + cm_shift + span/2} {t_move + 2u + 10n} {vcm + cm_shift - span/2})

.tran 1n 4.9u

.end

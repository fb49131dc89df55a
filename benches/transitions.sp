TAVAC whole circuit half an LSB either side of the major transitions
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

* levels near the major transitions
* half an LSB either side of the transitions that comparisons 1 to 3 decide
* each level is held from the middle of one conversion to the middle of the next
* cm_shift moves both inputs together, so that the comparator is checked over the input common-mode range.
* at +/-0.15 V the outer levels reach 0.6 mV past the 0.3 to 1.5 V input range.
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

.tran 1n 14.9u

.end

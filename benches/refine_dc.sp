TAVAC whole circuit in the refinement mode, a quarter LSB either side of the centres of two codes
.param t_release=0.2u t_move=1.15u
.include ../cells/tavac.spice
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/bias.spice
.include whole_circuit.inc

* refinement mode
* REFINE is high from the start, so the first conversion after PD release registers it
vrefine refine_src 0 {vdd}

* quiet supply return
vrail rail 0 0

* four levels
* in LSB from mid-scale: codes 517 (odd, centre +5.5) and 506 (even, centre -5.5), near mid-scale so that the
* converter's gain error stays far below a quarter LSB
* each level is held from the middle of one conversion to the middle of the next
.param lsb={2.4/1024}
.param level0=5.25 level1=-5.25 level2=5.75 level3=-5.75
vinp_src inp_src 0 pwl(
+ 0 {vcm + level0*lsb/2}
+ {t_move + 0u} {vcm + level0*lsb/2} {t_move + 0u + 10n} {vcm + level1*lsb/2}
+ {t_move + 1u} {vcm + level1*lsb/2} {t_move + 1u + 10n} {vcm + level2*lsb/2}
+ {t_move + 2u} {vcm + level2*lsb/2} {t_move + 2u + 10n} {vcm + level3*lsb/2})
vinn_src inn_src 0 pwl(
+ 0 {vcm - level0*lsb/2}
+ {t_move + 0u} {vcm - level0*lsb/2} {t_move + 0u + 10n} {vcm - level1*lsb/2}
+ {t_move + 1u} {vcm - level1*lsb/2} {t_move + 1u + 10n} {vcm - level2*lsb/2}
+ {t_move + 2u} {vcm - level2*lsb/2} {t_move + 2u + 10n} {vcm - level3*lsb/2})

.tran 1n 4.9u

.end

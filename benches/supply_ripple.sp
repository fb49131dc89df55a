TAVAC whole circuit with 50 mVpp square supply ripple at mid-scale
.param t_release=0.2u t_ripple=1.7u
.include ../cells/tavac.spice
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/bias.spice
.include whole_circuit.inc

* specification's mode
vrefine refine_src 0 0

* ripple from the second conversion on
vripple rail 0 pulse(0 -50m {t_ripple} 2n 2n {0.5/4.1meg - 2n} {1/4.1meg})

* mid-scale input
* half an LSB above mid-scale, so that no decision sits on a threshold
vinp_src inp_src 0 {vcm + 0.585m}
vinn_src inn_src 0 {vcm - 0.585m}

.tran 1n 9.9u

.end

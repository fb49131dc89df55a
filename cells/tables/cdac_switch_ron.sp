on-resistance of 1 um cdac and sampler switches at ss_cold, 10 mV across each
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option scale=1u
.temp -20

vdd vdda 0 1.62

* VCM switches at 0.9 V, gate at VDDA or VSS
vcm cm 0 0.9
xnlvt cm vdda nlvt 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnlvt nlvt cmlow 0
xnstd cm vdda nstd 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnstd nstd cmlow 0
xplvt cm 0 plvt vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vplvt plvt cmlow 0
vcmlow cmlow 0 0.89

* reference switches
vrp rp 0 1.5
xprefp rp 0 refp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrefp refp rplow 0
vrplow rplow 0 1.49
vrn rn 0 0.3
xnrefn rn vdda refn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrefn rnhigh refn 0
vrnhigh rnhigh 0 0.31

* input switch with the gate boosted by VDDA, at both ends of the input range
vinhigh inhigh 0 1.5
vghigh ghigh 0 3.12
xnhigh inhigh ghigh high 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vhigh high inhighlow 0
vinhighlow inhighlow 0 1.49
vinlow inlow 0 0.3
vglow glow 0 1.92
xnlow inlow glow low 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlow low inlowlow 0
vinlowlow inlowlow 0 0.29

.op
.control
run
print 0.01/i(vnlvt) 0.01/i(vnstd) 0.01/i(vplvt) 0.01/i(vrefp) 0.01/i(vrefn) 0.01/i(vhigh) 0.01/i(vlow)
.endc
.end

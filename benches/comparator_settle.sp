comparator settling, decisions 2 and 3 half an LSB from the 256 and 128 LSB steps, both cdac sides, preamp and latch
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/bias.spice

* klu factors the extracted cdac's coupled matrix faster than sparse, to the same figures
.option klu

* supply and references
vdda vdda 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* differential input: 256 LSB plus and minus half an LSB, 384 LSB plus and minus half an LSB, then 256 LSB plus 0.2 mV,
* which leaves about 1 mV at the latch input
* cm_shift moves both inputs together, and the sampled top plates then sit near vcm - 0.93 cm_shift
* (about 0.76 V at +0.15 V and 1.04 V at -0.15 V)
.param cm_shift=0
vinp inp_src 0 pwl(0 {vcm+cm_shift+0.3005859375} 675n {vcm+cm_shift+0.3005859375} 675.5n {vcm+cm_shift+0.2994140625} 1075n {vcm+cm_shift+0.2994140625} 1075.5n {vcm+cm_shift+0.4505859375} 1475n {vcm+cm_shift+0.4505859375} 1475.5n {vcm+cm_shift+0.4494140625} 1875n {vcm+cm_shift+0.4494140625} 1875.5n {vcm+cm_shift+0.3001})
rinp inp_src vinp 100
vinn inn_src 0 pwl(0 {vcm+cm_shift-0.3005859375} 675n {vcm+cm_shift-0.3005859375} 675.5n {vcm+cm_shift-0.2994140625} 1075n {vcm+cm_shift-0.2994140625} 1075.5n {vcm+cm_shift-0.4505859375} 1475n {vcm+cm_shift-0.4505859375} 1475.5n {vcm+cm_shift-0.4494140625} 1875n {vcm+cm_shift-0.4494140625} 1875.5n {vcm+cm_shift-0.3001})
rinn inn_src vinn 100

* controls: five conversion frames of 400 ns from 300 ns, comparison 1 needs no DAC move
* the DAC path follows the expected decisions, so every decision is checked against a known residue
vsample sample_src 0 pwl(0 0 300n 0 300.5n {vdd} 475n {vdd} 475.5n 0 700n 0 700.5n {vdd} 875n {vdd} 875.5n 0 1100n 0 1100.5n {vdd} 1275n {vdd} 1275.5n 0 1500n 0 1500.5n {vdd} 1675n {vdd} 1675.5n 0 1900n 0 1900.5n {vdd} 2075n {vdd} 2075.5n 0)
rsample sample_src sample_in 50
xbsample sample_in 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2
vsample_top sample_top_src 0 pwl(0 0 300n 0 300.5n {vdd} 450n {vdd} 450.5n 0 700n 0 700.5n {vdd} 850n {vdd} 850.5n 0 1100n 0 1100.5n {vdd} 1250n {vdd} 1250.5n 0 1500n 0 1500.5n {vdd} 1650n {vdd} 1650.5n 0 1900n 0 1900.5n {vdd} 2050n {vdd} 2050.5n 0)
rsample_top sample_top_src sample_top_in 50
xbsample_top sample_top_in 0 0 vdda vdda sample_top sky130_fd_sc_hd__buf_2
vcomp_clk comp_clk_src 0 pwl(0 0 525n 0 525.5n {vdd} 550n {vdd} 550.5n 0 575n 0 575.5n {vdd} 600n {vdd} 600.5n 0 625n 0 625.5n {vdd} 650n {vdd} 650.5n 0 925n 0 925.5n {vdd} 950n {vdd} 950.5n 0 975n 0 975.5n {vdd} 1000n {vdd} 1000.5n 0 1025n 0 1025.5n {vdd} 1050n {vdd} 1050.5n 0 1325n 0 1325.5n {vdd} 1350n {vdd} 1350.5n 0 1375n 0 1375.5n {vdd} 1400n {vdd} 1400.5n 0 1425n 0 1425.5n {vdd} 1450n {vdd} 1450.5n 0 1725n 0 1725.5n {vdd} 1750n {vdd} 1750.5n 0 1775n 0 1775.5n {vdd} 1800n {vdd} 1800.5n 0 1825n 0 1825.5n {vdd} 1850n {vdd} 1850.5n 0 2125n 0 2125.5n {vdd} 2150n {vdd} 2150.5n 0 2175n 0 2175.5n {vdd} 2200n {vdd} 2200.5n 0 2225n 0 2225.5n {vdd} 2250n {vdd} 2250.5n 0)
rcomp_clk comp_clk_src comp_clk_in 50
xbcomp_clk comp_clk_in 0 0 vdda vdda comp_clk sky130_fd_sc_hd__buf_4
vhi8bus hi8bus_src 0 pwl(0 0 550n 0 550.5n {vdd} 650n {vdd} 650.5n 0 950n 0 950.5n {vdd} 1050n {vdd} 1050.5n 0 1350n 0 1350.5n {vdd} 1450n {vdd} 1450.5n 0 1750n 0 1750.5n {vdd} 1850n {vdd} 1850.5n 0 2150n 0 2150.5n {vdd} 2250n {vdd} 2250.5n 0)
rhi8bus hi8bus_src hi8bus_in 50
xbhi8bus hi8bus_in 0 0 vdda vdda hi8bus sky130_fd_sc_hd__buf_2
vhi7bus hi7bus_src 0 pwl(0 0 600n 0 600.5n {vdd} 650n {vdd} 650.5n 0 1400n 0 1400.5n {vdd} 1450n {vdd} 1450.5n 0 1800n 0 1800.5n {vdd} 1850n {vdd} 1850.5n 0 2200n 0 2200.5n {vdd} 2250n {vdd} 2250.5n 0)
rhi7bus hi7bus_src hi7bus_in 50
xbhi7bus hi7bus_in 0 0 vdda vdda hi7bus sky130_fd_sc_hd__buf_2
vlo7bus lo7bus_src 0 pwl(0 0 1000n 0 1000.5n {vdd} 1050n {vdd} 1050.5n 0)
rlo7bus lo7bus_src lo7bus_in 50
xblo7bus lo7bus_in 0 0 vdda vdda lo7bus sky130_fd_sc_hd__buf_2
vpark park_src 0 0
rpark park_src park_in 50
xbpark park_in 0 0 vdda vdda park sky130_fd_sc_hd__buf_2

* sides as at the top level: the N side takes the HI bus on its LO port
xsampp vinp sample bootp vdda 0 sampler
xsampn vinn sample bootn vdda 0 sampler
xdacp topp vinp bootp sample sample_top hi8bus hi7bus park park park park park park park
+ park lo7bus park park park park park park park vrefp vrefn vcm vdda 0 cdac
xdacn topn vinn bootn sample sample_top park lo7bus park park park park park park park
+ hi8bus hi7bus park park park park park park park vrefp vrefn vcm vdda 0 cdac

* comparator
xbias park nbias vdda 0 bias
xpre topn topp outp outn nbias vdda 0 preamp
xlat outp outn comp_clk comp compb vdda 0 latch
ccomp comp 0 10f
ccompb compb 0 10f

* The maximum step is 0.5 ns. Against 0.05 ns at ss_cold on the schematic it moved the residues by under
* 0.001 LSB and the latch times by 0.06 ns, and cut the analysis from 502 s to 86 s.
.tran 0.5n 2300n
.save v(vdda) v(comp_clk) v(comp) v(outp) v(outn) v(xlat.ip) v(xlat.in) v(topp) v(topn)

.control
run
let vdda = v(vdda)
let halfway = vecmax(vdda) / 2
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let clock = v(comp_clk) - halfway
let decided = v(xlat.ip) + v(xlat.in) - halfway

* top-plate common mode of the first frame once sampled, and preamp output common mode just before comparison 2
let top_common = (v(topp) + v(topn)) / 2
meas tran top_cm_v find top_common at=524n
meas tran preamp_cm_v find common at=574n

* decisions at the end of each evaluation
let decisions_wrong = 0
let easy_decisions_wrong = 0
let latch_decision_ns = 0
let latch_input_mv = 1e3
meas tran bit11 find v(comp) at=549n
let miss = abs((bit11 gt halfway) - 1)
let easy_decisions_wrong = easy_decisions_wrong + miss
meas tran clock12 when clock=0 rise=2
meas tran input12 find diff at=575n
meas tran bit12 find v(comp) at=599n
let miss = abs((bit12 gt halfway) - 1)
let decisions_wrong = decisions_wrong + miss
meas tran decide12 when decided=0 rise=1 from=575n
let took = (decide12 - clock12) * 1e9
let latch_decision_ns = latch_decision_ns + (took - latch_decision_ns) * (took gt latch_decision_ns)
let seen = abs(input12) * 1e3
let latch_input_mv = latch_input_mv + (seen - latch_input_mv) * (seen lt latch_input_mv)
meas tran bit13 find v(comp) at=649n
let miss = abs((bit13 gt halfway) - 0)
let easy_decisions_wrong = easy_decisions_wrong + miss
meas tran bit21 find v(comp) at=949n
let miss = abs((bit21 gt halfway) - 1)
let easy_decisions_wrong = easy_decisions_wrong + miss
meas tran clock22 when clock=0 rise=5
meas tran input22 find diff at=975n
meas tran bit22 find v(comp) at=999n
let miss = abs((bit22 gt halfway) - 0)
let decisions_wrong = decisions_wrong + miss
meas tran decide22 when decided=0 rise=1 from=975n
let took = (decide22 - clock22) * 1e9
let latch_decision_ns = latch_decision_ns + (took - latch_decision_ns) * (took gt latch_decision_ns)
let seen = abs(input22) * 1e3
let latch_input_mv = latch_input_mv + (seen - latch_input_mv) * (seen lt latch_input_mv)
meas tran bit23 find v(comp) at=1049n
let miss = abs((bit23 gt halfway) - 1)
let easy_decisions_wrong = easy_decisions_wrong + miss
meas tran bit31 find v(comp) at=1349n
let miss = abs((bit31 gt halfway) - 1)
let easy_decisions_wrong = easy_decisions_wrong + miss
meas tran bit32 find v(comp) at=1399n
let miss = abs((bit32 gt halfway) - 1)
let easy_decisions_wrong = easy_decisions_wrong + miss
meas tran clock33 when clock=0 rise=9
meas tran input33 find diff at=1425n
meas tran bit33 find v(comp) at=1449n
let miss = abs((bit33 gt halfway) - 1)
let decisions_wrong = decisions_wrong + miss
meas tran decide33 when decided=0 rise=1 from=1425n
let took = (decide33 - clock33) * 1e9
let latch_decision_ns = latch_decision_ns + (took - latch_decision_ns) * (took gt latch_decision_ns)
let seen = abs(input33) * 1e3
let latch_input_mv = latch_input_mv + (seen - latch_input_mv) * (seen lt latch_input_mv)
meas tran bit41 find v(comp) at=1749n
let miss = abs((bit41 gt halfway) - 1)
let easy_decisions_wrong = easy_decisions_wrong + miss
meas tran bit42 find v(comp) at=1799n
let miss = abs((bit42 gt halfway) - 1)
let easy_decisions_wrong = easy_decisions_wrong + miss
meas tran clock43 when clock=0 rise=12
meas tran input43 find diff at=1825n
meas tran bit43 find v(comp) at=1849n
let miss = abs((bit43 gt halfway) - 0)
let decisions_wrong = decisions_wrong + miss
meas tran decide43 when decided=0 rise=1 from=1825n
let took = (decide43 - clock43) * 1e9
let latch_decision_ns = latch_decision_ns + (took - latch_decision_ns) * (took gt latch_decision_ns)
let seen = abs(input43) * 1e3
let latch_input_mv = latch_input_mv + (seen - latch_input_mv) * (seen lt latch_input_mv)
meas tran bit51 find v(comp) at=2149n
let miss = abs((bit51 gt halfway) - 1)
let easy_decisions_wrong = easy_decisions_wrong + miss
meas tran clock52 when clock=0 rise=14
meas tran input52 find diff at=2175n
meas tran bit53 find v(comp) at=2249n
let miss = abs((bit53 gt halfway) - 0)
let easy_decisions_wrong = easy_decisions_wrong + miss

* residue error at the latch, referred to the input, from each pair of half-LSB residues
let residue_256_lsb = abs(input12 + input22) / (input12 - input22) * 0.5
let residue_128_lsb = abs(input33 + input43) / (input33 - input43) * 0.5
echo "residue_256_lsb = $&residue_256_lsb"
echo "residue_128_lsb = $&residue_128_lsb"

* decision time with about 1 mV at the latch, whichever way it falls
meas tran decide52 when decided=0 rise=1 from=2175n
let latch_1mv_ns = (decide52 - clock52) * 1e9
let latch_1mv_input_mv = input52 * 1e3
echo "latch_1mv_ns = $&latch_1mv_ns"
echo "latch_1mv_input_mv = $&latch_1mv_input_mv"
echo "decisions_wrong = $&decisions_wrong"
echo "easy_decisions_wrong = $&easy_decisions_wrong"
echo "latch_decision_ns = $&latch_decision_ns"
echo "latch_input_mv = $&latch_input_mv"
rusage time
quit
.endc

.end

comparator settling after the 256 and 128 LSB steps
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/bias.spice

* klu for the extracted cdac
.option klu

* supply, references, drivers and parked controls
.include block_bench.inc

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
xdrive_sample sample_src sample vdda drive_buf2
vsample_top sample_top_src 0 pwl(0 0 300n 0 300.5n {vdd} 450n {vdd} 450.5n 0 700n 0 700.5n {vdd} 850n {vdd} 850.5n 0 1100n 0 1100.5n {vdd} 1250n {vdd} 1250.5n 0 1500n 0 1500.5n {vdd} 1650n {vdd} 1650.5n 0 1900n 0 1900.5n {vdd} 2050n {vdd} 2050.5n 0)
xdrive_sample_top sample_top_src sample_top vdda drive_buf2
vcomp_clk comp_clk_src 0 pwl(0 0 525n 0 525.5n {vdd} 550n {vdd} 550.5n 0 575n 0 575.5n {vdd} 600n {vdd} 600.5n 0 625n 0 625.5n {vdd} 650n {vdd} 650.5n 0 925n 0 925.5n {vdd} 950n {vdd} 950.5n 0 975n 0 975.5n {vdd} 1000n {vdd} 1000.5n 0 1025n 0 1025.5n {vdd} 1050n {vdd} 1050.5n 0 1325n 0 1325.5n {vdd} 1350n {vdd} 1350.5n 0 1375n 0 1375.5n {vdd} 1400n {vdd} 1400.5n 0 1425n 0 1425.5n {vdd} 1450n {vdd} 1450.5n 0 1725n 0 1725.5n {vdd} 1750n {vdd} 1750.5n 0 1775n 0 1775.5n {vdd} 1800n {vdd} 1800.5n 0 1825n 0 1825.5n {vdd} 1850n {vdd} 1850.5n 0 2125n 0 2125.5n {vdd} 2150n {vdd} 2150.5n 0 2175n 0 2175.5n {vdd} 2200n {vdd} 2200.5n 0 2225n 0 2225.5n {vdd} 2250n {vdd} 2250.5n 0)
xdrive_comp_clk comp_clk_src comp_clk vdda drive_buf4
vhi8bus hi8bus_src 0 pwl(0 0 550n 0 550.5n {vdd} 650n {vdd} 650.5n 0 950n 0 950.5n {vdd} 1050n {vdd} 1050.5n 0 1350n 0 1350.5n {vdd} 1450n {vdd} 1450.5n 0 1750n 0 1750.5n {vdd} 1850n {vdd} 1850.5n 0 2150n 0 2150.5n {vdd} 2250n {vdd} 2250.5n 0)
xdrive_hi8bus hi8bus_src hi8bus vdda drive_buf2
vhi7bus hi7bus_src 0 pwl(0 0 600n 0 600.5n {vdd} 650n {vdd} 650.5n 0 1400n 0 1400.5n {vdd} 1450n {vdd} 1450.5n 0 1800n 0 1800.5n {vdd} 1850n {vdd} 1850.5n 0 2200n 0 2200.5n {vdd} 2250n {vdd} 2250.5n 0)
xdrive_hi7bus hi7bus_src hi7bus vdda drive_buf2
vlo7bus lo7bus_src 0 pwl(0 0 1000n 0 1000.5n {vdd} 1050n {vdd} 1050.5n 0)
xdrive_lo7bus lo7bus_src lo7bus vdda drive_buf2

* sides as at the top level: the N side takes the HI bus on its LO port
xsampp vinp sample bootp vdda 0 sampler
xsampn vinn sample bootn vdda 0 sampler
xdacp topp vinp bootp sample sample_top hi8bus hi7bus park park park park park park park
+ park lo7bus park park park park park park park park park vrefp vrefn vcm vdda 0 cdac
xdacn topn vinn bootn sample sample_top park lo7bus park park park park park park park
+ hi8bus hi7bus park park park park park park park park park vrefp vrefn vcm vdda 0 cdac

* comparator
xbias park nbias vdda 0 bias
xpre topn topp outp outn nbias vdda 0 preamp
xlat outp outn comp_clk comp compb vdda 0 latch
ccomp comp 0 10f
ccompb compb 0 10f

* 0.5 ns maximum step: against 0.05 ns at ss_cold on the schematic it moved the residues by under
* 0.001 LSB and the latch times by 0.06 ns, and cut the analysis from 502 s to 86 s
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
* five frames of three comparisons: the decision expected, and its kind (1 a large residue, 2 half an LSB
* from a step, 0 the 1 mV probe, which may fall either way)
compose expected values 1 1 0 1 0 1 1 1 1 1 1 0 1 1 0
compose kind values 1 2 1 1 2 1 1 1 2 1 1 2 1 0 1
let inputs = vector(15)
let decisions_wrong = 0
let easy_decisions_wrong = 0
let latch_decision_ns = 0
let latch_input_mv = 1e3
let comparison = 0
while comparison < 15
  let frame = floor(comparison / 3)
  let evaluate = 525e-9 + 400e-9 * frame + 50e-9 * (comparison - 3 * frame)
  let decided_by = evaluate + 24e-9
  let clock_count = comparison + 1
  meas tran level_v find v(comp) at=$&decided_by
  let miss = abs((level_v gt halfway) - expected[comparison])
  if kind[comparison] eq 1
    let easy_decisions_wrong = easy_decisions_wrong + miss
  end
  if kind[comparison] eq 2
    let decisions_wrong = decisions_wrong + miss
  end
  if kind[comparison] ne 1
    meas tran clock_rise when clock=0 rise=$&clock_count
    meas tran input_v find diff at=$&evaluate
    meas tran decide_time when decided=0 rise=1 from=$&evaluate
    let inputs[comparison] = input_v
    let took = (decide_time - clock_rise) * 1e9
    let seen = abs(input_v) * 1e3
    if kind[comparison] eq 2
      let latch_decision_ns = latch_decision_ns + (took - latch_decision_ns) * (took gt latch_decision_ns)
      let latch_input_mv = latch_input_mv + (seen - latch_input_mv) * (seen lt latch_input_mv)
    else
      let latch_1mv_ns = took
      let latch_1mv_input_mv = input_v * 1e3
    end
  end
  let comparison = comparison + 1
end

* residue error at the latch, referred to the input, from each pair of half-LSB residues
let residue_256_lsb = abs(inputs[1] + inputs[4]) / (inputs[1] - inputs[4]) * 0.5
let residue_128_lsb = abs(inputs[8] + inputs[11]) / (inputs[8] - inputs[11]) * 0.5
echo "residue_256_lsb = $&residue_256_lsb"
echo "residue_128_lsb = $&residue_128_lsb"

* figures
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

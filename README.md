# TAVAC

TAVAC is a 10-bit, 1 MS/s differential SAR ADC hard macro for the column readout of an X-ray
flat-panel chip, on SKY130 1.8 V devices. Each photodiode column has one converter. It samples on the
bottom plates of a split capacitor DAC through bootstrapped switches, converts with VCM-based
switching, and repeats its last comparison four times. The repeats are summed, so DATA carries two
fractional bits and the comparator's noise is averaged down instead of being paid for in comparator
power.

Every analog block is a hand-written SPICE subcircuit on the kit's devices. The comparator
(preamplifier and StrongARM latch) is also drawn, by a short gdstk script, and every bench
simulates its extracted netlist in place of its schematic. The SAR controller is
synthesisable SystemVerilog, which runs inside ngspice through d_cosim and Icarus Verilog in every
whole-circuit bench, and which goes through the stock OpenROAD flow on sky130hd.

```
            sampler P ── BOOTP ──┐
 VINP ──────────────────────▶ cdac P ── TOPP ──┐
                                               ├─▶ preamp ─▶ latch ── COMP ──▶ tavac_control ──▶ DATA[11:0]
 VINN ──────────────────────▶ cdac N ── TOPN ──┘      ▲         ▲              (SystemVerilog)  ──▶ DONE
            sampler N ── BOOTN ──┘                   NBIAS   COMP_CLK    ◀── CLK, PD
 VREFP VREFN VCM ──▶ both cdacs             bias ◀── PD    SAMPLE, SAMPLE_TOP, HI[8:0], LO[8:0] ◀──┘
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | in | 0.3 to 1.5 V, common mode 0.75 to 1.05 V | differential input, 2.4 Vpp full scale |
| VREFP, VREFN, VCM | in | 1.5, 0.3, 0.9 V | references |
| CLK | in | 20 MHz | conversion clock, 20 cycles a conversion |
| PD | in | high = power-down | power-down and controller reset, high while the supply ramps |
| DATA[11:0] | out | | code in quarter LSB, offset binary |
| DONE | out | | high for one cycle, from the middle of cycle 19, when DATA is new |
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V | analog supply, logic supply and ground |

One LSB is 2.34 mV (2.4 V over 1024 codes), and DATA counts quarter LSB. A conversion takes 20 clock
cycles, numbered from the rising edge that starts each.

| Cycle | Action |
|---|---|
| 0 to 2 | SAMPLE and SAMPLE_TOP high, the input is tracked on the bottom plates |
| 3 | SAMPLE_TOP falls at the rising edge (the sampling instant), SAMPLE at the falling edge |
| 4 to 13 | comparisons 1 to 10 in the low half, each registered at the next rising edge, which moves the DAC |
| 14 to 17 | comparisons 11 to 14 repeat comparison 10 at the same DAC level |
| 18 | the last repeat is registered and the bottom plates return to VCM |
| 19 | DATA = 4 x (code with bit 0 cleared) + (ones among the repeats) is loaded at the rising edge, DONE rises at the falling edge |
| 0 of the next | DONE falls at the falling edge |

DATA is stable from half a cycle before DONE rises until 19 cycles after DONE falls, so a receiver
can capture it on either edge of DONE or on the rising CLK edge at which DONE is high. PD clears
DATA and DONE, because PD is the macro's only reset: codes must be read out before PD is asserted.
After PD falls, the first DONE rises 27.5 to 28.5 cycles later.

The input common mode may lie anywhere from 0.75 to 1.05 V (VCM +/- 0.15 V), which is the range that
the settling rows and `make transitions` test. Because the bottom plates sample the input and then
move to VCM, the sampled top plates sit near VCM - 0.93 x (input common mode - VCM), from 1.04 V down
to 0.76 V. The preamplifier holds its gain and bandwidth over that range within the 20% that its
own rows allow. At a shifted common mode the benches convert levels up to 384.5 LSB from mid-scale,
which keeps each pin within 0.6 mV of the 0.3 to 1.5 V range. A full-scale conversion at a shifted
common mode was not run.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the timing, the operating conditions,
the characteristics over the four corners, power, column spread, curves and open points. Its
figures, and those below, are from one `bash .ci/run` on a clean clone of commit ce48dd3 (signoff
1.6c, SIGNOFF PASS for signoff/comparator.toml and signoff/tavac.toml, 53 minutes 50 seconds of
wall time on 8 cores). A second run on a clean clone of 9f08c4e, which adds the datasheet, its
plots and their script, also ended SIGNOFF PASS on both (67 minutes, with other simulations sharing
the cores for half of it). "Extracted" means the comparator's extracted netlist with the other blocks
on their schematics; every bench of signoff/tavac.toml runs that way, although signoff's own table
calls such a run "schematic" because most of its cells are. Model figures come from the behavioural
model, which takes its parameters from block simulations at the same corner. The comparator noise
is an estimate from .noise, since ngspice has no periodic noise analysis.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| dc_transfer_tt: eight DC levels, error from the end-point line | 2 LSB | 0.571 LSB | tt | extracted |
| dc_transfer: the same at every corner | 2 LSB | 0.571 LSB (0.570 to 0.571) | tt | extracted |
| power: VDDA and the charge from the references, 1 MS/s | 0.5 mW | 0.099 mW | tt | extracted |
| comparator_offset_extracted (signoff/comparator.toml): sigma of 30 fixed-seed samples | 4 mV | 2.26 mV | ss_cold | extracted |
| comparator_offset: the same row in signoff/tavac.toml | 4 mV | 2.26 mV | ss_cold | extracted |
| comparator_noise: input-referred, estimated from .noise | 0.35 LSB rms | 0.101 LSB rms | ss_hot | extracted |
| supply_ripple: mid-scale code movement, 50 mVpp at 4.1 MHz | 2 LSB | 0 LSB at every corner | all | extracted |
| wakeup: PD release to the first conversion within 2 LSB | 2 us | 1.401 us at every corner | all | extracted |
| powerdown_current: sum over VDDA, VDDD, VREFP, VREFN and VCM with PD high | 2 uA | 0.71 uA | ff_hot | extracted |
| bias_startup: PD release or slow supply ramp, to 5% | 1 us | 0.047 us (0.025 to 0.047) | ss_cold | schematic |
| sndr: lowest of 20 capacitor draws, -1 dBFS, four repeats, comparator offset | 58 dB | 60.03 dB (60.03 to 60.41) | ff_hot | model |
| sndr_stretch | 60 dB | 60.03 dB, met | ff_hot | model |
| averaging_gain: four repeats over a single decision | 1.5 dB (stretch) | 0.74 dB (0.74 to 0.87), missed | ss_cold | model |
| model_agreement: model against transistors, eight DC codes | 1 LSB | 0 LSB (all eight codes equal) | tt | model and extracted |
| logic_bench: self-checking bench around a model of the analog side | 0 failures | 0 | | RTL in Icarus |
| logic_reset: outputs unknown after reset | 0 bits | 0 | | RTL in Icarus |
| flow_routing: sky130hd stock flow | 0 violations | 0 | | routed layout |
| flow_setup: worst of the slow and fast Liberty corners, 5% derate | 0 ns | 12.118 ns | slow | routed layout |
| flow_hold: as above | 0 ns | 0.095 ns | fast | routed layout |
| dc_end_codes (own row): end codes against their ideal codes | 4 LSB | 0.302 LSB | ss_hot | extracted |
| ripple_quiet_code (own row): quiet mid-scale code against ideal | 4 LSB | 0.001 LSB | all | extracted |
| wakeup_first_code (own row): first code after PD release against the settled code | 2 LSB | 0 LSB | all | extracted |
| wakeup_settled_code (own row): settled mid-scale code against ideal | 4 LSB | 0.001 LSB | all | extracted |
| bias_startup_holdoff (own row): bias start-up within the 7-cycle hold-off | 0.5 us | 0.047 us | ss_cold | schematic |
| settle_decisions (own row): wrong decisions half an LSB from the 256 and 128 LSB steps, input common mode VCM and VCM +/- 0.15 V | 0 | 0 in all nine cases | ss_cold, ss_hot, ff_hot | extracted |
| settle_easy_decisions (own row): wrong decisions on the large residues around those steps | 0 | 0 in all nine cases | ss_cold, ss_hot, ff_hot | extracted |
| residue_256 (own row): residue error at the latch after the 256 LSB step, referred to the input | 0.25 LSB | 0.100 LSB (0.007 to 0.100) | ff_hot, VCM - 0.15 V | extracted |
| residue_128 (own row): the same after the 128 LSB step | 0.25 LSB | 0.122 LSB (0.005 to 0.122) | ff_hot, VCM - 0.15 V | extracted |
| preamp_gain_range (own row): gain at top-plate common mode 0.76 and 1.04 V against 0.9 V | 20% | 4.2% (0.3 to 4.2) | ss_cold | extracted |
| preamp_bandwidth_range (own row): 3 dB bandwidth, the same way | 20% | 6.9% (2.8 to 6.9) | ss_cold | extracted |
| dac_time_constant (own row): one cdac side after the 256 LSB step | 1 ns | 0.63 ns (0.38 to 0.63) | ss_cold | extracted |
| tracking_time_constant (own row): MSB capacitors after a full-scale input step | 10 ns | 1.39 ns (0.61 to 1.39) | ss_cold | schematic |
| reference_charge (own row): charge from VREFP over one conversion | 0.7 pC | 0.560 pC | tt | extracted |

The thinnest margin of a locked row is the wake-up time, 30%; the datasheet lists every row's
margin. Four planted faults are each caught: in signoff/tavac.toml the logic's data load on the
last repeat, a one-unit bridge capacitor and bit 8's VREFP switch at one unit's width, and in
signoff/comparator.toml a latch cross-coupled gate wired to the wrong side.

Analysis seconds of each whole-circuit ngspice run in the CI run, from its own `rusage time`
(one thread a run, runs side by side on 8 cores):

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| convert_dc (8.9 us) | 1224 | 1251 | 1184 | 1258 |
| supply_ripple (9.9 us) | 1357 | 1334 | 1362 | 1301 |
| wakeup (5.7 us) | 538 | 532 | 461 | 502 |

agreement at tt took 841 s and cdac_charge at tt 447 s. The model bench makes 20 comparator_offset
runs and one comparator_noise run at each corner, about 6 minutes of one core.

## Comparator layout

layout/comparator.py draws the two cells with gdstk from one table of device sizes and one short
floorplan per cell, and `make layout` writes build/gds/preamp.gds and build/gds/latch.gds. The
preamplifier's input pair is four 8 um fingers a side in an AABBBBAA row with dummies at both ends,
its diode loads and bleeds mirrored beside it, and its tail in two 5 um fingers, the width of the
bias diode that it copies. The latch's input pair and both cross-coupled pairs are interdigitated.
Every latch row that holds both halves is point-symmetric (rotated by 180 degrees with P and N
exchanged it maps onto itself), its met2 tracks are centred on the row, and rail strips on poly,
li1 and met2 shield one row from the next, so that every coupling into DP/DN, SP/SN, IP/IN and
OUTP/OUTN is matched by its mirror within 10% or 0.02 fF. Substrate and n-well tap rings surround
each cell, and every port is labelled on met1 in the top cell.

| Cell | Area | Wiring capacitance (Magic) | DRC (KLayout and Magic) | LVS (netgen) |
|---|---|---|---|---|
| preamp | 594.6 um2 | 81.3 fF | no violation | 9 devices and 7 ports match |
| latch | 567.5 um2 | 126.5 fF | no violation | 23 devices and 7 ports match |

![preamp layout](doc/plots/preamp_layout.png) ![latch layout](doc/plots/latch_layout.png)

The pictures are drawn by `make layout-plots`. signoff/comparator.toml (kind analog) holds the
DRC, LVS and extraction of both cells, the offset row on the extracted comparator and a layout
fault. The mismatch-free offset of the extracted comparator, from `signoff sim signoff/tavac.toml
comparator_offset --samples 0` at the four corners with this layout, is -0.06 to -0.08 mV
(schematic -0.08 to 0.01 mV).

## Common mode, transitions and crossed corners

`make transitions` converts the whole circuit, with the extracted comparator, half an LSB either
side of the transitions at 0, 128, 256 and 384 LSB from mid-scale, at input common mode VCM and
VCM +/- 0.15 V at the four corners. Its whole run at 8a21098, before the break-before-make decode
and the sampler changes, gave the ideal code at all 14 levels in all 12 cases. The whole target was
started again on this design while a CI run shared the cores, and every one of its runs hit
signoff's 30-minute ngspice time-out, so it gave no result. Six of its cases were then run one
by one with `signoff sim signoff/tavac.toml transitions --corner C --at cm_shift=S` on 9f08c4e
(tt, ss_hot and ff_hot at VCM, ss_cold at VCM and VCM - 0.15 V, ff_hot at VCM - 0.15 V). All six
gave the ideal code at all 14 levels, with the largest error from the ideal mean code 0.005 LSB
(ss_hot, VCM). The other six cases (VCM + 0.15 V at every corner, and VCM - 0.15 V at tt and
ss_hot) were not run on this design. A run took 1460 to 1690 analysis seconds with up to eight
runs side by side on 8 cores, which is close to that time-out.

`make crossed` runs the block benches (bias_startup, sampler_track, cdac_settle, comparator_noise
and comparator_settle at VCM) with the extracted comparator at seven corners that the locked ones
leave out: fast and cold, fast and hot at 1.62 V, slow and cold at 1.98 V, slow transistors with
low passives and fast transistors with high passives, and the two skewed processes at -20 C and
1.62 V (configuration benches/crossed/corners.toml). Every figure that a row holds at the locked
corners met that row's limit there too:

| Figure | Row limit | ff_cold | ff_hot, 1.62 V | ss_cold, 1.98 V | ss_cold, low R and C | ff_hot, high R and C | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|
| bias_startup settle_us | 1 us | 0.024 | 0.031 | 0.029 | 0.042 | 0.029 | 0.042 | 0.042 |
| sampler_track track_tau_ns | 10 ns | 0.54 | 0.85 | 0.80 | 1.09 | 0.75 | 1.33 | 1.08 |
| sampler_track sampler_excess_v | none | 0.048 | 0.038 | 0.052 | 0.070 | 0.043 | 0.053 | 0.050 |
| cdac_settle dac_tau_ns | 1 ns | 0.38 | 0.45 | 0.59 | 0.62 | 0.40 | 0.53 | 0.53 |
| comparator_noise noise_lsb (estimate from .noise) | 0.35 LSB | 0.082 | 0.109 | 0.082 | 0.088 | 0.102 | 0.083 | 0.082 |
| comparator_settle residue_256_lsb | 0.25 LSB | 0.028 | 0.033 | 0.010 | 0.050 | 0.020 | 0.060 | 0.027 |
| comparator_settle residue_128_lsb | 0.25 LSB | 0.043 | 0.054 | 0.029 | 0.075 | 0.029 | 0.038 | 0.044 |
| comparator_settle decisions_wrong | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

These are from the last `make crossed`, run with the break-before-make decode and the resized
sampler of ce48dd3.
cdac_settle's drift 20 ns after a one-sided 256 LSB step (settle_msb_lsb, no row) reaches 0.63 LSB
at ss_cold_low_rc and 0.60 LSB at sf_cold. It comes from the saturated preamplifier's gate charge
and does not reach the decisions (doc/design_notes.rst). The latch's decision time in
comparator_settle is longest at ss_cold_low_rc, 3.8 ns of the 25 ns half cycle.

## Open points

- The averaging-gain stretch row is missed (0.74 to 0.87 dB against 1.5 dB), because the offset
  sizing leaves the comparator quieter than the noise at which four repeats pay off. At the noise
  where they would gain 1.5 dB the SNDR with the repeats falls below the 60 dB stretch row. No
  resizing for it has been tried, so no attempt is recorded.
- The largest voltage across a sampler device is VDDA + 0.04 to 0.07 V, for under a nanosecond at
  the SAMPLE edges, against the plan's rule of no more than VDDA. Up to 0.07 V of it is SAMPLE's
  own overshoot from its kit buffer.
- The controller's leakage (5.3 uW at the fast Liberty corner) is not simulated on transistors.
- A separate op check of cells/tavac.spice was not run.

## Using it

The project needs the `signoff` command installed on the machine. It is the project's sign-off: it
runs the benches at the corners of signoff/tavac.limits.toml, holds each figure to its row, plants
the faults, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds every row, cell and
fault of the specification that is not met or not built yet.

Two commands do everything on a fresh machine with the kit and tools in place. Each first installs
the pinned Python packages of requirements.txt.

    make signoff    # build the controller and the comparator layout, then signoff run on every configuration in signoff/
    make test       # pytest of the measurements, the model, the plots and the deck reader

.ci/run installs the apt packages it needs, checks that the tools are present, and runs `make test`
and `make signoff`, printing signoff/pending between them. `make layout` writes the comparator's
GDS, `make layout-plots` redraws its pictures, `make plots` draws the datasheet's plots from the last
`signoff run` (RUN=folder for another), `make transitions` converts the whole circuit half an LSB
either side of the major transitions at three input common modes and four corners, and
`make crossed` runs the block benches at seven crossed corners.

Tools used where they lie on the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Magic,
netgen and KLayout, the sky130A kit in $PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME, and
Python 3 with NumPy, pytest, gdstk and Matplotlib (pinned in requirements.txt).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: sampler, cdac, preamp, latch, bias, and the top level tavac; cells/tables/ holds the sizing decks and their results |
| rtl/ | tavac_control.sv, its self-checking bench and its reset test |
| benches/ | ngspice decks, one for each row and for the review's settling checks; whole_circuit.inc is the fixture of the four whole-circuit decks; crossed/ holds the configuration of the crossed corners |
| layout/ | the gdstk script of the comparator and the script that draws its pictures |
| tavac/ | Python: bench measurements, the behavioural model, model against transistors, the datasheet plots |
| flow/ | the OpenROAD flow script, configuration and constraints |
| signoff/ | tavac.toml, comparator.toml, the copied limits, the pending list |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (planted test bugs) |
| doc/ | datasheet, design review, design notes, plots/ (datasheet curves and layout pictures, drawn by `make plots` and `make layout-plots`) |

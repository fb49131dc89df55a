# TAVAC

TAVAC is a 10-bit, 1 MS/s differential SAR ADC hard macro for the column readout of an X-ray
flat-panel chip, on SKY130 1.8 V devices. Each photodiode column has one converter. It samples on the
bottom plates of a split capacitor DAC through bootstrapped switches, converts with VCM-based
switching, and repeats its last comparison four times. The repeats are summed, so DATA carries two
fractional bits and the comparator's noise is averaged down instead of being paid for in comparator
power.

Every analog block is a hand-written SPICE subcircuit on the kit's devices. The comparator
(preamplifier and StrongARM latch) and the capacitor DAC are also drawn, by short gdstk scripts,
and every bench simulates their extracted netlists in place of their schematics. The SAR controller is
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
figures, and those below, are from one `bash .ci/run` on a clean clone of commit d241f82 (signoff
1.6c), beside a copy of ../shared and with an empty HOME. It exited 0: all three configurations
ended SIGNOFF PASS, every row was met but the two stretch rows, and the planted faults were
caught. After that run the time-outs of the whole-circuit benches were raised from 60 to 90
minutes (their longest run took 57 minutes), which changes no figure.

"Extracted" means the extracted comparator and cdac, with the sampler and the bias on their
schematics; every bench of signoff/tavac.toml runs that way, although signoff's own table calls
such a run "schematic" because some of its cells are. Model figures come from the behavioural
model, which takes its parameters from block simulations at the same corner. The comparator noise
is an estimate from .noise, since ngspice has no periodic noise analysis.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| dc_transfer_tt: eight DC levels, error from the end-point line | 2 LSB | 0.571 LSB | tt | extracted |
| dc_transfer: the same at every corner | 2 LSB | 0.575 LSB (0.564 to 0.575) | ss_cold | extracted |
| power: VDDA and the charge from the references, 1 MS/s | 0.5 mW | 0.104 mW | tt | extracted |
| comparator_offset_extracted (signoff/comparator.toml): sigma of 30 fixed-seed samples | 4 mV | 2.26 mV | ss_cold | extracted |
| comparator_offset: the same row in signoff/tavac.toml | 4 mV | 2.26 mV | ss_cold | extracted |
| comparator_noise: input-referred, estimated from .noise | 0.35 LSB rms | 0.103 LSB rms | ss_hot | extracted |
| supply_ripple: mid-scale code movement, 50 mVpp at 4.1 MHz | 2 LSB | 0 LSB at every corner | all | extracted |
| wakeup: PD release to the first conversion within 2 LSB | 2 us | 1.401 us at every corner | all | extracted |
| powerdown_current: analog blocks and the kit buffers with PD high | 2 uA | 0.71 uA | ff_hot | extracted |
| bias_startup: PD release or slow supply ramp, to 5% | 1 us | 0.047 us (0.025 to 0.047) | ss_cold | schematic |
| sndr: lowest of 20 capacitor draws, -1 dBFS, four repeats, comparator offset | 58 dB | 59.33 dB (59.33 to 60.35) | ff_hot | model |
| sndr_stretch | 60 dB | 59.33 dB, missed (59.93 dB at tt) | ff_hot | model |
| averaging_gain: four repeats over a single decision | 1.5 dB (stretch) | 0.73 dB (0.73 to 0.88), missed | ss_cold | model |
| model_agreement: model against transistors, eight DC codes | 1 LSB | 0 LSB (all eight codes equal) | tt | model and extracted |
| logic_bench: self-checking bench around a model of the analog side | 0 failures | 0 | | RTL in Icarus |
| logic_reset: outputs unknown after reset | 0 bits | 0 | | RTL in Icarus |
| flow_routing: sky130hd stock flow | 0 violations | 0 | | routed layout |
| flow_setup: worst of the slow and fast Liberty corners, 5% derate | 0 ns | 12.118 ns | slow | routed layout |
| flow_hold: as above | 0 ns | 0.095 ns | fast | routed layout |
| cdac_weight_error (signoff/cdac.toml): largest major-carry error of the array alone | 0.25 LSB | 0.181 LSB (0.076 to 0.181) | ff_hot | extracted cdac |
| dc_end_codes (own row): end codes against their ideal codes | 4 LSB | 0.302 LSB | tt | extracted |
| ripple_quiet_code (own row): quiet mid-scale code against ideal | 4 LSB | 0.001 LSB | all | extracted |
| wakeup_first_code (own row): first code after PD release against the settled code | 2 LSB | 0 LSB | all | extracted |
| wakeup_settled_code (own row): settled mid-scale code against ideal | 4 LSB | 0.001 LSB | all | extracted |
| bias_startup_holdoff (own row): bias start-up within the 7-cycle hold-off | 0.5 us | 0.047 us | ss_cold | schematic |
| settle_decisions (own row): wrong decisions half an LSB from the 256 and 128 LSB steps, input common mode VCM and VCM +/- 0.15 V | 0 | 0 in all nine cases | ss_cold, ss_hot, ff_hot | extracted |
| settle_easy_decisions (own row): wrong decisions on the large residues around those steps | 0 | 0 in all nine cases | ss_cold, ss_hot, ff_hot | extracted |
| residue_256 (own row): residue error at the latch after the 256 LSB step, referred to the input | 0.25 LSB | 0.101 LSB (0.008 to 0.101) | ss_hot, VCM - 0.15 V | extracted |
| residue_128 (own row): the same after the 128 LSB step | 0.25 LSB | 0.126 LSB (0.011 to 0.126) | ss_hot, VCM - 0.15 V | extracted |
| preamp_gain_range (own row): gain at top-plate common mode 0.76 and 1.04 V against 0.9 V | 20% | 4.2% (0.3 to 4.2) | ss_cold | extracted |
| preamp_bandwidth_range (own row): 3 dB bandwidth, the same way | 20% | 6.9% (2.8 to 6.9) | ss_cold | extracted |
| dac_time_constant (own row): one cdac side after the 256 LSB step | 1 ns | 0.87 ns (0.51 to 0.87) | ss_cold | extracted |
| tracking_time_constant (own row): MSB capacitors after a full-scale input step | 10 ns | 1.95 ns (0.68 to 1.95) | ss_cold | extracted |
| reference_charge (own row): charge from VREFP over one conversion | 0.7 pC | 0.689 pC | tt | extracted |

The thinnest margin of a locked row is the wake-up time, 30%, and of a met own row the reference
charge, 1.5%, then the DAC time constant, 13%. The powerdown_current row counts the analog blocks and the kit buffers between the
controller and the circuit, as the specification counts power; the controller runs in Icarus, and
its cells' Liberty leakage at the fast corner, 2.7 uA from VDDD, is given beside it in the
datasheet. Five planted faults are listed: in signoff/tavac.toml the logic's data load on the last repeat, a
one-unit bridge capacitor and bit 8's VREFP switch at one unit's width (the last two drawn in the
layout's size table and the schematic together), in signoff/comparator.toml a latch cross-coupled
gate wired to the wrong side, and in signoff/cdac.toml a bottom-plate route under the TOP trunk. The
CI run of d241f82 caught all five: cdac_weight_error 0.40 to 0.68 LSB with the route,
and in signoff/tavac.toml the logic fault, the one-unit bridge (model SNDR 55.8 to 56.5 dB against
58 dB) and the one-unit VREFP switch (DAC time constant 2.5 to 5.1 ns against 1 ns), both drawn
in the layout's size table and the schematic together.

Analysis seconds of each whole-circuit ngspice run in the CI run of d241f82, from its own
`rusage time` (one thread a run, up to eight runs side by side on 8 cores, the first ones beside
the two smaller configurations), against about 1200 to 1360 s for convert_dc and supply_ripple
alone with the cdac on its schematic:

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| convert_dc (8.9 us) | 3434 | 3244 | 3107 | 3216 |
| supply_ripple (9.9 us) | 3214 | 2987 | 2891 | 2875 |
| wakeup (4.9 us) | 1476 | 1396 | 1427 | 1377 |
| agreement's convert_dc (8.9 us) | 2103 | | | |

The model bench runs the cdac_weights deck, the comparator_noise deck and 20 comparator_offset
runs at each corner, side by side on up to four cores. The whole CI run took 119 minutes 50 seconds,
longer than the 75 minutes aimed at; doc/design_notes.rst gives what was tried.

## Layout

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
| cdac (one side) | 12745 um2 | 1304 fF | no violation | 289 devices and 28 ports match |

![preamp layout](doc/plots/preamp_layout.png) ![latch layout](doc/plots/latch_layout.png)

layout/cdac.py draws one cdac side, which cells/tavac.spice instances twice: the MIM array of
layout/cdac_array.py (47 units of 3 x 3 um and the 3.10 um bridge in one grid with a ring of 42
dummies, each bit in whole columns where it can so that one track leaves each run of its plates,
bits 8 to 5 about the top segment's centre, the LSB segment in its own block behind a column of
dummies, the same metal4 strap share on every MIM) over the switch row of
layout/cdac_switches.py (the nine bit cells drawn by one function from a width table that repeats
the xbit lines of cells/cdac.spice, and a cell of the common devices), joined by a channel of metal3
tracks that neither TOP nor LSBTOP crosses. cells/cdac.spice writes one bit as the subcircuit
cdac_bit with its widths as parameters. The datasheet describes the matching and the limits of
Magic's MIM extraction.

![cdac layout](doc/plots/cdac_layout.png)

signoff/cdac.toml (kind analog) holds the DRC, LVS and extraction of the cdac, the row
cdac_weight_error on Magic's netlist of the array and a layout fault. The converter's benches in
signoff/tavac.toml simulate the same extraction with its parallel fingers and the MIM units of each
bit merged and the couplings between two nets off the signal path moved to ground
(layout/decouple.py, made by `make layout`), which takes about a fifth off every whole-circuit run. Every coupling into TOP, LSBTOP and the bottom
plates is kept.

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

- The averaging-gain stretch row is missed (0.73 to 0.88 dB against 1.5 dB), because the offset
  sizing leaves the comparator quieter than the noise at which four repeats pay off. At the noise
  where they would gain 1.5 dB the SNDR with the repeats falls below the 60 dB stretch row. No
  resizing for it has been tried, so no attempt is recorded.
- The largest voltage across a sampler device is VDDA + 0.04 to 0.07 V, for under a nanosecond at
  the SAMPLE edges, against the plan's rule of no more than VDDA. Up to 0.07 V of it is SAMPLE's
  own overshoot from its kit buffer.
- The controller's leakage (5.3 uW at the fast Liberty corner) is not simulated on transistors.
- A separate op check of cells/tavac.spice was not run.
- The model-SNDR stretch row is missed at ff_hot (59.33 dB) and tt (59.93 dB) against 60 dB with the
  drawn array's weights, whose largest major-carry error is 0.18 LSB at ff_hot. It was met at
  60.03 dB when the weights were counted from the schematic's capacitors. No trim of the array for
  it has been tried.
- reference_charge (0.689 pC against 0.7 pC) has 1.5% to spare; doc/design_notes.rst records the
  three layouts that led there.
- The whole CI run takes longer than the 75 minutes aimed at (see Results).
- `make transitions` and `make crossed` were not run on the drawn cdac; the results below are
  from the schematic cdac.

## Using it

The project needs the `signoff` command installed on the machine. It is the project's sign-off: it
runs the benches at the corners of signoff/tavac.limits.toml, holds each figure to its row, plants
the faults, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds every row, cell and
fault of the specification that is not met or not built yet.

Two commands do everything on a fresh machine with the kit and tools in place. Each first installs
the pinned Python packages of requirements.txt.

    make signoff    # build the controller and the layouts, then signoff run on every configuration in signoff/
    make test       # pytest of the measurements, the model, the plots and the deck reader

.ci/run installs the apt packages it needs, checks that the tools are present, and runs `make test`
and `make signoff`, printing signoff/pending between them. `make signoff` runs the configurations
side by side and prints each one's log when all have finished. `make layout` writes the GDS of
the comparator and the cdac and the cdac's netlist for the converter's benches, `make layout-plots`
redraws their pictures, `make plots` draws the datasheet's plots from the last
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
| layout/ | the gdstk scripts of the comparator and the cdac (cdac.py places cdac_array.py's MIM array over cdac_switches.py's switch row), decouple.py for the cdac netlist of the converter's benches, and the script that draws the pictures |
| tavac/ | Python: bench measurements, the behavioural model, model against transistors, the datasheet plots |
| flow/ | the OpenROAD flow script, configuration and constraints |
| signoff/ | tavac.toml, comparator.toml, cdac.toml, the copied limits, the pending list |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (planted test bugs) |
| doc/ | datasheet, design review, design notes, plots/ (datasheet curves and layout pictures, drawn by `make plots` and `make layout-plots`) |

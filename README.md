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
| DONE | out | | high for one cycle when DATA is new |
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V | analog supply, logic supply and ground |

One LSB is 2.34 mV (2.4 V over 1024 codes), and DATA counts quarter LSB. A conversion takes 20 clock
cycles. The input is tracked in cycles 0 to 2 and sampled when SAMPLE_TOP falls at the start of
cycle 3. Comparisons 1 to 10 decide the ten bits in cycles 4 to 13, comparisons 11 to 14 repeat the
tenth at the same DAC level, and DATA = 4 x (code with bit 0 cleared) + (ones among the repeats) is
loaded with DONE in cycle 19. After PD falls the first DONE comes 35 or 36 cycles later.

The input common mode may lie anywhere from 0.75 to 1.05 V (VCM +/- 0.15 V), which is the range that
the settling rows and `make transitions` test. Because the bottom plates sample the input and then
move to VCM, the sampled top plates sit near VCM - 0.93 x (input common mode - VCM), from 1.04 V down
to 0.76 V. The preamplifier holds its gain and bandwidth over that range within the 20% that its
own rows allow. At a shifted common mode the benches convert levels up to 384.5 LSB from mid-scale,
which keeps each pin within 0.6 mV of the 0.3 to 1.5 V range. A full-scale conversion at a shifted
common mode was not run.

## Results

Figures are from one `bash .ci/run` on a clean clone of commit 8a21098 (signoff 1.6c, SIGNOFF PASS
for signoff/comparator.toml and signoff/tavac.toml, 43 minutes 13 seconds of wall time and 254 CPU
minutes on 8 cores). "Extracted" means the comparator's extracted netlist with the other blocks
on their schematics; every bench of signoff/tavac.toml runs that way, although signoff's own table
calls such a run "schematic" because most of its cells are. Model figures come from the behavioural
model, which takes its parameters from block simulations at the same corner. The comparator noise
is an estimate from .noise, since ngspice has no periodic noise analysis.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| dc_transfer_tt: eight DC levels, error from the end-point line | 2 LSB | 0.571 LSB | tt | extracted |
| dc_transfer: the same at every corner | 2 LSB | 0.579 LSB (0.571 to 0.579) | ss_hot | extracted |
| power: VDDA and the charge from the references, 1 MS/s | 0.5 mW | 0.098 mW | tt | extracted |
| comparator_offset_extracted (signoff/comparator.toml): sigma of 30 fixed-seed samples | 4 mV | 2.26 mV | ss_cold | extracted |
| comparator_offset: the same row in signoff/tavac.toml | 4 mV | 2.26 mV | ss_cold | extracted |
| comparator_noise: input-referred, estimated from .noise | 0.35 LSB rms | 0.101 LSB rms | ss_hot | extracted |
| supply_ripple: mid-scale code movement, 50 mVpp at 4.1 MHz | 2 LSB | 0 LSB at every corner | all | extracted |
| wakeup: PD release to the first conversion within 2 LSB | 2 us | 1.776 us at every corner | all | extracted |
| powerdown_current: VDDA with PD high | 2 uA | 0.41 uA | ff_hot | extracted |
| bias_startup: PD release or slow supply ramp, to 5% | 1 us | 0.047 us (0.025 to 0.047) | ss_cold | schematic |
| sndr: lowest of 20 capacitor draws, -1 dBFS, four repeats | 58 dB | 60.13 dB (60.13 to 60.52) | ff_hot | model |
| sndr_stretch | 60 dB | 60.13 dB, met | ff_hot | model |
| averaging_gain: four repeats over a single decision | 1.5 dB (stretch) | 0.75 dB (0.75 to 0.87), missed | tt | model |
| model_agreement: model against transistors, eight DC codes | 1 LSB | 0 LSB (all eight codes equal) | tt | model and extracted |
| logic_bench: self-checking bench around a model of the analog side | 0 failures | 0 | | RTL in Icarus |
| logic_reset: outputs unknown after reset | 0 bits | 0 | | RTL in Icarus |
| flow_routing: sky130hd stock flow | 0 violations | 0 | | routed layout |
| flow_setup: worst of the slow and fast Liberty corners, 5% derate | 0 ns | 12.121 ns | slow | routed layout |
| flow_hold: as above | 0 ns | 0.132 ns | fast | routed layout |
| dc_end_codes (own row): end codes against their ideal codes | 4 LSB | 0.303 LSB | ss_hot | extracted |
| ripple_quiet_code (own row): quiet mid-scale code against ideal | 4 LSB | 0.001 LSB | all | extracted |
| wakeup_settled_code (own row): settled mid-scale code against ideal | 4 LSB | 0.001 LSB | all | extracted |
| settle_decisions (own row): wrong decisions half an LSB from the 256 and 128 LSB steps, input common mode VCM and VCM +/- 0.15 V | 0 | 0 in all nine cases | ss_cold, ss_hot, ff_hot | extracted |
| settle_easy_decisions (own row): wrong decisions on the large residues around those steps | 0 | 0 in all nine cases | ss_cold, ss_hot, ff_hot | extracted |
| residue_256 (own row): residue error at the latch after the 256 LSB step, referred to the input | 0.25 LSB | 0.102 LSB (0.009 to 0.102) | ff_hot, VCM - 0.15 V | extracted |
| residue_128 (own row): the same after the 128 LSB step | 0.25 LSB | 0.123 LSB (0.005 to 0.123) | ff_hot, VCM - 0.15 V | extracted |
| preamp_gain_range (own row): gain at top-plate common mode 0.76 and 1.04 V against 0.9 V | 20% | 4.2% (0.3 to 4.2) | ss_cold | extracted |
| preamp_bandwidth_range (own row): 3 dB bandwidth, the same way | 20% | 6.9% (2.8 to 6.9) | ss_cold | extracted |
| dac_time_constant (own row): one cdac side after the 256 LSB step | 1 ns | 0.51 ns (0.42 to 0.51) | ss_hot | extracted |
| tracking_time_constant (own row): MSB capacitors after a full-scale input step | 10 ns | 1.39 ns (0.61 to 1.39) | ss_cold | schematic |

The line error of 0.57 LSB is almost all the quantisation of a noiseless conversion: ngspice's
devices are silent in transient, so the four repeats all agree and the eight levels, which sit at
fractions of an LSB, each land on a whole code. The residue figures add each pair of inputs half
an LSB either side of a step, so they also carry the comparator's own mismatch-free offset. The
comparator noise, 0.09 to 0.11 LSB, is below the 0.15 to 0.25 LSB where four repeats pay off,
which is why the averaging-gain stretch row is missed. Three planted faults in signoff/tavac.toml
(the logic's data load on the last repeat, a one-unit bridge capacitor and bit 8's VREFP switch at
one unit's width) and the layout fault in signoff/comparator.toml (a latch cross-coupled gate wired
to the wrong side) are each caught.

Per corner, from the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| convert_dc line_error_lsb | 0.571 | 0.571 | 0.579 | 0.571 |
| convert_dc end_error_lsb | 0.300 | 0.301 | 0.303 | 0.298 |
| convert_dc power_mw | 0.098 | 0.066 | 0.079 | 0.157 |
| wakeup pd_current_ua | 0.002 | 0.0003 | 0.006 | 0.406 |
| bias_startup settle_us | 0.032 | 0.047 | 0.044 | 0.025 |
| preamp_range gain at 0.76 / 0.9 / 1.04 V | 10.16 / 9.79 / 9.53 | 8.21 / 7.88 / 7.61 | 9.07 / 8.79 / 8.56 | 9.96 / 9.95 / 9.92 |
| preamp_range bandwidth at 0.76 / 0.9 / 1.04 V, MHz | 71 / 75 / 79 | 71 / 76 / 81 | 61 / 65 / 68 | 87 / 89 / 92 |
| model sndr_db | 60.33 | 60.52 | 60.45 | 60.13 |
| model single_decision_sndr_db | 59.58 | 59.73 | 59.58 | 59.27 |
| model noise_lsb (comparator, estimate from .noise) | 0.091 | 0.085 | 0.101 | 0.108 |

comparator_noise at ss_hot takes each part from its own analysis at the corner: the preamplifier's
share from .noise of the preamplifier loaded by the latch (182 uV rms at the comparator input,
gain 8.79), the latch's share from .noise of a latch held at its integration point with the clock
high, integrated over 1/(2T) for its measured integration time T of 126 ps (57 uV rms behind the
preamplifier), and the size of one LSB at the comparator from a transient of both cdac sides
loaded by the preamplifier (attenuation 0.802, so 1880 uV).

CPU seconds of each ngspice run, from the run's own `rusage time` (one thread, eight runs side by
side on 8 cores):

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| convert_dc (9.3 us, whole circuit) | 1029 | 1081 | 932 | 999 |
| supply_ripple (10.3 us, whole circuit) | 1213 | 1231 | 1101 | 1191 |
| wakeup (5.95 us, whole circuit) | 554 | 566 | 526 | 567 |
| agreement (convert_dc inside the command) | 983 | | | |
| comparator_settle, input common mode VCM - 0.15 / VCM / VCM + 0.15 V | | 97 / 99 / 114 | 126 / 119 / 116 | 119 / 115 / 110 |
| cdac_settle | | 37 | 38 | 30 |
| sampler_track | | 52 | 51 | 58 |

These whole-circuit figures are about twice those of the previous run on this kind of machine (463
s for convert_dc at tt), and most of that is the machine and its load rather than the design:
convert_dc at tt of the design before the comparator was drawn took 778 s against 838 s for this
one, run side by side with three runs on the machine.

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
VCM +/- 0.15 V at the four corners. Its last run gave the ideal code at all 14 levels in all 12
cases. The largest error from the ideal mean code was 0.008 LSB (ss_hot, VCM + 0.15 V). A run took
1524 to 1742 CPU seconds with eight running side by side on 8 cores.

`make crossed` runs the block benches (bias_startup, sampler_track, cdac_settle, comparator_noise
and comparator_settle at VCM) with the extracted comparator at seven corners that the locked ones
leave out: fast and cold, fast and hot at 1.62 V, slow and cold at 1.98 V, slow transistors with
low passives and fast transistors with high passives, and the two skewed processes at -20 C and
1.62 V (configuration benches/crossed/corners.toml). Every figure that a row holds at the locked
corners met that row's limit there too:

| Figure | Row limit | ff_cold | ff_hot, 1.62 V | ss_cold, 1.98 V | ss_cold, low R and C | ff_hot, high R and C | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|
| bias_startup settle_us | 1 us | 0.024 | 0.031 | 0.029 | 0.042 | 0.029 | 0.042 | 0.042 |
| sampler_track track_tau_ns | 10 ns | 0.54 | 0.85 | 0.80 | 1.09 | 0.75 | 1.32 | 1.08 |
| cdac_settle dac_tau_ns | 1 ns | 0.41 | 0.40 | 0.60 | 0.47 | 0.44 | 0.41 | 0.44 |
| comparator_noise noise_lsb (estimate from .noise) | 0.35 LSB | 0.082 | 0.109 | 0.082 | 0.088 | 0.102 | 0.083 | 0.082 |
| comparator_settle residue_256_lsb | 0.25 LSB | 0.028 | 0.031 | 0.011 | 0.048 | 0.020 | 0.054 | 0.027 |
| comparator_settle residue_128_lsb | 0.25 LSB | 0.045 | 0.054 | 0.029 | 0.075 | 0.031 | 0.035 | 0.043 |
| comparator_settle decisions_wrong | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

cdac_settle's drift 20 ns after a one-sided 256 LSB step (settle_msb_lsb, no row) reaches 0.62 LSB
at ss_cold_low_rc and 0.60 LSB at sf_cold. It comes from the saturated preamplifier's gate charge
and does not reach the decisions (doc/design_notes.rst). The latch's decision time in
comparator_settle is longest at ss_cold_low_rc, 3.8 ns of the 25 ns half cycle.

## Open points

- The datasheet and its plots are not written yet (signoff/pending).
- The averaging-gain stretch row is missed (0.75 to 0.87 dB against 1.5 dB), because the offset
  sizing leaves the comparator quieter than the noise at which four repeats pay off. No resizing
  for it has been tried, so no attempt is recorded.
- In sampler_track the largest voltage across a sampler device is VDDA + 0.10 to 0.12 V, for under a
  nanosecond at the SAMPLE edges, against the plan's rule of no more than VDDA.
- A separate op check of cells/tavac.spice was not run.

## Using it

The project needs the `signoff` command installed on the machine. It is the project's sign-off: it
runs the benches at the corners of signoff/tavac.limits.toml, holds each figure to its row, plants
the faults, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds every row, cell and
fault of the specification that is not met or not built yet.

Two commands do everything on a fresh machine with the kit and tools in place:

    make signoff    # build the controller and the comparator layout, then signoff run on both configurations
    make test       # pytest of the measurements, the model and the SNDR code

.ci/run installs what the project uses, builds from source, draws the comparator, runs `make test`,
prints signoff/pending and runs `signoff run` on each configuration in signoff/. `make layout`
writes the comparator's GDS, `make layout-plots` redraws its pictures, `make transitions` converts
the whole circuit half an LSB either side of the major transitions at three input common modes and
four corners, and `make crossed` runs the block benches at seven crossed corners.

Tools used where they lie on the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Magic,
netgen and KLayout, the sky130A kit in $PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME, Python 3
with NumPy, pytest and gdstk (installed by .ci/run).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: sampler, cdac, preamp, latch, bias, and the top level tavac; cells/tables/ holds the sizing decks and their results |
| rtl/ | tavac_control.sv, its self-checking bench and its reset test |
| benches/ | ngspice decks, one for each row and for the review's settling checks; crossed/ holds the configuration of the crossed corners |
| layout/ | the gdstk script of the comparator and the script that draws its pictures |
| tavac/ | Python: bench measurements, the behavioural model, model against transistors |
| flow/ | the OpenROAD flow script, configuration and constraints |
| signoff/ | tavac.toml, comparator.toml, the copied limits, the pending list |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (planted test bugs) |
| doc/ | design review, design notes, plots/ (layout pictures) |

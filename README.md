# TAVAC

TAVAC is a 10-bit, 1 MS/s differential SAR ADC hard macro for the column readout of an X-ray
flat-panel chip, on SKY130 1.8 V devices. Each photodiode column has one converter. It samples on the
bottom plates of a split capacitor DAC through bootstrapped switches, converts with VCM-based
switching, and repeats its last comparison four times. The repeats are summed, so DATA carries two
fractional bits and the comparator's noise is averaged down instead of being paid for in comparator
power.

Every analog block is a hand-written SPICE subcircuit on the kit's devices. The SAR controller is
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
| VINP, VINN | in | 0.3 to 1.5 V, common mode 0.9 V | differential input, 2.4 Vpp full scale |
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

## Results

Figures are from one `signoff run` of signoff/tavac.toml, on the schematic (no block is drawn yet)
or from the behavioural model, which takes its parameters from block simulations at the same
corner. The comparator noise is an estimate from .noise, since ngspice has
no periodic noise analysis.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| dc_transfer_tt: eight DC levels, error from the end-point line | 2 LSB | 0.571 LSB | tt | schematic |
| dc_transfer: the same at every corner | 2 LSB | 0.573 LSB (0.571 to 0.573) | ss_hot | schematic |
| power: VDDA and the charge from the references, 1 MS/s | 0.5 mW | 0.095 mW | tt | schematic |
| comparator_offset: sigma of 30 fixed-seed mismatch samples | 4 mV | 2.75 mV | ss_cold | schematic (the row names the extracted comparator, which is not drawn yet) |
| comparator_noise: input-referred, estimated from .noise | 0.35 LSB rms | 0.123 LSB rms | ss_hot | schematic |
| supply_ripple: mid-scale code movement, 50 mVpp at 4.1 MHz | 2 LSB | 0 LSB at every corner | all | schematic |
| wakeup: PD release to the first conversion within 2 LSB | 2 us | 1.776 us at every corner | all | schematic |
| powerdown_current: VDDA with PD high | 2 uA | 0.41 uA | ff_hot | schematic |
| bias_startup: PD release or slow supply ramp, to 5% | 1 us | 0.047 us (0.024 to 0.047) | ss_cold | schematic |
| sndr: lowest of 20 capacitor draws, -1 dBFS, four repeats | 58 dB | 60.07 dB (60.07 to 60.50) | ff_hot | model |
| sndr_stretch | 60 dB | 60.07 dB, met | ff_hot | model |
| averaging_gain: four repeats over a single decision | 1.5 dB (stretch) | 0.87 dB (0.87 to 1.04), missed | tt | model |
| model_agreement: model against transistors, eight DC codes | 1 LSB | 0 LSB (all eight codes equal) | tt | model and schematic |
| logic_bench: self-checking bench around a model of the analog side | 0 failures | 0 | | RTL in Icarus |
| logic_reset: outputs unknown after reset | 0 bits | 0 | | RTL in Icarus |
| flow_routing: sky130hd stock flow | 0 violations | 0 | | routed layout |
| flow_setup: worst of the slow and fast Liberty corners, 5% derate | 0 ns | 12.121 ns | slow | routed layout |
| flow_hold: as above | 0 ns | 0.132 ns | fast | routed layout |
| dc_end_codes (own row): end codes against their ideal codes | 4 LSB | 0.303 LSB | ss_cold | schematic |
| ripple_quiet_code (own row): quiet mid-scale code against ideal | 4 LSB | 0.001 LSB | ss_hot | schematic |
| wakeup_settled_code (own row): settled mid-scale code against ideal | 4 LSB | 0.001 LSB | ss_hot | schematic |

These are the figures of one `bash .ci/run` on a clean clone (signoff 1.6c, SIGNOFF PASS, 17 minutes
51 seconds of wall time on 8 cores). The line error of 0.57 LSB is almost all the quantisation of a
noiseless conversion: ngspice's devices are silent in transient, so the four repeats all agree and
the eight levels, which sit at fractions of an LSB, each land on a whole code. The comparator noise,
0.12 LSB at ss_hot, is below the 0.15 to 0.25 LSB where four repeats pay off, which is why the
averaging-gain stretch row is missed. The three comparator figures come from the schematic until the
comparator is drawn and extracted.

Per corner, from the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| convert_dc line_error_lsb | 0.571 | 0.571 | 0.573 | 0.571 |
| convert_dc end_error_lsb | 0.300 | 0.303 | 0.302 | 0.298 |
| convert_dc power_mw | 0.095 | 0.065 | 0.076 | 0.151 |
| wakeup pd_current_ua | 0.002 | 0.0004 | 0.006 | 0.406 |
| bias_startup settle_us | 0.033 | 0.047 | 0.042 | 0.024 |
| model sndr_db | 60.33 | 60.50 | 60.42 | 60.07 |
| model single_decision_sndr_db | 59.46 | 59.57 | 59.38 | 59.06 |
| model noise_lsb (comparator, from .noise) | 0.107 | 0.109 | 0.123 | 0.124 |

CPU seconds of each ngspice run of the whole circuit (from the run's own `rusage time`, one thread):

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| convert_dc (9.3 us) | 463 | 504 | 439 | 431 |
| supply_ripple (10.3 us) | 514 | 489 | 469 | 467 |
| wakeup (5.95 us) | 229 | 214 | 190 | 222 |
| agreement (convert_dc inside the command) | 395 | | | |

The block benches take under 10 CPU seconds a run (comparator_offset about 8 s a sample). Review
benches that hold no row, run one corner at a time with `signoff sim` while the blocks were sized:
sampler_track (tracking time constant 0.61 to
1.39 ns, limit 10 ns), cdac_settle (DAC time constant 0.37 to 0.46 ns, limit 1 ns) and
comparator_settle (no wrong decision at ss_cold and ss_hot, residue error at the latch 0.030 to
0.055 LSB). Their figures and the design's open points are in doc/design_review.rst and
doc/design_notes.rst.

## Open points

- The comparator is not drawn yet. Its offset and noise rows are judged on the schematic, and the
  layout fault, the configuration of kind analog and the datasheet wait for the layout
  (signoff/pending).
- The averaging-gain stretch row is missed (0.87 to 1.04 dB against 1.5 dB), because the offset
  sizing leaves the comparator quieter than the noise at which four repeats pay off.
- comparator_noise integrates the preamplifier's .noise, but takes the latch's share as a hand
  estimate (0.66 mV rms at the latch input, from 4kT gamma over gm and the integration time,
  divided by the preamp gain), not from a simulation of the latch.
- In sampler_track the largest voltage across a sampler device is VDDA + 0.10 to 0.11 V, for under a
  nanosecond at the SAMPLE edges, against the plan's rule of no more than VDDA.

## Using it

The project needs the `signoff` command installed on the machine. It is the project's sign-off: it
runs the benches at the corners of signoff/tavac.limits.toml, holds each figure to its row, plants
the faults, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds every row, cell and
fault of the specification that is not met or not built yet.

Two commands do everything on a fresh machine with the kit and tools in place:

    make signoff    # build the controller, then signoff run on signoff/tavac.toml
    make test       # pytest of the measurements, the model and the SNDR code

.ci/run installs what the project uses, builds from source, runs `make test`, prints
signoff/pending and runs `signoff run` on each configuration in signoff/. `make transitions`
converts the whole circuit half an LSB either side of the major transitions at four corners, about
11 CPU minutes a corner. Its last run gave the ideal code at all 14 levels at every corner.

Tools used where they lie on the machine: ngspice 45 with d_cosim, Icarus Verilog 13, the sky130A
kit in $PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with NumPy and pytest.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: sampler, cdac, preamp, latch, bias, and the top level tavac; cells/tables/ holds the sizing decks and their results |
| rtl/ | tavac_control.sv, its self-checking bench and its reset test |
| benches/ | ngspice decks, one for each row and for the review's settling checks |
| tavac/ | Python: bench measurements, the behavioural model, model against transistors |
| flow/ | the OpenROAD flow script, configuration and constraints |
| signoff/ | tavac.toml, the copied limits, the pending list |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (planted test bugs) |
| doc/ | design review, design notes |

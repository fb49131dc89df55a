# TAVAC

TAVAC is a 10-bit, 1 MS/s differential SAR ADC hard macro for the column readout of an X-ray
flat-panel chip, on SKY130 1.8 V devices, with one converter for each photodiode column. It samples
on the bottom plates of a split capacitor DAC through bootstrapped switches, converts with VCM-based
switching, and repeats its last comparison four times, so that the comparator's noise is averaged
instead of being paid for in comparator power. DATA is given in quarter LSB. With REFINE high, a
refinement mode moves one side's termination half an LSB to the centre of the decided code before
the repeats, so that every code is split at its centre, on the same transfer line.

Every analog block is a hand-written SPICE subcircuit on the kit's devices. The comparator
(preamplifier and StrongARM latch) and the capacitor DAC are drawn by gdstk scripts, and every bench
simulates their extracted netlists. The SAR controller is SystemVerilog, which runs inside ngspice
through d_cosim and Icarus Verilog and goes through the stock OpenROAD flow on sky130hd. The
datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the ports, timing, input range and every
figure.

```
            sampler P ── BOOTP ──┐
 VINP ──────────────────────▶ cdac P ── TOPP ──┐
                                               ├─▶ preamp ─▶ latch ── COMP ──▶ tavac_control ──▶ DATA[11:0]
 VINN ──────────────────────▶ cdac N ── TOPN ──┘      ▲         ▲              (SystemVerilog)  ──▶ DONE
            sampler N ── BOOTN ──┘                   NBIAS   COMP_CLK    ◀── CLK, PD, REFINE
 VREFP VREFN VCM ──▶ both cdacs             bias ◀── PD    SAMPLE, SAMPLE_TOP, HI[8:0], LO[8:0] ◀──┤
                                                           HIT, LOT (cdac P only) ◀────────────────┘
```

## Key figures

From one `bash .ci/run` on a clean clone of commit 24d5e3a (signoff 1.6c). The comparator and the
cdac ended SIGNOFF PASS, and the converter SIGNOFF FAIL on one own row, the refinement mode's SNDR at
ff_hot, which signoff/pending now lists. A later clean-clone run of e19def6, with that row listed,
ended SIGNOFF OPEN on the converter and SIGNOFF PASS on the other two, with the same figures. Min and max are over the corners tt, ss_cold, ss_hot and
ff_hot, and typ is tt. "Extracted" means the extracted comparator and cdac with the sampler and the
bias on their schematics. The run took 27 min on 8 cores, and the Run history section of
doc/design_notes.rst gives the analysis seconds of every whole-circuit run.

| Parameter | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|
| DC line error, eight levels over 90% of full scale (LSB) | 0.570 | 0.570 | 0.577 | 2 | extracted |
| SNDR, -1 dBFS, lowest of 20 capacitor draws, four repeats (dB) | 60.03 | 60.25 | 60.41 | 58 (60 stretch) | model |
| Averaging gain of the four repeats (dB) | 0.74 | 0.79 | 0.91 | 1.5 (stretch, missed) | model |
| SNDR in the refinement mode (REFINE high), same conditions (dB) | 62.88 | 63.61 | 64.06 | 63 (own, missed at ff_hot) | model |
| Refinement mode, largest distance of DATA from the transfer line, tt and ss_cold (LSB) | 0.0002 | 0.0009 | 0.0009 | 0.25 (own) | extracted |
| Spread of the drawn array's carries of bits 4 to 8 (LSB) | 0.045 | 0.053 | 0.063 | 0.1 (own) | extracted array |
| Comparator offset sigma, 30 samples at ss_cold (mV) | | | 2.81 | 4 | extracted |
| Comparator noise, input-referred (LSB rms) | 0.091 | 0.102 | 0.122 | 0.35 | extracted, estimate from .noise |
| Preamplifier bandwidth, lowest of 30 samples at ss_cold and ss_hot (MHz) | 85.0 | | | 60 (own) | extracted |
| Mid-scale code movement under 50 mVpp supply ripple (LSB) | 0 | 0 | 0 | 2 | extracted |
| PD release to the first conversion within 2 LSB (us) | 1.401 | 1.401 | 1.401 | 2 | extracted |
| Power-down current, analog blocks and kit buffers (uA) | 0.19 | 0.23 | 0.73 | 2 | extracted |
| Power, VDDA and the references, 1 MS/s (mW) | 0.092 | 0.138 | 0.217 | 0.5 at tt | extracted |
| Bias start-up (us) | 0.024 | 0.033 | 0.048 | 1 | schematic |

The power-down row counts the analog blocks and the kit buffers between the controller and the
circuit, as the specification counts power. The controller itself runs in Icarus, so its leakage is
not simulated. The flow's Liberty power report gives it as 2.7 uA from VDDD (5.2 uW) at the fast
corner.

## Using it

The project needs the `signoff` command installed on the machine. It runs the benches at the corners
of signoff/tavac.limits.toml, holds each figure to its row, plants the faults and prints a verdict as
its last line. Only a last line of SIGNOFF PASS is signed off. signoff/pending lists every row, cell
and fault of the specification that is not met or not built yet, and SIGNOFF OPEN means that
everything that failed is listed there.

Two commands do everything on a fresh machine with the kit and tools in place. Each first installs
the pinned Python packages of requirements.txt.

    make signoff    # build the controller and the layouts, then signoff run on every configuration in signoff/
    make test       # pytest of the measurements, the model, the plots and the deck reader

| Other target | Action |
|---|---|
| `make rtl` | the Icarus image of the controller for d_cosim |
| `make logic`, `make flow` | the logic bench and the OpenROAD flow, as the command benches run them |
| `make layout` | GDS of the comparator and the cdac, and the cdac's netlist for the converter's benches |
| `make layout-plots` | the layout pictures in doc/plots/ |
| `make plots` | the datasheet's plots from the last `signoff run` (RUN=folder for another) |
| `make transitions` | the whole circuit half an LSB either side of the major transitions, at three input common modes and four corners (JOBS runs side by side, 4 by default) |
| `make input-range` | the whole circuit at the largest levels that both pins allow at input common modes of 0.75 and 1.05 V, at ss_cold and ff_hot |
| `make crossed` | the block benches at seven crossed corners |

.ci/run installs the apt packages it needs, checks that the tools are present, and runs `make test`
and `make signoff`, printing signoff/pending between them. The tools are used where they lie on the
machine: ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen and KLayout, the sky130A kit in
$PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME, and Python 3 with NumPy, pytest, gdstk and
Matplotlib (pinned in requirements.txt).

## Folders

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: sampler, cdac, preamp, latch, bias, and the top level tavac; cells/tables/ holds the sizing decks and their results |
| rtl/ | tavac_control.sv, its self-checking bench and its reset test |
| benches/ | ngspice decks, one for each row and for the review's settling checks; block_bench.inc is the fixture of the block benches and whole_circuit.inc that of the whole-circuit decks; crossed/ holds the configuration of the crossed corners |
| layout/ | the gdstk scripts of the comparator and the cdac (cdac.py places cdac_array.py's MIM array over cdac_switches.py's switch row), decouple.py for the cdac netlist of the converter's benches, and the script that draws the pictures |
| tavac/ | Python: bench measurements, the behavioural model, model against transistors, the datasheet plots |
| flow/ | the OpenROAD flow script, configuration and constraints |
| signoff/ | tavac.toml, comparator.toml, cdac.toml, the copied limits, the pending list |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (planted test bugs) |
| doc/ | datasheet, design review, design notes, plots/ (datasheet curves and layout pictures) |

Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the worst
corner. A second reading of the plan and the specification added one more case (R1 below). Each row
gives the failing case, its severity, the fix that is now in the design, and the test or run that
covers it with its result. Results are from the schematic unless the row says otherwise, and each
names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - pfet_01v8 diode loads leave the preamp output near 0.4 V at ss_cold, 1.62 V, and the latch
       then needs 18 to 300 ns to regenerate.
     - blocker
     - pfet_01v8_lvt diode loads with a bleed (cells/preamp.spice).
     - comparator_noise prints the output common mode: 0.819 V at ss_cold, 0.980 V at ss_hot.
       comparator_settle prints it from a transient. Latch decision for 1 mV at ss_cold: 1.90 ns
       (cells/tables/latch_delay.sp). convert_dc at ss_cold: line error 0.57 LSB.
   * - 2
     - Top-plate sampling takes the preamp's nonlinear gate charge with the input, for about 1 LSB
       of crossover error and 2 to 4 dB of SNDR that the model does not see.
     - major
     - Bottom-plate sampling. SAMPLE_TOP ties both top plates and both LSB-segment nodes to VCM,
       and opens one half cycle before the bottom plates leave the input.
     - convert_dc at every corner: line error 0.571 to 0.573 LSB, end codes within 0.30 LSB of
       ideal. agreement at tt: the model and the transistors give the same eight codes.
   * - 3
     - The DAC (2.9 ns) and a 40 MHz preamp that is never reset each took the whole 25 ns window,
       leaving 0.9 to 2.1 LSB of residue error after the 256 LSB step.
     - major
     - DAC time constant of 1 ns or less with 10 ohm references, preamp bandwidth of 60 MHz or
       more.
     - cdac_settle at ss_cold in the CI run: DAC time constant 0.48 ns (0.45 ns and 0.02 LSB left
       20 ns after the step on the first schematic; the later drift of the saturated preamp is in the
       design notes). comparator_settle at ss_cold and ss_hot (decisions 2 and 3 half an LSB either side of
       the 256 and 128 LSB steps, other capacitors at VCM): no wrong decision, residue error at the
       latch 0.030 and 0.035 LSB after the 256 LSB step, 0.046 and 0.055 LSB after the 128 LSB
       step, on the first schematic. Preamp bandwidth on the extracted preamp 71 to 81 MHz at ss_cold and
       61 to 68 MHz at ss_hot (preamp_range). ``make transitions`` (14 levels half an LSB either side of the
       transitions at 0, 128, 256 and 384 LSB from mid-scale, both signs), last run with the
       extracted comparator at three input common modes: every code is the ideal one at tt,
       ss_cold, ss_hot and ff_hot (largest error 0.008 LSB).
   * - 4
     - A latch pair sized from the plain mismatch constant has twice the offset, because the kit
       multiplies small nfet_01v8 draws.
     - major
     - Latch pair 6 x 0.15 um, offset budget counted with the kit's factor.
     - comparator_offset, 30 fixed-seed samples at ss_cold on the extracted comparator in the CI
       run: sigma 2.26 mV (2.75 mV on the first schematic).
   * - 5
     - The LSB-segment node had no DC path, so the operating point was singular and the node kept a
       random charge.
     - major
     - SAMPLE_TOP switches tie the LSB-segment node to VCM with the top plate.
     - No convert_dc, supply_ripple or wakeup log of the CI run carries the transient
       operating-point note, at any corner. A separate op check of cells/tavac.spice was not run.
   * - 6
     - A 10-cycle wake hold-off let comparison 1 fire 0.73 us after PD release, before the bias
       row's 1 us.
     - major
     - A hold-off of 7 cycles after the two-flip-flop release of the reset (15 cycles at first,
       shortened in F7), with an own row that holds bias start-up to 0.5 us. Comparison 1 fires
       at least 0.62 us after release.
     - The logic bench checks the hold-off (failures = 0). wakeup in the CI run of d241f82:
       1.401 us at every corner. bias_startup: 0.025 to 0.047 us.
   * - 7
     - CI time was budgeted as one whole-circuit run, while the rows need thirteen.
     - major
     - CPU time budgeted per bench and corner. Circuit faults aimed at block benches and the
       model.
     - CPU seconds of each whole-circuit bench and corner in the design notes (Run history):
       431 to 514 s for convert_dc and supply_ripple and 190 to 229 s for wakeup on the first
       schematic, when one whole CI run with the three faults took 17 min 51 s on 8 cores.
   * - 8
     - Offset sizing leaves the comparator quieter than the 0.15 to 0.25 LSB target, where four
       repeats gain only about 1 dB.
     - major
     - One joint sizing of preamp and latch. The averaging-gain stretch row stays printed unmet
       with its figure.
     - comparator_noise at ss_hot in the CI run: 0.101 LSB (estimate from .noise, extracted
       comparator). model at ss_hot: averaging gain 0.87 dB, missed against the 1.5 dB stretch. tests/test_model.py sweeps 0.07, 0.10,
       0.15 and 0.25 LSB.
   * - 9
     - The slow-ramp case of bias_startup timed from the ramp's start gave 5 to 8 us.
     - minor
     - Timed from the moment VDDA is final, zero if already settled, not started if under half
       its final current then.
     - bias_startup at every corner, both cases printed: 0.024 to 0.047 us after PD release, 0 for
       the ramp, which has settled when VDDA is final.
   * - 10
     - The CDAC split put seven bits in the MSB segment.
     - minor
     - 16u..1u for bits 8 to 4, 8u..1u and a termination behind the bridge.
     - cells/cdac.spice. The model reads the split from the netlist and refuses any other
       (tests/test_model.py).
   * - 11
     - At exact mid-scale comparison 1 sees zero input.
     - minor
     - Mid-scale benches use +1.17 mV.
     - supply_ripple and wakeup at tt both give code 2048 at mid-scale, from two decks with
       different time-step histories. The same deck was not rerun with a second time step.
   * - 12
     - The fourth repeat was registered on the edge that loaded DATA.
     - minor
     - Repeats registered by the edge of cycle 18, DATA at cycle 19.
     - logic bench (all-ones and fourth-only repeat patterns), failures = 0. The planted fault
       data_load_on_last_repeat makes it fail.
   * - 13
     - A cross-coupled PMOS load cannot meet both the offset share and the bandwidth.
     - minor
     - Diode loads with a current bleed, the bleed's mismatch counted.
     - preamp_range in the CI run, extracted preamp with its latch load: 71 to 81 MHz at ss_cold,
       61 to 68 MHz at ss_hot over the top-plate common-mode range (first schematic: 96 and 77 MHz).
       comparator_offset as in 4.
   * - 14
     - A transmission gate passing 0.9 V at ss_cold is below threshold on both devices.
     - major
     - VCM switches of nfet_01v8_lvt and pfet_01v8_lvt sized at ss_cold.
     - cdac_settle at ss_cold: 0.45 ns, against 0.37 ns at ff_hot. convert_dc at ss_cold: line
       error 0.571 LSB.
   * - R1
     - A converter with a stuck output passes every whole-circuit row away from typical: a flat
       line has no line error, and a stuck code never moves under ripple or after wake-up. A
       large gain error or reversed polarity passes convert_dc too.
     - major
     - Own rows in signoff/tavac.toml hold the end codes of convert_dc, the quiet code of
       supply_ripple and the settled code of wakeup within 4 LSB of their ideal codes at every
       corner.
     - tests/test_measure.py shows a stuck and a reversed output failing the end-code figure.
       In the CI run: end codes within 0.303 LSB, quiet and settled codes within 0.001 LSB, at every
       corner.

Review of the first circuit
---------------------------

The landed netlists and benches were read again, with an operating-point run of bias, preamp and
latch at ss_cold. The cases below were not caught by the benches of the time. Figures are from the
extracted comparator unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - An input common mode 0.15 V above VCM puts the sampled top plates near 0.76 V. At ss_cold
       the preamp tail then enters triode while the bleed keeps its current, so the diode loads
       starve, gain rises and the pole falls. preamp_range on the first schematic: gain 27% up and
       bandwidth 27% down against the value at VCM.
     - major
     - Input pair of nfet_01v8_lvt 32 x 0.5 um, which leaves about 0.2 V under the pair at that
       common mode (cells/preamp.spice). The tested input common-mode range is VCM +/- 0.15 V.
     - preamp_range at every corner in the CI run: gain within 4.2%, bandwidth within 6.9%
       (rows preamp_gain_range and preamp_bandwidth_range, 20%). comparator_settle at input common
       mode VCM and VCM +/- 0.15 V at ss_cold, ss_hot and ff_hot. ``make transitions`` at the same
       three common modes at 8a21098: the ideal code at all 14 levels in all 12 cases, largest
       error 0.008 LSB. Six of the cases on a later design, the same (design notes, Run history).
   * - F2
     - No row held DAC or preamp settling, and no convert_dc level puts a small residue right after
       a large one, so 1 to 2 LSB of settling error after the 256 LSB step would pass every row.
     - major
     - Own rows on comparator_settle (no wrong decision, residue error at most 0.25 LSB after the
       256 and 128 LSB steps, at the three common modes), cdac_settle (DAC time constant at most
       1 ns) and sampler_track (tracking time constant at most 10 ns), at ss_cold, ss_hot and
       ff_hot. comparator_settle runs with a 0.5 ns maximum step, which moved its residues by under
       0.001 LSB against 0.05 ns and cut its CPU time from about 500 s to about 100 s.
     - In the CI run: no wrong decision in the nine cases, residue error 0.009 to 0.102 LSB after
       the 256 LSB step and 0.005 to 0.123 LSB after the 128 LSB step, DAC time constant 0.42 to
       0.51 ns, tracking time constant 0.61 to 1.39 ns. A planted fault (bit 8's VREFP switch at one unit's width) fails the DAC
       time-constant row.
   * - F3
     - DATA loaded on the edge that raised DONE, so a receiver clocked by DONE raced the data, and PD
       cleared DATA without saying so.
     - minor
     - DONE is a register on the falling edge: it rises half a cycle after DATA is loaded and falls
       half a cycle into the next conversion. PD still clears DATA, because PD is the macro's only
       reset and a register kept through PD would power up unknown. The datasheet states it.
     - The logic bench checks on every conversion that DATA is stable from half a cycle before DONE
       rises until DONE falls, and the frame checker that DONE is high exactly from the middle of
       cycle 19 to the middle of cycle 0. logic_bench: 0 failures over more than 1100 conversions in the CI run.
   * - F4
     - The reference switch of a bit closed one gate after its decision while the VCM switch opened
       three gates later, and the VCM switch closed again before the reference switch opened, so
       each move tied a bottom plate to VCM and a reference for a few gate delays, drawn by every
       column at the same moment.
     - minor
     - An interlocked decode in every bit (cells/cdac.spice): the VCM gate is a NOR of HI, LO,
       SAMPLE_LATE and both reference gates, and each reference gate waits for CMONB high, which
       only follows CMON low. The order then holds whatever the gate delays.
     - cdac_charge at tt over one conversion of alternating decisions: 0.811 pC from VREFP and
       0.911 pC returned to VREFN before, 0.560 and 0.526 pC after (CI run). The own row
       reference_charge (0.7 pC) holds it. The DAC time constant at ss_cold rose from 0.48 to
       0.63 ns (row 1 ns), and the settle rows hold at the three common modes.
   * - F5
     - comparator_noise took the latch's share from a hand formula and referred the noise to the
       LSB through a fixed 2045 uV, so neither moved with the latch or the array.
     - minor
     - The latch's share comes from .noise of a latch held at its integration point, integrated
       over the band that its measured integration time sets. The LSB at the comparator comes
       from a transient of both cdac sides loaded by the preamp. Both are estimates, since ngspice
       has no periodic noise analysis.
     - comparator_noise at ss_hot in the CI run: 0.101 LSB rms (preamplifier 182 uV, latch
       57 uV behind a gain of 8.79, integration time 126 ps, attenuation 0.802). The hand estimate
       of the latch at its input, 0.66 mV, compares with 0.50 mV from .noise on the extracted
       latch, whose wiring lengthens the integration.
   * - F6
     - wakeup measured the power-down current of VDDA alone.
     - minor
     - wakeup measures the current drawn from VDDA, VDDD, VREFP, VREFN and VCM in the last
       microsecond of power-down, prints each pin's share and their sum as pd_current_ua (a pin
       that returns current counts by its magnitude). The controller runs in Icarus there, so the
       leakage of its standard cells is taken from the flow's Liberty power report (leakage_uw).
     - wakeup in the CI run: 0.71 uA at ff_hot (VDDA 0.324, VDDD 0.386, the references and
       VCM under 0.001 uA), 0.19 to 0.23 uA at the other corners. The VDDD share is the kit
       buffers. The controller's cells leak 5.3 uW at the fast Liberty corner (100 C, 1.95 V),
       which no simulated row counts, since the specification counts analog blocks only.
   * - F7
     - The wake-up row had the thinnest margin, 1.776 us against 2 us (11%), because the hold-off
       waited 15 cycles for a bias that starts in under 0.05 us.
     - minor
     - Hold-off of 7 cycles, so comparison 1 fires at least 0.62 us after PD release. An own row
       (bias_startup_holdoff) holds bias start-up to 0.5 us at every corner, tighter than the
       locked 1 us, and an own row (wakeup_first_code) holds the first code after release within
       2 LSB of the settled code.
     - wakeup in the CI run: 1.401 us at every corner (30% margin), first code equal to the
       settled code. bias_startup 0.025 to 0.047 us. The logic bench checks that comparison 1 fires
       at least 0.62 us after release and that the first DONE rises 27.5 to 28.5 cycles after it,
       and a copy with a hold-off one cycle shorter fails it. Every row's margin at its worst
       corner is in the datasheet, and only reference_charge, a guard row set between the two
       decodes, sits at 20%.
   * - F8
     - The sampler put VDDA + 0.10 to 0.12 V across a device at the SAMPLE edges, and the nfets on
       BOOT saw VIN + VDDA from gate or drain to their bulk on VSS.
     - minor
     - Isolated p-well on CBOT for the four nfets on BOOT, slow-edge devices of 0.42 x 1 um on
       larger loads, a smaller xprotect, xtop and GATE pull-up, and a wider ground switch
       (cells/sampler.spice). sampler_track prints the largest voltage over every terminal pair of
       every sampler device.
     - sampler_track in the CI run: largest device voltage 1.690 V at ss_cold (1.62 V), 1.661 V
       at ss_hot and 2.022 V at ff_hot (1.98 V), that is VDDA + 0.04 to 0.07 V, against VDDA +
       0.10 to 0.12 V before. Up to 0.07 V is SAMPLE's own overshoot from its kit buffer. The rest
       stays open in signoff/pending, as the kit documents no rating that allows it.
   * - F9
     - On a fresh machine ``make test`` needed pytest and NumPy already installed, which only
       .ci/run provided.
     - minor
     - requirements.txt pins every Python package that the project imports, and ``make test``,
       ``make signoff``, ``make layout`` and ``make plots`` install them first. .ci/run calls
       ``make test`` and ``make signoff``.
     - The clean-clone CI run on ce48dd3 starts from an empty HOME and installs them this way.
   * - F10
     - Several sized devices had no reason beside them (the sampler's xinput and xprotect, the latch
       pairs, the bias mirror), the four whole-circuit decks repeated the same 30 lines of
       supplies, clock, PD, loads and saved vectors, some deck titles held a colon, and the README
       gave the conversion timing as prose.
     - minor
     - Reasons beside every sized device of the sampler, the latch and the bias. One fixture,
       benches/whole_circuit.inc, holds the supplies, references, clock, PD, the macro, its loads
       and the saved vectors, and each deck keeps only its title, input, supply return, analysis
       and measures (tavac/deck.py writes the fixture out in place for the agreement bench, as
       signoff does). Deck titles without colons. A cycle table in the datasheet.
     - The four decks run in the CI run on ce48dd3 with the fixture: convert_dc, supply_ripple and wakeup at four corners and agreement at tt, with the codes and figures of the datasheet.

Review of the drawn comparator and the repairs
----------------------------------------------

The netlists, layout script, benches, model and documents were read again once the comparator was
drawn, with operating-point and AC runs of the extracted preamp over 30 kit mismatch samples at
ss_cold and ss_hot. G1 and G2 are resolved by the drawn cdac, G3 by the resized preamp, and G4
and G5 in the documents and a make target.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - G1
     - The model referred the comparator offset to the input through the MIM count (attenuation
       0.992, where the circuit's differential one is about 0.80), and its 100 column offsets were
       one Gaussian draw whose sample sigma was 0.88 of the measured one, so the column offset read
       0.97 to 1.06 LSB.
     - major
     - The attenuation is the one that the simulated weights of both extracted cdac sides imply at
       the corner, with the preamp as their load (benches/cdac_weights.sp, row L1). The 100 column
       offsets are a standardised draw, whose mean and sigma equal the measured ones exactly.
     - tests/test_model.py: a known sigma and attenuation give the column sigma within 2%. The
       model in the CI run of d241f82: column offset sigma 1.44 to 1.52 LSB over 100 columns (the
       measured 2.55 to 2.81 mV through attenuations of 0.716 to 0.794), largest column offset 4.18
       to 4.47 LSB, against 0.97 to 1.06 and 3.07 to 3.33 LSB before.
   * - G2
     - The model's array left out the junctions on LSBTOP that the bridge was sized for, so it had
       a 0.15 LSB step at every 32-code boundary that the transistors did not have.
     - minor
     - The model's bit weights come from mirrored major-carry runs of both extracted cdac sides at
       the corner. Mismatch draws scale them by the ratio of the drawn to the nominal array.
     - tests/test_cdac_weights.py runs the deck on a linear test cdac with 5 fF more on LSBTOP, which
       moves bit 4's residue by the 0.217 LSB that the hand-solved network gives. The model's weights
       at tt (CI run of d241f82) are 256.02, 128.00, 63.95, 31.96, 15.99, 8.08, 4.01, 2.00 and
       1.00 LSB, so no 32-code step remains, and the model and the transistors give the same eight
       DC codes at tt.
   * - G3
     - The diode-load current was the difference between the pair current and a bleed of about 90%
       of it, so over 30 mismatch samples of the extracted preamp the bandwidth spanned 46 to
       77 MHz at ss_hot and 42 to 94 MHz at ss_cold, with 10 and 2 samples under the 60 MHz of the
       settling budget. No settling row failed.
     - minor
     - The bleed takes three quarters of a 33 uA tail (tail 15 x 1 um), and the bleed and its
       reference are 4 um long, so their current mismatch is about 1% (cells/preamp.spice, redrawn
       from its size table).
     - Own row preamp_bandwidth_mismatch on preamp_range, 30 fixed-seed samples at ss_cold and
       ss_hot, lowest bandwidth over the three top-plate common modes at least 60 MHz. In the CI run
       of b846ee4 the lowest sample gives 85.0 MHz at ss_cold and 92.5 MHz at ss_hot (before: 32
       and 42 MHz), with comparator_offset_extracted at 2.81 mV, the noise at ss_hot at 0.115 LSB
       and every settle row met.
   * - G4
     - Either pin 0.3 to 1.5 V, an input common mode of 0.75 to 1.05 V and 2.4 Vpp of full scale
       contradict each other: at 1.05 V the full scale needs 1.65 V on VINP.
     - minor
     - The datasheet gives the differential range at each input common mode with both pins
       inside 0.3 to 1.5 V, from 2.4 Vpp at 0.9 V down to 1.8 Vpp at 0.75 and 1.05 V.
     - Datasheet, Input range. The command of ``make input-range`` on the design of 2ccda71
       converted +/-383.5 LSB at VCM +/- 0.15 V at ss_cold and ff_hot, and all 16 conversions gave
       the ideal code, at most 0.058 LSB from the ideal mean code, with the pins between 0.3002
       and 1.4989 V at the sampling instants. ``make transitions`` at the same common modes gave
       the ideal code at all 14 levels in all 12 cases (design notes, Run history).
   * - G5
     - The power-down current was called the sum over every pin, but the controller runs in
       Icarus, so VDDD carries only the kit buffers. The controller's Liberty leakage at the fast
       corner is 2.7 uA from VDDD.
     - minor
     - The README and the datasheet say that the row counts the analog blocks and the kit
       buffers, as the specification counts power, and give the controller's leakage beside it.
     - README, Key figures, and datasheet, Power: 0.73 uA at ff_hot in the CI run of b846ee4,
       with 2.7 uA (5.3 uW) of controller leakage from the flow's Liberty power report beside it.

Review of the cdac layout plan
------------------------------

The plan's Layout, Model and Signoff sections for the drawn cdac were reviewed by reading, with short
calculations, before the array was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - L1
     - Weights from one-sided single-bit steps saturate the preamp pair (bit 8 alone lifts TOP by
       about 0.28 V), whose lost Miller charge reads as up to 20 LSB of weight, and the termination
       has no VREFP switch to step.
     - blocker
     - Mirrored major-carry runs: bit i to VREFP on the P side and VREFN on the N side, every lower
       bit to the opposite reference, so both top plates stay within a few LSB of VCM. The weights
       are built from those residues and the termination is taken as heavy as bit 0. The deck also
       samples a one-LSB differential step, which is printed as a check of the attenuation.
     - In the CI run of d241f82 the residues lie between 0.82 and 1.08 LSB and the drift over the
       measure window is under 0.001 LSB. The attenuation that the weights imply (0.716 to 0.794) is
       what the model converts with, because the tops are back near VCM at every decision. The deck's own
       one-LSB input step reads 0.2 to 2% lower (2% at ss_cold), which the transistors' end codes
       do not show, so it is only printed; the first model of that commit converted with it and
       differed from the transistors by 2 LSB at the end levels at tt. Its cause was not found.
   * - L2
     - A weight error "from its binary value" names no reference, and the planned fault (a bit-8
       route under LSBTOP) would add too little to be seen.
     - major
     - cdac_weight_error is the largest error of the mirrored major-carry residues against one LSB,
       in signoff/cdac.toml. The planted layout fault takes bit 4's bottom plate under the TOP
       trunk on a 2 um metal2 strap, and its figure was computed on an extraction of a copy
       before it was planted: 0.54 fF more from BP4 into TOP, about 0.42 LSB.
     - cdac_weight_error in the CI run of d241f82: 0.076 to 0.181 LSB at the four corners
       (largest at ff_hot, bit 5's carry 0.82 LSB). With the planted fault 0.40 to 0.68 LSB: bit
       4's carry reads 1.31 to 1.33 LSB and the carries above it about 0.5 LSB lower, so the fault
       fails the row at every corner.
   * - L3
     - The two circuit faults patched cells/cdac.spice only, which no bench simulates once the cdac
       has its layout key.
     - major
     - Each patches the layout script's size table and the schematic together, with
       build = "make layout", which also remakes the extracted netlist.
     - In the CI run of 019495a both are caught on the drawn cdac: with the one-unit VREFP switch
       the DAC time constant reads 2.5 to 5.1 ns against 1 ns, and with the one-unit bridge the
       model SNDR reads 55.8 to 56.5 dB against 58 dB and cdac_weight_error in signoff/cdac.toml
       0.80 to 0.86 LSB against 0.25 LSB.
   * - L4
     - Magic's sky130 tech file has no capacitance rule for capm, so capm-to-capm coupling between
       TOP and LSBTOP units is not extracted, and metal4 over capm reads as plate capacitance that
       silicon lacks.
     - moderate
     - Every MIM, bridge and termination included, has a metal4 strap over the same share (one sixth)
       of its capm, and a column of dummy units on VSS separates every TOP capm from every LSBTOP
       capm. The datasheet states the limitation.
     - In the extraction of the array drawn in columns of one bit, the coupling from each bottom
       plate into its top plate beside the MIMs is 0.67 to 0.73 fF a unit on bits 8 to 4 and 2 to
       0, 0.87 fF on bit 3 under the LSBTOP trunk, so the ratios hold within the weight error row.
       layout/cdac_array.py asserts the unit counts and the common centroid of bits 8 to 5.
   * - L5
     - Whole-circuit runs were near signoff's 30-minute limit for one run, and extraction adds
       nodes to every one of them.
     - moderate
     - minutes = 60 on the whole-circuit benches and agreement, and on cdac_charge. One extracted
       run of each was timed at ss_cold before the CI run. The cdac's netlist in the converter's
       benches merges parallel fingers and moves couplings between nets off the signal path to
       ground, and its fingers are up to 6 um wide. The whole-circuit decks and the benches that
       hold the extracted cdac factor with KLU, and the whole-circuit decks keep ngspice's default
       trtol of 7 (``set xtrtol=7``) in place of the 1 that it sets for any XSPICE device.
     - Timed at ss_cold on the first extracted cdac, with 2 um fingers and every coupling kept:
       convert_dc 2617 s of analysis, supply_ripple over 45 minutes, wakeup 1152 s (the CI run of
       ce48dd3 gave 1251, 1334 and 532 s). The CI run of d241f82, eight at a time on 8 cores beside
       the two smaller configurations, took 120 minutes, with convert_dc at 3107 to 3434 s. With
       KLU and xtrtol the CI run of 019495a took 56 minutes 42 seconds, with convert_dc at 1204 to 1253 s,
       supply_ripple at 951 to 1119 s, wakeup at 456 to 580 s and the agreement's convert_dc at
       1139 s (design notes, Run history).

Review of the drawn cdac
------------------------

The landed cdac (schematic, layout scripts, Magic's extraction, the decoupled netlist, the weight
bench, the model and the documents) was read as at a design review, with a linear charge model of
Magic's netlist at the kit's capacitance corners. No row failed, but the 60 dB stretch was missed
at ff_hot and tt because of the array's metal.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - The extracted coupling from each bottom plate into TOP was 0.678 to 0.727 fF a unit on
       bits 4 to 8, following the metal3 joins between plates of one bit, and bit 3 had 0.873 fF a
       unit under the LSBTOP trunk. The carries of bits 4 to 8 fanned out by 0.19 LSB at every
       corner, which no bridge size corrects.
     - major
     - No plates are joined on metal3. Each bit has one metal2 track in each of its columns, up
       to its highest plate there, with a via onto every plate it passes, so that no track runs
       under a plate above its own. Both trunks drop straight to their reset switches, and the
       LSBTOP trunk runs beside the separating dummies' capm. In Magic's extraction the couplings
       into TOP are now 0.675 to 0.682 fF a unit on bits 8 to 5 and 0.662 fF on bit 4's single unit,
       and those into LSBTOP 0.662 to 0.725 fF on bits 3 to 0 and the termination (design notes,
       Carries fanned out by the metal around the units, and Reference charge after the equal-metal
       redraw).
     - cdac_weights in the CI run of 24d5e3a: the carries' spread is 0.045 to 0.063 LSB at the four
       corners against the own row's 0.1 LSB, and cdac_weight_error 0.030 to 0.041 LSB (0.076 to
       0.181 LSB before). The model's SNDR in the same run is 60.03 dB at ff_hot and 60.25 dB at
       tt, so the 60 dB stretch is met at every corner (60.03 to 60.41 dB).
   * - C2
     - The bridge was trimmed at tt only, while the unit MIM moves from 16.6 to 23.5 fF over the
       kit's corners and Magic's couplings stay fixed, so bit 4's carry read 0.84 to 0.93 LSB, and
       the bridge's comment named a sizing that the drawn 21.1 fF did not have.
     - minor
     - The bridge is 3.145 x 3.14 um (half a grid step longer one way), trimmed with cdac_weights
       at the four corners. A 6 um LSBTOP finger under a TOP line adds about 0.7 fF of fixed
       coupling, which balances the fixed load of the LSB-segment node so that the mean carry holds
       over the corners. The comment gives the drawn size and the runs that trimmed it.
     - The mean carry of bits 4 to 8 reads 0.987 to 0.992 LSB at the four corners in the CI run of
       24d5e3a, against the own row's 0.95 to 1.05 LSB. The review's charge model had expected 0.94 to
       1.04 LSB.
   * - C3
     - layout/decouple.py wrote merged MIM units as m = N without mult, so the N units would share
       one mismatch draw, and the 21 fF from BOOT to VIN, bootstrapped in silicon, became a load on
       BOOT.
     - minor
     - mult = N is written beside m, and the coupling from BOOT to VIN is kept.
     - test_decouple asserts mult on every merged MIM and the kept BOOT to VIN coupling. The
       decoupled netlist holds 24.4 fF from BOOT to VIN. No SPICE bench runs the cdac with kit
       mismatch, so the 20-seed comparison of bit 8's sigma on both netlists was not run.
   * - C4
     - The datasheet said that the equal straps keep the error in every weight's ratio, the
       bridge fault's comment named 16-code boundaries, and the pending row of the missed stretch
       named no cause.
     - minor
     - The datasheet's Layout section now gives the couplings and what is left of them, the fault's
       comment says that the bridge moves the 32-code carries, and the stretch row left the
       pending list once met.
     - Reading of the three texts.

Review of the refinement-mode plan
----------------------------------

The Modes section, the controller and cdac changes and the model's claim were reviewed by reading
and by reruns of the model study before the mode was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The mode's 64.5 dB came from a nominal array. The drawn array's 0.18 LSB carry error would
       have left it at 61.4 dB, so a 63 dB row would have failed on that array.
     - blocker
     - The carries were repaired first (C1, C2), and the sndr_refine row was set only once the
       model printed the repaired array's figure at all four corners.
     - In the CI run of 24d5e3a the model gives 63.61, 64.06, 63.62 and 62.88 dB at tt, ss_cold,
       ss_hot and ff_hot. The row is missed at ff_hot by 0.12 dB and stands in signoff/pending with
       its figure. The array of 2cccaa1, whose reference charge missed its row, gave 63.09 dB there
       (model bench on b0b1df6). The model's test on a nominal array at 0.1 LSB of noise gives
       64.44 dB against 64.4 +/- 0.1 dB.
   * - R2
     - The plan's noise target of 0.15 to 0.25 LSB gives only 61.2 to 63.4 dB in the mode, and
       the mode's gain over a single decision, printed as averaging_gain_db, would have passed the
       averaging stretch with no averaging.
     - major
     - The comparator noise stays at 0.15 LSB or less. sndr_db and averaging_gain_db stay figures
       of the specification's mode, and the mode prints its own sndr_refine_db and
       refine_half_step_sndr_db.
     - The comparator noise reads 0.091 to 0.122 LSB in the same run. The model's sweep on a nominal
       array gives 63.42, 62.31 and 61.19 dB at 0.15, 0.2 and 0.25 LSB, 0.3 to 0.5 dB under the
       plan's 63.7, 62.7 and 61.7 dB, and that test stays in as an expected miss.
       averaging_gain_db reads 0.74 to 0.91 dB, and its stretch stays missed.
   * - R3
     - Nothing measured the termination's step. refine_dc reads right for any step from 0.25 to
       0.75 LSB, while a step 24% off costs 1 dB and an N-side termination on the swapped buses
       5.5 dB.
     - major
     - cdac_weights steps HIT, then LOT, on the P side and prints each step's ratio to bit 0's
       two-sided step and the move of TOPN. Own rows hold the ratios at 0.45 to 0.55 and TOPN under
       0.15 LSB, and the model takes the termination's weight from the two steps. The planted fault
       puts the termination's VREFP switch on VCM.
     - The ratios read 0.4993 to 0.4996 and TOPN moves by 0.037 to 0.052 LSB at the four corners in
       the CI run of 24d5e3a. With the planted fault the HIT ratio reads -0.0018 to 0.00002 and fails
       its row at every corner, as computed before it was planted (about 0).
   * - R4
     - reference_charge sat 11 fC under its 0.7 pC row, the moving termination draws about 11 fC
       more, and no bench drove the new decode.
     - minor
     - cdac_charge converts a third frame with HIT driven and prints vrefp_charge_refine_pc, held by
       its own row at 0.72 pC, and termination_charge_fc.
     - cdac_charge at tt in the same run: 0.681 pC in the specification's mode and 0.703 pC with HIT
       driven, 21.6 fC more. With its interlock removed the termination drew only 0.25 fC more on
       the schematic (design notes, A make-before-break termination draws almost nothing more), so
       the row holds the mode's whole charge.
   * - R5
     - refine_dc at eight levels and four corners would have added about 83 CPU minutes.
     - minor
     - Four levels, a quarter LSB either side of the centres of codes 506 and 517, at tt and
       ss_cold. Faults stay on block benches.
     - In the CI run of 24d5e3a refine_dc took 338 s of analysis at tt and 191 s at ss_cold. One
       extracted run at ss_cold, timed before that run beside three other benches, took 212 s. The
       whole CI run took 27 minutes 10 seconds on 8 cores.

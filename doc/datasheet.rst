TAVAC datasheet
===============

TAVAC is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 1.8 V devices for the column
readout of an X-ray flat-panel chip, with one converter for each photodiode column. The input is
sampled on the bottom plates of a split capacitor DAC through bootstrapped switches, and the
conversion uses VCM-based switching. After the ten bit decisions the comparator repeats its last
comparison four times, and the ones among the repeats are added to the code, so that the
comparator's noise is averaged instead of being paid for in comparator power. There is no trim, and
every figure below is untrimmed.

Block diagram
-------------

.. code-block:: text

               sampler P -- BOOTP --+
    VINP ------------------------> cdac P -- TOPP --+
                                                    +--> preamp --> latch -- COMP --> tavac_control --> DATA[11:0]
    VINN ------------------------> cdac N -- TOPN --+       ^          ^                               --> DONE
               sampler N -- BOOTN --+                     NBIAS    COMP_CLK   <-- CLK, PD, REFINE
    VREFP VREFN VCM --> both cdacs              bias <-- PD     SAMPLE, SAMPLE_TOP, HI[8:0], LO[8:0] <--+
                                                                HIT, LOT (cdac P only) <-----------------+

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Circuit
   * - sampler
     - Bootstrapped switch on each side. BOOT follows VIN + VDDA while SAMPLE is high and drives
       one NMOS input switch for each unit capacitor.
   * - cdac
     - Split array on cap_mim_m3_1 (unit 3 x 3 um): bits 8 to 4 of 16u to 1u on the top plate,
       bits 3 to 0 of 8u to 1u and a 1u termination behind a bridge of about 16u/15, 32u (0.64 pF)
       a side. Each bottom plate has an input switch and VREFP, VCM and VREFN switches, decoded
       locally from HI and LO so that a reference switch closes only after the VCM switch has
       opened, and the other way round. The termination has bit 0's switches, driven by HIT and
       LOT, which only the refinement mode raises.
   * - preamp
     - NMOS pair (nfet_01v8_lvt) with pfet_01v8_lvt diode loads and a long current bleed that
       carries three quarters of each side, 42.5 uA at tt (30.5 to 60.2 uA over the corners) from
       NBIAS. Gain 7.2 to 8.3.
   * - latch
     - StrongARM latch with output inverters and an SR latch that holds the decision while the
       latch resets.
   * - bias
     - Beta multiplier with a res_high_po resistor and a start-up branch. PD switches every gate
       off.
   * - tavac_control
     - Synthesisable SystemVerilog: cycle counter, successive approximation, repeat counter, mode
       register, termination outputs (HIT, LOT), output register and the power-down sequence.

The comparator (preamplifier and latch) and the cdac are drawn, and every simulated figure below
that involves them comes from their extracted netlists, with the sampler and the bias on their
schematics.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 26 46

   * - Pin
     - Direction
     - Level
     - Function
   * - VINP, VINN
     - in
     - 0.3 to 1.5 V
     - differential input, 2.4 Vpp full scale at 0.9 V common mode (see Input range)
   * - VREFP, VREFN, VCM
     - in
     - 1.5, 0.3 and 0.9 V
     - references and common mode
   * - CLK
     - in
     - VDDD levels, 20 MHz
     - conversion clock, 20 cycles a conversion
   * - PD
     - in
     - VDDD levels
     - high for power-down, which also resets the controller; must be high while the supplies ramp
   * - REFINE
     - in
     - VDDD levels
     - low for the specification's mode, high for the refinement mode (see Modes); read at the start
       of each conversion
   * - DATA[11:0]
     - out
     - VDDD levels
     - code in quarter LSB, offset binary
   * - DONE
     - out
     - VDDD levels
     - high for one cycle when DATA is new
   * - VDDA, VDDD, VSS
     - supply
     - 1.62 to 1.98 V
     - analog supply, logic supply and ground

One LSB is 2.34 mV (2.4 V over 1024 codes). With REFINE low, DATA = 4 x (code with bit 0 cleared)
+ S, where S (0 to 4) counts the ones among the four repeats of comparison 10. With a noiseless
comparator S is 0 or 4 and DATA is four times the 10-bit code. The refinement mode forms DATA
otherwise, on the same transfer line (see Modes).

The repeats refine only the transitions that comparison 10 decides, which are those between an even
code 2k and the odd code 2k + 1. Across such a transition DATA takes the values 8k to 8k + 4 as the
share of ones among the repeats grows. The even transitions are decided by comparisons 1 to 9, and
there DATA steps by a whole LSB, from 8k + 4 to 8k + 8.

Conversion timing
-----------------

A conversion takes 20 cycles of CLK, numbered from the rising edge that starts each. Comparisons
fire in the low half of a cycle, when COMP_CLK is high, and the DAC and the preamplifier settle in
the high half.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cycle
     - Action
   * - 0 to 2
     - SAMPLE and SAMPLE_TOP high: the top plates and the LSB-segment nodes sit at VCM, and the
       bottom plates track the input (150 ns)
   * - 3
     - SAMPLE_TOP falls at the rising edge, which is the sampling instant. SAMPLE falls at the
       falling edge, and every bottom plate goes to VCM.
   * - 4 to 13
     - comparisons 1 to 10, each registered at the next rising edge, which also moves the DAC
   * - 14 to 17
     - comparisons 11 to 14 repeat comparison 10 at the same DAC level, or in the refinement mode
       compare with the centre of the code, where the edge that registers comparison 10 has moved
       the termination
   * - 18
     - the last repeat is registered, and the bottom plates return to VCM
   * - 19
     - DATA is loaded at the rising edge, and DONE rises at the falling edge
   * - 0 (next)
     - DONE falls at the falling edge

Output capture
~~~~~~~~~~~~~~

DATA and DONE never change on the same edge. DATA changes only at the rising edge that starts
cycle 19, and DONE is a register clocked on the falling edge.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Cycles
     - At 20 MHz
   * - DATA stable before DONE rises
     - 0.5
     - 25 ns
   * - DONE high
     - 1
     - 50 ns
   * - DATA stable after DONE falls
     - 18.5
     - 925 ns

A receiver can therefore capture DATA on either edge of DONE, or on the rising edge of CLK at which
DONE is high (the edge that ends cycle 19). The logic bench checks the window on every conversion.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

While PD is high the controller is held in reset, SAMPLE, SAMPLE_TOP, COMP_CLK, HI, LO, DATA and
DONE are low, every bottom plate sits at VCM, and the bias and preamplifier draw no current. PD is
the only reset of the macro, so it also clears DATA: codes must be read out before PD is asserted.
A PD edge while DONE is high cuts DONE short.

PD is released to the controller through two flip-flops. A wake counter then holds sampling off
for 7 cycles, so comparison 1 fires at least 0.62 us after PD release, after the bias has started
(bias start-up is held to 0.5 us by its own row). The first DONE rises 27.5 to 28.5 cycles
(1.38 to 1.43 us) after PD release, depending on where the release falls in the clock cycle.

Modes
-----

REFINE selects what the four repeats do. The controller registers it at the rising edge that starts
a conversion (cycle 0), so a change during a conversion takes effect at the next one, and PD resets
it low. Both modes share the transfer line DATA = 4 x (input in LSB from the bottom of the range) - 2,
so switching modes moves no code's centre.

.. list-table::
   :header-rows: 1
   :widths: 16 10 30 22 22

   * - Mode
     - REFINE
     - Comparison 10
     - Comparisons 11 to 14
     - DATA
   * - specification
     - low
     - sets the level that the repeats compare with, and is not counted
     - S counts their ones
     - 4 x (C10 with bit 0 cleared) + S
   * - refinement
     - high
     - decides bit 0, and the edge that registers it moves the P side's termination half an LSB
       towards the centre of the decided code (HIT on a one, LOT on a zero)
     - compare with that centre, n counts their ones
     - 4 x C10 - 1 + r, with r = 0 for n = 0, 1 for n = 1 to 3 and 2 for n = 4, and 0 where that
       would be -1

In the specification's mode the repeats refine only the odd transitions. In the refinement mode every
code is split at its centre. An input in the lower half of code c gives 4c - 1 and one in the upper
half 4c + 1, and repeats that disagree, which happens only within about the comparator's noise of
the centre, give 4c. The termination moves one side's top plate by half of bit 0's step on both
sides together, which is half an LSB differentially. The N side's termination stays at VCM, because
on the N side's swapped buses it would step against the P side's and make the step a whole LSB.
HIT and LOT fall with HI and LO at the edge that registers the last repeat. The timing of the
conversion, of DATA and of DONE is that of the specification's mode.

The two modes at each corner, from the model bench in the clean-clone CI run of 24d5e3a (lowest of
20 capacitor draws, -1 dBFS, with the comparator noise and offset that the same run measures):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - SNDR (dB)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - specification's mode, four repeats
     - 60.25
     - 60.41
     - 60.32
     - 60.03
   * - specification's mode, single decision
     - 59.46
     - 59.67
     - 59.40
     - 59.12
   * - refinement mode, comparison 11 alone
     - 62.78
     - 63.21
     - 62.76
     - 62.07
   * - refinement mode, four repeats
     - 63.61
     - 64.06
     - 63.62
     - 62.88
   * - comparator noise (LSB rms, estimate from .noise)
     - 0.102
     - 0.091
     - 0.114
     - 0.122

The extra half-LSB decision gives most of the mode's gain: 2.9 to 3.5 dB over a single decision of
the specification's mode. The repeats then add 0.8 to 0.9 dB, about what they add in the
specification's mode, because the comparator noise is low. The mode misses its own 63 dB row at
ff_hot by 0.12 dB, where the noise is highest and the carries' spread is largest (0.063 LSB). A
termination of the wrong weight costs the mode more than a carry error does. With no noise or
mismatch the model loses about 8.5 dB with a termination of twice its weight, so rows of
signoff/cdac.toml hold the step at 0.45 to 0.55 of bit 0's two-sided step, and the model takes the
termination's weight from that measured step (0.4993 to 0.4996).

refine_dc converts four levels a quarter LSB either side of the centres of codes 506 and 517 on the
whole circuit at tt and ss_cold (extracted comparator and cdac, same run). Every level gave 4c - 1 below the centre and 4c + 1 above it, at
most 0.0009 LSB from the transfer line. In cdac_charge the moving termination draws 21.6 fC more
from VREFP in one conversion (0.703 pC against 0.681 pC), within its own 0.72 pC row.

Operating conditions
--------------------

The characteristics below hold over these conditions, which are the ones tested. The references
and VCM are the testbench's ideal sources behind 10 ohm, and they do not move with the corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDDA, VDDD (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - VREFP, VREFN, VCM (V), through 10 ohm
     -
     - 1.5, 0.3, 0.9
     -
   * - Input common mode (V)
     - 0.75
     - 0.9
     - 1.05
   * - Input on either pin (V)
     - 0.3
     -
     - 1.5
   * - Input source resistance (ohm)
     -
     - 100
     -
   * - CLK (MHz), 50% duty, 0.5 ns edges
     -
     - 20
     -

The corners are tt (typical, 27 C, 1.8 V), ss_cold (slow, -20 C, 1.62 V, high R and C), ss_hot
(slow, 85 C, 1.62 V, high R and C) and ff_hot (fast, 85 C, 1.98 V, low R and C).

Input range
~~~~~~~~~~~

Both pins must stay within 0.3 to 1.5 V, so the full scale of 2.4 Vpp is reached only at an input
common mode of 0.9 V. Away from it the differential range shrinks by twice the shift of the common
mode:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Input common mode (V)
     - Differential range (V)
     - Share of full scale
     - Either side of mid-scale (LSB)
   * - 0.75
     - -0.9 to +0.9
     - 75%
     - 384
   * - 0.8
     - -1.0 to +1.0
     - 83%
     - 427
   * - 0.9
     - -1.2 to +1.2
     - 100%
     - 512
   * - 1.0
     - -1.0 to +1.0
     - 83%
     - 427
   * - 1.05
     - -0.9 to +0.9
     - 75%
     - 384

The bottom plates sample the input and then move to VCM, so the sampled top plates sit near
VCM - 0.93 x (input common mode - VCM), from 1.04 V at 0.75 V down to 0.76 V at 1.05 V. Over that
span the preamplifier's gain and bandwidth rows and the settling rows of comparator_settle are met.

``make input-range`` converts the largest levels of this table at 0.75 and 1.05 V (VCM -/+ 0.15 V),
half an LSB inside the range (+/-383.5 LSB), at ss_cold and ff_hot. The levels alternate in sign,
so every sample follows a step of the whole range. On the design of commit 2ccda71 (extracted
comparator and cdac) all 16 conversions gave their ideal code, at most 0.058 LSB from the ideal
mean code, and the pins lay between 0.3002 and 1.4989 V at the sampling instants. ``make
transitions`` converts half an LSB either side of the major transitions at the three common modes
of the preamplifier rows, and on the same design it gave the ideal code at all 14 levels in all 12
cases.

Electrical characteristics
--------------------------

Figures are from the clean-clone run of .ci/run on commit 24d5e3a (signoff 1.6c, SIGNOFF PASS on
the comparator and the cdac, and SIGNOFF FAIL on the converter's one row that signoff/pending now
lists), except where a row names a make target. "Extracted" means the extracted
comparator and cdac with the sampler and the bias on their schematics, and "model" the behavioural
model, whose parameters come from block simulations that the same run makes at the same corner. Min
and max are over the four corners, and typ is tt. Margin is that of the worst corner, and "own"
marks a row of signoff/tavac.toml that the specification does not hold. Comparator noise is an
estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in
transient.

.. list-table::
   :header-rows: 1
   :widths: 28 7 8 7 10 10 6 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Margin
     - Unit
     - Source
   * - Resolution
     -
     - 10
     -
     -
     -
     - bits
     - DATA in quarter LSB
   * - DC line error, eight levels over 90% of full scale
     - 0.570
     - 0.570
     - 0.577
     - 2
     - 71%
     - LSB
     - convert_dc, extracted
   * - End codes against ideal
     - 0.249
     - 0.249
     - 0.325
     - 4 (own)
     - 92%
     - LSB
     - convert_dc, extracted
   * - SNDR, -1 dBFS, lowest of 20 capacitor draws, four repeats
     - 60.03
     - 60.25
     - 60.41
     - 58 (60 stretch)
     - 2.03 dB (0.03 dB on the stretch)
     - dB
     - model
   * - SNDR with a single LSB decision
     - 59.12
     - 59.46
     - 59.67
     -
     -
     - dB
     - model
   * - Averaging gain of the four repeats
     - 0.74
     - 0.79
     - 0.91
     - 1.5 (stretch)
     - missed
     - dB
     - model
   * - SNDR in the refinement mode, same conditions
     - 62.88
     - 63.61
     - 64.06
     - 63 (own)
     - missed at ff_hot by 0.12 dB
     - dB
     - model, REFINE high
   * - SNDR in the refinement mode with comparison 11 alone
     - 62.07
     - 62.78
     - 63.21
     -
     -
     - dB
     - model, REFINE high, no repeats
   * - Refinement mode on transistors, largest distance of DATA from the transfer line, four levels
     - 0.0002
     - 0.0009
     - 0.0009
     - 0.25 (own)
     - 100%
     - LSB
     - refine_dc, extracted, tt and ss_cold
   * - DNL, INL of the worst capacitor draw
     -
     -
     - 0.23, 0.33
     -
     -
     - LSB
     - model at ff_hot, ``make plots``
   * - Largest major-carry error of the drawn array alone
     - 0.030
     - 0.039
     - 0.041
     - 0.25
     - 84%
     - LSB
     - cdac_weights on Magic's netlist of the array (signoff/cdac.toml)
   * - Spread of the mirrored major carries of bits 4 to 8
     - 0.045
     - 0.053
     - 0.063
     - 0.1 (own)
     - 37%
     - LSB
     - cdac_weights on Magic's netlist of the array (signoff/cdac.toml)
   * - Mean of the mirrored major carries of bits 4 to 8
     - 0.987
     - 0.987
     - 0.992
     - 0.95 to 1.05 (own)
     - 0.037 LSB
     - LSB
     - cdac_weights on Magic's netlist of the array (signoff/cdac.toml)
   * - Termination step on HIT and on LOT over bit 0's two-sided step
     - 0.4993
     - 0.4995
     - 0.4996
     - 0.45 to 0.55 (own)
     - 0.049
     -
     - cdac_weights on Magic's netlist of the array (signoff/cdac.toml)
   * - TOPN move while the P side's termination steps
     - 0.037
     - 0.046
     - 0.052
     - 0.15 (own)
     - 66%
     - LSB
     - cdac_weights on Magic's netlist of the array (signoff/cdac.toml)
   * - Comparator offset sigma, 30 mismatch samples at ss_cold
     -
     -
     - 2.81
     - 4
     - 30%
     - mV
     - comparator_offset, extracted
   * - Comparator offset sigma, 20 mismatch runs at each corner
     - 2.26
     - 2.26
     - 2.34
     -
     -
     - mV
     - model's own runs, extracted
   * - Comparator noise, input-referred
     - 0.091
     - 0.102
     - 0.122
     - 0.35 (ss_hot, 0.114)
     - 67%
     - LSB rms
     - comparator_noise deck, extracted, estimate from .noise (the row at ss_hot, the other corners through the model bench)
   * - Wrong decisions half an LSB from the 256 and 128 LSB steps, input CM 0.75, 0.9 and 1.05 V
     - 0
     -
     - 0
     - 0 (own)
     -
     -
     - comparator_settle, extracted, three corners
   * - Residue error 25 ns after the 256 and 128 LSB steps, input CM 0.75, 0.9 and 1.05 V
     - 0.006
     -
     - 0.098
     - 0.25 (own)
     - 61%
     - LSB
     - comparator_settle, extracted, three corners
   * - DAC time constant after the 256 LSB step
     - 0.52
     -
     - 0.87
     - 1 (own)
     - 13%
     - ns
     - cdac_settle, extracted, three corners
   * - Tracking time constant after a full-scale input step
     - 0.66
     -
     - 1.68
     - 10 (own)
     - 83%
     - ns
     - sampler_track, extracted cdac, three corners
   * - Supply ripple, 50 mVpp square at 4.1 MHz, mid-scale code movement over eight conversions
     - 0
     - 0
     - 0
     - 2
     - 100%
     - LSB
     - supply_ripple, extracted
   * - Mid-scale code against ideal, quiet ripple conversion and settled wake-up conversion
     -
     - 0.001
     - 0.001
     - 4 (own)
     - 100%
     - LSB
     - supply_ripple and wakeup, extracted
   * - PD release to the first conversion within 2 LSB
     - 1.401
     - 1.401
     - 1.401
     - 2
     - 30%
     - us
     - wakeup, extracted
   * - First code after PD release against the settled code
     - 0
     - 0
     - 0
     - 2 (own)
     - 100%
     - LSB
     - wakeup, extracted
   * - Bias start-up, PD release or a 10 us supply ramp, to 5%
     - 0.024
     - 0.033
     - 0.048
     - 1 (0.5 own)
     - 95% (90%)
     - us
     - bias_startup, schematic
   * - Power, VDDA and the references, 1 MS/s
     - 0.092
     - 0.138
     - 0.217
     - 0.5 (tt)
     - 72%
     - mW
     - convert_dc, extracted
   * - Power-down current of the analog blocks and the kit buffers, sum over VDDA, VDDD, VREFP, VREFN and VCM
     - 0.19
     - 0.23
     - 0.73
     - 2 (ff_hot)
     - 64%
     - uA
     - wakeup, extracted, controller leakage not included (see Power)
   * - Model against transistors, eight DC codes
     -
     - 0
     -
     - 1
     - 100%
     - LSB
     - agreement, model and extracted
   * - Preamplifier gain at top-plate CM 0.9 V
     - 7.20
     - 8.26
     - 8.26
     -
     -
     -
     - preamp_range, extracted
   * - Preamplifier gain change at top-plate CM 0.76 and 1.04 V
     - 0.06
     -
     - 3.5
     - 20 (own)
     - 82%
     - %
     - preamp_range, extracted
   * - Preamplifier 3 dB bandwidth, lowest over top-plate CM 0.76 to 1.04 V
     - 110
     - 124
     - 153
     -
     -
     - MHz
     - preamp_range, extracted
   * - Preamplifier 3 dB bandwidth, lowest of 30 mismatch samples over top-plate CM 0.76 to 1.04 V, at ss_cold (ss_hot)
     - 85.0 (92.5)
     -
     -
     - 60 (own)
     - 42%
     - MHz
     - preamp_range, extracted
   * - Preamplifier bandwidth change at top-plate CM 0.76 and 1.04 V
     - 3.1
     -
     - 6.6
     - 20 (own)
     - 67%
     - %
     - preamp_range, extracted
   * - Largest voltage across a sampler device
     - 1.66
     -
     - 2.02
     - VDDA
     - exceeded by 0.04 to 0.05 V
     - V
     - sampler_track, schematic, three corners
   * - Charge per conversion from VREFP, and returned to VREFN
     -
     - 0.681, 0.655
     -
     - 0.7 (own, VREFP)
     - 2.7%
     - pC
     - cdac_charge, extracted, tt
   * - Charge per conversion from VREFP in the refinement mode
     -
     - 0.703
     -
     - 0.72 (own)
     - 2.4%
     - pC
     - cdac_charge, extracted, tt
   * - Controller setup and hold slack, 5% derate
     - 12.121, 0.083
     -
     -
     - 0
     -
     - ns
     - routed layout, slow and fast Liberty corners
   * - Logic bench failures, unknown outputs after reset, routing violations
     -
     -
     - 0, 0, 0
     - 0
     -
     -
     - RTL in Icarus, routed layout


The 0.57 LSB line error is the ideal quantisation of a noiseless conversion: the eight DC levels
sit at fractions of an LSB, and with silent devices the four repeats always agree. The residue
figures add each pair of inputs half an LSB either side of a step, so they also carry the
comparator's own mismatch-free offset. cdac_settle, sampler_track and comparator_settle run at
ss_cold, ss_hot and ff_hot only, where settling is slowest or fastest.

The reference charge row guards the break-before-make decode. Its bound lies between the interlocked
decode (0.560 pC on the schematic) and the decode that made before it broke (0.811 pC), and the
bottom-plate parasitics of the drawn array take up most of the difference (Design notes, Reference
charge with the drawn bottom plates).

Column spread
-------------

Each converter of a panel draws its own capacitors and its own comparator offset, and the
difference between columns shows in the image as fixed-pattern stripes. The model treats each of
100 fixed-seed capacitor draws as one column and gives it a comparator offset from a fixed-seed
Gaussian draw, standardised so that the 100 offsets have exactly the mean and sigma that the model's
own mismatch runs measure at the corner (20 fixed seeds, extracted comparator). Offsets are referred
to the input through the attenuation that the simulated weights of the extracted cdac imply
(0.734 to 0.804). For each column a least-squares line is fitted to the noiseless transfer from -460 to
+460 LSB. The offset is the line's input offset in LSB at the converter input, and the gain error
is its slope less one, in percent of full scale.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Over 100 columns (model)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Offset sigma (LSB)
     - 1.26
     - 1.25
     - 1.22
     - 1.34
   * - Largest offset (LSB)
     - 3.76
     - 3.72
     - 3.66
     - 3.96
   * - Gain error sigma (% of full scale)
     - 0.013
     - 0.012
     - 0.012
     - 0.013
   * - Largest gain error (% of full scale)
     - 0.035
     - 0.035
     - 0.034
     - 0.036
   * - Comparator offset mean, sigma (mV), 20 runs
     - -0.73, 2.26
     - -0.75, 2.34
     - -0.77, 2.30
     - -0.68, 2.30

The offset's effect on SNDR is small: the lowest SNDR of the 20 draws moves by at most 0.01 dB
without it.

Column offset is almost all comparator offset, about 1.3 LSB rms, and is left for the panel's dark-frame
correction, since TAVAC has no trim. The gain spread from the capacitors is two orders of magnitude
below one LSB at full scale.

Power
-----

Power at tt, 27 C, 1.8 V and 1 MS/s, averaged over seven conversions of convert_dc (extracted):

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Supply
     - uW
   * - VDDA: preamplifier (42.5 uA, from bias_startup at tt)
     - 76.5
   * - VDDA: bias, latch, samplers, DAC decode and their switching
     - 60.4
   * - VREFP and VREFN
     - 0.75
   * - VCM
     - 0.004
   * - Total, as the power row counts it
     - 137.6
   * - VDDD: the kit buffers between the controller and the analog blocks
     - 5.6

The specification counts analog blocks only. The controller runs in Icarus in every whole-circuit
bench, so its own power is not simulated, and VDDD carries only the kit buffers there.

The power-down current row counts the analog blocks and the kit buffers between the controller and
the circuit, as the specification counts power. It is the sum over the pins below, taken over the
last microsecond of power-down in wakeup (extracted). The controller's own leakage is not in it.
The flow's Liberty power report gives the leakage of the controller's cells at the fast Liberty
corner (ff, 100 C, 1.95 V) as 5.2 uW, which is 2.7 uA from VDDD beside the 0.73 uA of the row at
ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Pin
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - VDDA
     - 0.003
     - 0.0005
     - 0.006
     - 0.324
   * - VDDD (kit buffers)
     - 0.229
     - 0.193
     - 0.191
     - 0.401
   * - VREFP, VREFN, VCM
     - under 0.0001
     - under 0.0001
     - 0.0002
     - 0.0001
   * - Sum, as the row counts it (pd_current_ua)
     - 0.232
     - 0.194
     - 0.198
     - 0.725
   * - VDDD: controller cells, Liberty leakage at ff, 100 C, 1.95 V (not counted)
     -
     -
     -
     - 2.7

Crossed corners
---------------

``make crossed`` runs the block benches (bias_startup, sampler_track, cdac_settle, comparator_noise
and comparator_settle at VCM) at seven corners that the locked ones leave out. The figures below are
from its last run, with the extracted comparator, the schematic cdac, the break-before-make decode
and the resized sampler of ce48dd3. It has not been run on the drawn cdac or on the preamplifier
with the long bleed. Every figure that a row
holds at the locked corners met that row's limit there too.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 9 9 9 9 8 8

   * - Figure
     - Row limit
     - ff_cold
     - ff_hot, 1.62 V
     - ss_cold, 1.98 V
     - ss_cold, low R and C
     - ff_hot, high R and C
     - sf_cold
     - fs_cold
   * - bias_startup settle_us
     - 1 us
     - 0.024
     - 0.031
     - 0.029
     - 0.042
     - 0.029
     - 0.042
     - 0.042
   * - sampler_track track_tau_ns
     - 10 ns
     - 0.54
     - 0.85
     - 0.80
     - 1.09
     - 0.75
     - 1.33
     - 1.08
   * - sampler_track sampler_excess_v
     -
     - 0.048
     - 0.038
     - 0.052
     - 0.070
     - 0.043
     - 0.053
     - 0.050
   * - cdac_settle dac_tau_ns
     - 1 ns
     - 0.38
     - 0.45
     - 0.59
     - 0.62
     - 0.40
     - 0.53
     - 0.53
   * - comparator_noise noise_lsb (estimate from .noise)
     - 0.35 LSB
     - 0.082
     - 0.109
     - 0.082
     - 0.088
     - 0.102
     - 0.083
     - 0.082
   * - comparator_settle residue_256_lsb
     - 0.25 LSB
     - 0.028
     - 0.033
     - 0.010
     - 0.050
     - 0.020
     - 0.060
     - 0.027
   * - comparator_settle residue_128_lsb
     - 0.25 LSB
     - 0.043
     - 0.054
     - 0.029
     - 0.075
     - 0.029
     - 0.038
     - 0.044
   * - comparator_settle decisions_wrong
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The corners are fast at -20 C, fast at 85 C and 1.62 V, slow at -20 C and 1.98 V, slow with low R
and C, fast with high R and C, and the two skewed processes at -20 C and 1.62 V
(benches/crossed/corners.toml). cdac_settle's drift 20 ns after a one-sided 256 LSB step
(settle_msb_lsb, no row) reaches 0.63 LSB at ss_cold with low R and C and 0.60 LSB at sf_cold. It
comes from the saturated preamplifier's gate charge and does not reach the decisions (Design notes,
Slow tail at the top plate after a one-sided DAC step). The latch's decision time in
comparator_settle is longest at ss_cold with low R and C, 3.8 ns of the 25 ns half cycle.

Layout
------

layout/comparator.py draws the preamplifier and the latch with gdstk from one table of device sizes
and one short floorplan per cell. The preamplifier's input pair is four 8 um fingers a side in an
AABBBBAA row with dummies at both ends, its diode loads and bleeds are mirrored beside it, and its
tail is three 5 um fingers, the width of the bias diode that it copies. The latch's input pair and
both cross-coupled pairs are interdigitated. Every latch row that holds both halves is
point-symmetric (rotated by 180 degrees with P and N exchanged it maps onto itself), its met2 tracks
are centred on the row, and rail strips on poly, li1 and met2 shield one row from the next, so that
every coupling into DP/DN, SP/SN, IP/IN and OUTP/OUTN is matched by its mirror within 10% or
0.02 fF. Substrate and n-well tap rings surround each cell. The mismatch-free offset of the
extracted comparator is -0.06 to -0.08 mV over the four corners (schematic -0.08 to -0.09 mV).

.. list-table::
   :header-rows: 1
   :widths: 20 16 22 20 22

   * - Cell
     - Area
     - Wiring capacitance (Magic)
     - DRC (KLayout and Magic)
     - LVS (netgen)
   * - preamp
     - 858.7 um2
     - 108.6 fF
     - no violation
     - 9 devices and 7 ports match
   * - latch
     - 567.5 um2
     - 126.5 fF
     - no violation
     - 23 devices and 7 ports match
   * - cdac (one side)
     - 14350 um2
     - 1444 fF
     - no violation
     - 313 devices and 30 ports match

The cdac is drawn by layout/cdac.py (gdstk) as one side, which the top level instances twice. Its
47 units and the bridge sit in one array of 3 x 3 um MIMs at a pitch of 5.5 x 4.9 um with a ring of
dummy units on VSS. The top segment (bits 8 to 4 and the bridge) fills a block of 4 x 8 sites.
Bits 8 and 7 fill whole columns about its centre, bits 6 and 5 share the two middle columns with
two units of bit 8, and bit 4 and the bridge take opposite corners, so that each of bits 8 to 5
lies about the block's centre in both directions. The LSB segment fills a block of 4 x 4 sites of
its own, with bits 3 and 2 in whole columns and bits 1 and 0 and the termination in the column
next to their switches. It has no common centroid, because its errors reach TOP through the bridge
about 16 times smaller. A column of dummies separates every TOP capm from every LSBTOP capm.

No plates are joined on metal3. Each bit has one metal2 track in each of its columns, up to its
highest plate there and down to its bus under the bottom dummy row, with a via onto every plate
that it passes, so that no track runs under a plate above its own. Every MIM, the bridge and the
termination included, has a metal4 strap over the same share of its capm, and each row strap ends
in a stub at the capm of the dummy beyond its last unit. Both trunks drop straight to their reset
switches, the TOP reset switch standing in its own block at the left end of the switch row, so that
no top plate runs beside a bottom-plate track. The LSBTOP trunk runs beside the separating dummies'
capm rather than over it, and a 6 um LSBTOP finger under a TOP line along the top edge adds about
0.7 fF to the fixed coupling between them (1.5 fF in all). That coupling balances the fixed load on
the LSB-segment node, so that the LSB segment keeps its weight over the MIM corners, and the bridge
(3.145 x 3.14 um, 21.8 fF at tt) was trimmed with cdac_weights at the four corners.

The ten switch cells, the termination's included, are drawn by one function from a width table in
a row below the array, with the sample complements, the late-sample delay and the LSBTOP reset
switch in a cell of their own between bits 4 and 3. A channel of metal3 tracks joins each bottom
plate to its switch cell.

Magic's sky130 tech file has no capacitance rule for capm, so the coupling between the top plates
of neighbouring MIMs is not extracted and metal4 drawn over capm reads as plate capacitance that
silicon lacks. Beside the MIMs themselves, the extraction puts 0.675 to 0.682 fF a unit between
the bottom plates of bits 8 to 5 and TOP, 0.662 fF on bit 4, and 0.662 to 0.725 fF a unit between
those of the LSB segment and LSBTOP, about 3.4% of a unit and part of it that reading. The carries
rows hold what differs between the bits, and the dummy column keeps TOP and LSBTOP units from
facing each other, but the absolute weights of the extracted array are up to about 3.5% higher than
silicon's, and the finger's coupling is only as exact as Magic's fringe rules.

The converter's benches simulate the cdac's extraction with its parallel fingers and the MIM units
of each bit merged, and with the couplings between two nets off the signal path moved to ground
(layout/decouple.py), which takes about a fifth off every whole-circuit run. Every coupling into
TOP, LSBTOP and the bottom plates is kept, and signoff/cdac.toml judges the array alone on Magic's
own netlist.

Curves
------

.. figure:: plots/spectrum.png

   Output spectrum of the model at its worst corner, lowest of the 20 capacitor draws.

.. figure:: plots/inl_dnl.png

   DNL and INL of the model's capacitor draw with the largest INL at the same corner, from the
   transition levels of a noiseless ramp of 64 points per LSB.

.. figure:: plots/sndr_noise.png

   Model SNDR against comparator noise in the specification's mode with and without the four
   repeats, and in the refinement mode, lowest of five capacitor draws. The vertical line is the
   design's noise at its noisiest corner.

.. figure:: plots/offset_histogram.png

   Offsets of the extracted comparator in signoff's 30 fixed-seed mismatch samples at ss_cold.

.. figure:: plots/wakeup.png

   Wake-up of the whole circuit on transistors at tt: PD release at 1.2 us, the bias node, the
   sampling phases and DONE, with the code of each conversion in LSB.

.. figure:: plots/preamp_layout.png

   Preamplifier layout.

.. figure:: plots/latch_layout.png

   Latch layout.

.. figure:: plots/cdac_layout.png

   Layout of one cdac side: the MIM array above, the channel and the switch row below.

The plots are drawn by ``make plots`` (tavac/plots.py) from the signoff run named above, and the
layout pictures by ``make layout-plots``.

Limits and open points
----------------------

- The averaging-gain stretch row is missed (0.74 to 0.91 dB against 1.5 dB). The comparator noise,
  0.091 to 0.122 LSB rms, lies below the noise at which four repeats pay off. In the sweep of
  ``make plots`` at ff_hot the repeats gain 1.53 dB at 0.25 LSB and 1.61 dB at 0.30 LSB, where the
  SNDR with the repeats is 59.32 and 58.85 dB, below the 60 dB stretch row. With this array the two
  stretch rows cannot both be met. No resizing of the comparator for it has been tried.
- The refinement mode's own SNDR row (63 dB) is missed at ff_hot, 62.88 dB, and met at the other
  three corners (63.61 to 64.06 dB). The array drawn before the reference charge was brought back
  under its row gave 63.09 dB there (model bench on b0b1df6). The row stays in signoff/pending.
- The largest voltage across a sampler device is VDDA + 0.04 to 0.07 V for under a nanosecond at
  the SAMPLE edges, and up to 0.07 V of it is the overshoot of SAMPLE itself from its kit buffer.
  The kit documents no rating of its 1.8 V devices under $PDK_ROOT that allows it.
- reference_charge is met with 2.7% to spare (0.681 pC). Each side's bottom plates still carry
  about 19.5 fF between each other and 161 fF to quiet nets in the extraction, which the
  references charge at every move.
- The sampler and the bias are not drawn. They are schematics with junction areas and estimated
  wire loads, and the sampler's four nfets on BOOT need an isolated p-well on CBOT inside a deep
  n-well on CTOP, which its schematic assumes.
- Magic extracts no capacitance between the capm plates of neighbouring MIMs and reads metal4 over
  capm as plate capacitance (see Layout).
- ``make transitions`` and ``make input-range`` were last run on the array before its carries were
  centred (commit 2ccda71), and ``make crossed`` has not been run on the drawn cdac.
- The refinement mode is converted on transistors at tt and ss_cold only (refine_dc). Its SNDR is a
  model figure, and with silent devices the transistors never show the centre code 4c that
  disagreeing repeats give.
- The references and VCM are ideal sources behind 10 ohm in every bench. The charge that the
  arrays draw is given above for the reference buffers that the panel must provide.
- The column offset of about 1.3 LSB rms is left to the panel's offset correction, since there is
  no trim.
- PD clears DATA, so codes must be read before PD is asserted.
- The controller's power and leakage are not simulated on transistors. Its Liberty leakage at the
  fast corner is given under Power.
- A separate operating-point check of the whole macro (cells/tavac.spice) was not run.

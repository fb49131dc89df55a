Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that went in.

Whole-circuit decks
-------------------

Second analysis in batch mode
   The first convert_dc run finished its transient and then failed with "This VVP simulation has already
   run and can not be reused". In batch mode ngspice runs the analysis again after the control section,
   and the Icarus image inside d_cosim cannot be started twice. Every deck that runs from a control
   section now ends it with ``rusage time`` and ``quit``, so each analysis runs once and the log
   gives its CPU time.

Power measure on an unsaved vector
   ``.meas ... avg par('...')`` builds a hidden source whose vector is not written once ``.save`` lists
   the nodes, so power_mw failed. The deck now averages each supply and reference current on its own
   and combines them in a ``param`` measure.

Data outputs through kit buffers
   Thirteen sky130_fd_sc_hd buffers on DATA and DONE added about 80 transistors that only drive the
   10 fF pin loads. They were removed. The dac_bridge of each output models the controller's own
   driver, and the kit buffers stay on every line that reaches an analog block.

Power-down leakage of the cdac
   wakeup at ff_hot gave 2.12 uA of VDDA current in power-down, against the 2 uA limit. A
   block-by-block run found 0.93 uA in each cdac, 0.10 uA in each sampler and 0.11 uA in the
   comparator and bias. In power-down HI, LO and SAMPLE are low, so the CMONB inverter of every bit
   holds its output low and its plain pfet_01v8 pull-up (2 um, l = 0.15) is the one decode device that
   is off, at about 43 nA/um. Those pull-ups are now pfet_01v8_hvt. The same block run gives 0.06 uA
   a side, and cdac_settle at ss_cold is unchanged (0.45 ns).

Sampler and cdac
----------------

Protection device of the bootstrap
   With its gate at VDDA, as in the usual bootstrap, the protection device saw VIN + Vth (about
   2.1 V) from drain to source while tracking at VIN = 1.5 V. Its gate now comes from the boost pfet's
   gate node, which sits at VIN while tracking, and a clamp holds its source at VIN, so it sees
   VDDA.

Bootstrap edges
   With one SAMPLE inverter, xprotect saw 2.54 V at tt. At the hold edge its source was grounded
   while BOOT was still at VIN + VDDA, and at the track edge the capacitor's bottom plate undershot
   to -0.3 V. Two skewed inverters now order the edges (ground switch on fast and off slowly, the
   discharge the other way round), xprotect is 3 um wide, and its gate hold is weaker. Their
   weakly driven outputs then kicked 0.15 to 0.4 V past the rails on the SAMPLE edge, which 4 x 4 um
   MIM loads reduce. In sampler_track the largest voltage across a sampler device was then still
   VDDA + 0.10 to 0.12 V at every corner, for under a nanosecond at the SAMPLE edges.

Bootstrap edges, every terminal pair
   sampler_track now takes the largest voltage over every pair of terminals (gate, drain, source and
   bulk) of every sampler device. With it, the nfets on BOOT showed VIN + VDDA (up to 3.2 V) from
   gate or drain to a bulk on VSS, and the SAMPLE edges kicked inner nodes up to 0.11 V past the
   rails. The kicks came from the turn-off charge of the 2 um slow-edge devices and of the 3 x 0.3 um
   xprotect, and from the boost capacitor's current through a narrow ground switch. The four nfets on
   BOOT now sit in an isolated p-well on CBOT inside a deep n-well on CTOP, the slow edges use
   0.42 x 1 um devices on 6 x 6 um loads, xprotect is 1.5 x 0.15 um, xtop and the GATE pull-up are
   smaller, and the ground switch is 2.4 um. The largest device voltage is now VDDA + 0.04 to
   0.07 V, and up to 0.07 V of that is the overshoot of SAMPLE itself from its kit buffer. The kit
   documents no rating of its 1.8 V devices under $PDK_ROOT that allows the rest, so this stays open.

Input shorted to VCM after tracking
   The VCM switches closed within 0.3 ns of SAMPLE falling while BOOT took up to 15 ns to fall, so the
   input switches joined VIN to VCM for that time (1.9 mA and 19 pC a side at ss_cold, full scale).
   The sample was already taken, so codes did not move. A slow-falling SAMPLE_LATE (0.42 x 10 um on
   34 fF) now drives the VCM decode. The sampler's own ground switch still overlaps its input switch
   for about 6 pC from VIN at ss_cold, full scale.

Plain nfet as a VCM switch
   A 1 um nfet_01v8 passing 0.9 V has 3 Mohm at ss_cold, against 71 kohm for nfet_01v8_lvt and
   25 kohm for pfet_01v8_lvt (cells/tables/cdac_switch_ron.txt). The VCM and top-plate switches are
   lvt transmission gates.

Reference and VCM switches closed together
   Each reference switch closed within one gate of HI or LO while its VCM switch opened three gates
   later, so every bit decision briefly tied a bottom plate to both VCM and a reference, and the
   return to VCM did the same the other way round. Every column draws this charge at the same
   moment. The decode is now interlocked: the VCM gate is a NOR that also waits for both reference
   gates to be off, and each reference gate waits for CMONB high, which only follows CMON low.
   cdac_charge at tt (schematic cdac, extracted comparator): charge per conversion from 0.811 to
   0.560 pC on VREFP and from 0.911 to 0.526 pC returned to VREFN. The later reference edge raises
   the DAC time constant at ss_cold from 0.48 to 0.63 ns, against the 1 ns row. Every decode pull-up
   that is off in power-down is hvt, so the power-down current moves by about 3 nA.

Inner-node measures
   ``.meas`` on ``v(a,b)`` of inner nodes failed with "no such vector" once ``.save`` limited the
   saved nodes. Those benches measure in the control section on ``let`` vectors.

Comparator and bias
-------------------

Kit model bin with a negative Pclm
   The start-up pull-up, a pfet_01v8 of 0.42 x 20 um, stopped ngspice at ss with "Fatal: Pclm not
   positive", because that size falls in a model bin with a negative Pclm. It is now 0.42 x 15 um.

Start-up that never switched off
   At tt the start-up node sat at 0.84 V and the bias ran at 17.5 uA, because its pull-down (an
   nfet_01v8 of 1 x 0.5 um on NBIAS) was too weak against the pull-up. An nfet_01v8_lvt of 3 x 1 um
   now holds that node near 10 mV.

Preamp gain and common mode
   The first sizing (diode 4 x 1.5, bleed 2 x 2) gave a gain of 5.2 and 0.776 V of output common mode
   at ss_cold. A 3 x 2 bleed that carries about three quarters of each side's current and a 3 x 1.5
   diode give a gain of 8.1 and 0.82 V, with the bandwidth at 77 MHz or more.

Latch that repeated its last decision
   A NAND SR latch driven straight from the StrongARM nodes loaded them unequally in each held
   state, so an input stepping between +1 mV and -1 mV gave the same answer every time. Equal
   low-threshold inverters now sit between the StrongARM and a NOR SR latch. The hysteresis is
   0.08 mV (ramp up against ramp down).

Preamp input capacitance
   The preamp's input is about 76 fF with differential drive, not the 36 fF of its gates, because
   the pair's gate-drain capacitance is multiplied by the gain. A fixed top-plate attenuation of
   0.874 built from that figure stopped being right once the pair was resized, so comparator_noise
   now measures the attenuation at each corner with a transient of both cdac sides loaded by the
   preamp (0.80 at ss_hot with the extracted comparator).

Preamp tail out of saturation at low top-plate common mode
   With an nfet_01v8 input pair of 16 x 0.5 um, an input common mode 0.15 V above VCM put the
   sampled top plates near 0.76 V and left 0.09 V under the pair at ss_cold, so the tail went into
   triode while the bleed kept its current. Gain rose by 27% and the bandwidth fell by 27% against
   the value at VCM (preamp_range at ss_cold on the first schematic). The pair is now
   nfet_01v8_lvt 32 x 0.5 um, which leaves about 0.2 V under it at that common mode and keeps the
   pair's offset at 1.93 mV. preamp_range on the extracted preamp gives 4.2% and 6.9% at ss_cold.

Preamp tail drawn narrower than the bias diode
   The first layout drew the preamp tail as four 2.5 um fingers, while the bias diode that it
   mirrors is one 5 um device. The narrow-width shift of nfet_01v8_lvt lowered the tail current,
   so the extracted preamp at ss_hot had a gain of 10.7 and a bandwidth of 50 MHz, against 9.1 and
   77 MHz on the schematic (comparator_noise). The tail is now two 5 um fingers, and the extracted
   bandwidth at ss_hot is 61 to 68 MHz over the common-mode range (preamp_range).

Systematic offset of the drawn latch
   The first latch layout had a mismatch-free offset of -0.68 mV at ff_hot, referred to the
   comparator input, against -0.09 mV for the schematic, and comparator_settle then decided wrong
   half an LSB from the 256 and 128 LSB steps. Node capacitances of DP and DN differed by 0.6 fF,
   but balancing them alone made the offset worse (-1.58 mV). The cause was unequal coupling into
   the regeneration nodes: each pair's gate bars ran beside different neighbours, and mirrored met2
   tracks sat at different heights (CLK to SN 0.30 fF against CLK to SP 0.10 fF, INP to SP 0.30 fF
   against INN to SN 0.01 fF). Every latch row that holds both halves is now point-symmetric, the
   pairs are interdigitated, the met2 tracks are centred on each row and rail strips shield one row
   from the next. Mirrored couplings now agree within 10% or 0.02 fF, and the offset is -0.06 to
   -0.08 mV at every corner. The latch's wiring rose from 98 to 127 fF.

Preamp bandwidth under mismatch
   The diode loads carried the difference between each side's 11 uA and a bleed of about 90% of
   it, so a few percent of mismatch in the bleed, its reference or the tail moved the diode current
   by half. Over 30 kit mismatch samples of the extracted preamp (``signoff sim`` of preamp_range
   with the new preamp_bandwidth_mismatch row, on 67fe59d) the lowest bandwidth over the three
   common modes fell to 32 MHz at ss_cold and 42 MHz at ss_hot, 21 of the 60 samples under the
   60 MHz that the residue rows were sized with. The bleed now takes about three quarters of a larger side current (tail
   15 x 1 um, 33 uA at tt), and both the bleed (4.5 x 4 um) and its reference (4.2 x 4 um from a
   5 x 1 um nfet) are long, so they run at gm/id 3.6 with 2.6 mV of threshold sigma. The diode is
   3 x 1.125 um at about 4 uA. In the CI run of b846ee4 the lowest sample is 85.0 MHz at ss_cold
   and 92.5 MHz at ss_hot, the offset sigma at ss_cold is 2.81 mV against 2.26 mV, the noise at
   ss_hot is 0.115 LSB against 0.103 LSB and every settle row holds. The preamp draws 42.5 uA at
   tt in place of 24.4 uA, which raises the power at tt from 0.104 to 0.137 mW. The tail is drawn
   as three 5 um fingers, the bias diode's width.

Slow tail at the top plate after a one-sided DAC step
   cdac_settle steps one cdac side by 256 LSB into a preamp whose other input sits at VCM, so the
   preamp saturates. With the larger lvt pair the top plate then drifts by 0.33 LSB at ss_cold
   between 20 ns and 95 ns after the step (extracted comparator), against 0.02 LSB with the first
   pair, because the pair's gate charge follows the slowly recovering outputs. In conversion the
   preamp is near balance at each decision that matters, and comparator_settle, which converts
   half an LSB either side of the 256 and 128 LSB steps, gives 0.12 LSB or less of residue error at
   every corner and common mode. The drift is printed (settle_msb_lsb) and holds no row.

Capacitor DAC layout
--------------------

Late sample on the drawn bus
   The SAMPLE_LATE bus runs the whole 130 um switch row, and its wiring adds about 72 fF to the
   34 fF MIM that sets the late-sample delay. With the 0.42 x 10 um pull-down of the schematic the
   delay at ss_cold rose from 14.6 to 28.3 ns, against a fall of BOOT in 13.7 ns, which left the
   bottom plates floating for much of the first DAC settling window. The pull-down is now
   0.42 x 5.5 um: with 72 fF added, the delay is 15.3 ns at ss_cold, 13.9 ns at tt and 13.8 ns at
   ff_hot, each after BOOT has fallen (deck runs on the schematic with the wire load added).

Light LSB segment once drawn
   The first bridge of 3.13 um had been sized for 5 fF on LSBTOP. The extracted layout puts about
   17 fF there (the reset switches' junctions, 6 fF of wiring to VSS, 1 fF to SAMPLE_LATE and the
   coupling to VDDA and VCM), and cdac_weights at tt read bit 4's major carry 0.27 LSB high and
   every carry above it 0.2 to 0.33 LSB high (weight error 0.327 LSB against the 0.25 LSB row).
   A 3.16 um bridge brought it to 0.086 LSB. Widening the switch fingers then moved the TOP and
   LSBTOP wires of the reset switches closer, adding 0.3 fF between them, and every carry from
   bit 4 up fell by 0.2 LSB (0.245 LSB). The bridge is now 3.14 um, which gives 0.084 LSB at tt.

Top plate shorted to LSBTOP
   The array was first placed at a fixed offset over the switch row. When bit 8's cell grew in a
   trial of wider switches, the row moved under the array and the TOP run crossed the LSBTOP
   reset switch, and LVS reported the short. The array's place now follows from the pins: its
   bit-8 pin stands 2.7 um left of the TOP reset switch.

DAC time constant with the drawn bottom plates
   cdac_settle at ss_cold gave 0.87 ns on the extracted cdac against 0.63 ns on the schematic.
   BP8 carries 97 fF of wiring and coupling (31 fF to VSS, 23 fF to BP7 along the bottom-plate
   tracks), against 9 fF estimated, and the decode nets of bit 8 carry 10 to 17 fF each, which
   delays the VREFP switch by 0.18 ns. Wider decode devices for bit 8 gave 0.84 ns and switches
   1.5 times wider 0.79 ns. Neither was kept, because the row holds with 13% margin and the
   settle rows with more. The figure is 0.87 ns on the decoupled netlist.

Whole-circuit runs on the extracted cdac
   The first extracted cdac, with fingers of at most 2 um, made every cdac bench about 1.6 to
   2.1 times slower than on the schematic: convert_dc at ss_cold took 2617 s of analysis and
   supply_ripple did not finish in 45 minutes while other runs shared the cores. The extra
   fingers add about five equations each, and the 1600 coupling capacitors of each side fill in
   the matrix (factor time 2.3 times). Fingers of up to 6 um took 11% off, and the netlist that the
   converter's benches simulate now merges parallel fingers and moves every coupling between two
   nets off the signal path to ground, which moved the power-down current by 0.02% and took a
   further 20% off (wakeup at ss_cold, 300 to 241 s for 5.7 us). Every coupling into TOP, LSBTOP
   and the bottom plates is kept, and signoff/cdac.toml judges the array on Magic's own netlist.

Reference charge with the drawn bottom plates
   cdac_charge at tt gave 0.783 pC from VREFP over one conversion on the first extracted cdac,
   against 0.560 pC on the schematic and the own row's 0.7 pC. Each side's bottom plates carried
   about 100 fF to VSS and the substrate and 80 fF between each other: every unit's metal2 track ran
   under the plates of the units below it to a metal1 bus under the bottom dummy row, and the ten
   buses ran side by side at 0.6 um pitch. Two runs of cdac_charge at tt on edited copies of that
   netlist gave the price of each: without the couplings between bottom plates 0.666 pC, without
   those to VSS 0.723 pC, so a femtofarad between two bottom plates costs about 1.5 fC a conversion
   and one to a quiet net about 0.6 fC. Charge through a coupling between two bits that move to
   opposite references comes from VREFP twice.

   Attempt 1, a gap of 1.0 um in place of 0.4 um between neighbouring plates of that floorplan, took
   6 fF off in Magic's extraction of the array and was not simulated.

   Attempt 2 fills whole columns with one bit where it can: bits 8 and 7 in columns about the
   centre, bits 6, 5 and 4 with the bridge in the two edge columns, and the same in the LSB
   segment. The plates of one bit that follow each other up a column join on metal3 across the lane
   between them, so one track leaves each run, and tracks (0.3 um at 1.2 um pitch), buses (0.9 um
   pitch) and the plate gap (1.0 um) were widened. The coupling between bottom plates fell from 79
   to 36 fF a side and cdac_charge gave 0.708 pC at tt: still missed.

   Attempt 3 moves the shared columns to the middle of each segment, which shortens the buses of
   bits 6 to 4 and 2 to 0, lays the short buses between the long ones, orders the channel's tracks
   so that each runs the shortest length beside the one above it, takes the bridge's link to LSBTOP
   through the lane above it, where no bottom plate is joined (it had passed over bits 7 and 8,
   1.4 fF into LSBTOP), and widens the plate gap to 1.4 um. The coupling between bottom plates is
   now 23 fF a side and that to quiet nets 127 fF (139 fF before). An empty track beside every
   bottom-plate track in the switch cells was tried on the way and took nothing off, so it was not
   kept. cdac_charge at tt gave 0.690 pC with those tracks and the 3.14 um bridge of the first
   array, and 0.689 pC on the cell as drawn, in the CI run of d241f82: met, with 1.5% to spare.

   The bridge is now 3.10 um. With the middle columns, cdac_weights at tt read the carries of bits
   4 to 8 at 0.58 to 0.74 LSB with the 3.14 um bridge (1.0 um plate gap), and with the 1.4 um gap
   at 1.20 to 1.35 LSB with 3.06 um and 0.88 to 1.03 LSB with 3.10 um. The CI run of d241f82 gives
   0.076 to 0.181 LSB of cdac_weight_error over the corners, the largest at ff_hot.

Rule faults of the column floorplan
   Buses 0.2 um wide left via1 without its metal1 enclosure (232 Magic errors); they are 0.3 um
   again. With the 1.4 um plate gap the narrower plates brought the bridge's link via3 within
   0.08 um of its capm and the LSBTOP trunk within 0.14 um of the bottom dummy's metal4 tie. The link
   now stands clear of the bridge's capm by the via rule, and the trunk keeps 0.3 um from the tie.

Light bridge after the move to the middle
   With the bridge moved from the array's edge to a middle column, cdac_weights at tt read the
   carries of bits 4 to 8 at 0.58 to 0.74 LSB (weight error 0.438 LSB against 0.25): the LSB segment
   weighed 2.6% too much for the 3.14 um bridge. The move changed the wiring on both TOP and LSBTOP,
   and which part of it moved the carries was not isolated. The bridge is now 3.10 um (see above).

Carries fanned out by the metal around the units
   The mirrored major carries of bits 4 to 8 fanned out by 0.19 LSB at every corner (weight error
   0.076 to 0.181 LSB, CI run of b846ee4), which cost the 60 dB stretch at ff_hot and tt. Magic put
   0.678, 0.697, 0.708, 0.723 and 0.727 fF a unit from the bottom plates of bits 4 to 8 into TOP,
   following the number of metal3 joins between plates of one bit (12 on bit 8's 16 units, none on
   bits 5 and 4), because the TOP straps' fringe reaches a join, and bit 3 had 0.873 fF a unit
   under the LSBTOP trunk. The attempts, each measured on Magic's extraction of the array:

   1. No joins, each plate's track stopping at its own plate: 0.698, 0.690, 0.686, 0.699 and
      0.678 fF for bits 8 to 4, because a track from a higher plate crosses more lanes between
      rows (0.663 fF a plate in the bottom row, 0.692 fF in the top row).
   2. TOP straps carried over the top and bottom dummy rows: the plates of the bottom row gained
      0.014 fF, which made bits 4 and 5 worse.
   3. The TOP trunk over the separating dummy column: the plates of the last TOP column gained
      0.012 to 0.014 fF, about 0.055 LSB on bit 8.
   4. TOP along the channel to a reset switch in the middle of the switch row, as before: 0.23 fF
      into BP8's top track and about 0.017 fF a bit from the drops under it. Wider shields left
      about 0.05 LSB of spread.
   5. Tracks up the whole height of every column, both trunks straight down to their reset
      switches, the TOP reset switch in a block of its own, and the 3.10 um bridge: spread 0.051 to
      0.070 LSB, but the mean carry read 1.61 to 1.73 LSB, with only 0.82 fF between TOP and LSBTOP,
      so the mean moved with the MIM corner (cdac_weights at the four corners).
   6. A 6 um LSBTOP finger under a TOP line along the top edge, for about 0.7 fF of fixed coupling,
      with a 3.14 x 3.14 um bridge: mean 1.013 to 1.020 LSB, a whole grid step high. A 3.145 x
      3.14 um bridge gave 0.994 to 1.000 LSB and a spread of 0.038 to 0.052 LSB (cdac_weights on
      2cccaa1). On the way, the reset switches' drains were turned to face into their blocks:
      drawn the other way, bit 4's RNB coupled 0.32 fF into LSBTOP and bit 8's CMONB 0.02 fF into
      TOP, each worth about 0.05 LSB on the carries.

Reference charge after the equal-metal redraw
   Attempt 6 above raised cdac_charge at tt to 0.721 pC from VREFP, against the own row's 0.7 pC
   (0.745 pC in the refinement mode), because the coupling between bottom plates rose from 22.7 to
   41.0 fF a side and that to VSS by 14.5 fF. Each of the 47 plates had its own track up the whole
   column, so tracks ran beside each other and under the plates of other bits in the mixed columns. Layouts were compared on the charge that each bottom-plate coupling of
   Magic's netlist draws from VREFP in the bench's alternating decisions, which read 88.8 fC a side
   against 70.9 fC before the redraw; the two-sided bench figure followed it at 1.73 fC per fC.
   Tracks of 0.14 um took 2.4 fC a side off. The bridge and bit 4 in the middle columns with one
   track per bit and column read 72.5 fC, but the couplings into TOP spread to 0.660 to 0.685 fF a
   unit. Stubs in the free lane slots (75.5 fC) put bit 5 at 0.715 fF a unit, and stubs on bit 8
   moved its coupling by only 0.02 to 0.05 fF, so none were kept. An LSB segment of whole columns
   with its pins next to the switches read 64.0 fC, but the bridge's link then crossed three
   columns and raised TOP to LSBTOP to 2.40 fF, about 0.5 LSB on the carries. The array now runs
   one track per bit and column, up to that bit's highest plate there, with the middle pair ordered
   5 6 6 8 and 8 6 6 5 for the fewest plates of other bits over a track, bits 3 and 2 in whole
   columns, and the pins next to their switches (66.2 fC). cdac_charge at tt then gave 0.681 pC,
   and 0.703 pC in the refinement mode, with the carries' spread at 0.045 to 0.063 LSB and their
   mean at 0.987 to 0.992 LSB (runs on 50e5f34). The LSB segment no longer has a common centroid,
   and its errors reach TOP through the bridge about 16 times smaller.

Whole CI run on the extracted cdac
   The CI run of e706350 spent 6041 s on the rows of signoff/tavac.toml and 6541 s in all, against
   75 minutes aimed at for the whole run. The run folders of the clean-clone run of bcee25a show the
   order: the four convert_dc runs start at once and take 2378 to 2527 s, supply_ripple follows 450 s
   later (2416 to 2592 s), and agreement, itself a whole-circuit run, starts only when those end,
   about 3360 s in. With eight runs
   side by side on the 8 cores each whole-circuit run takes about twice as long as alone.

   Three ways to cheapen a run were timed on the first 2.9 us of convert_dc at tt, three or four runs
   side by side. A maximum step of 5 or 10 ns in place of the 1 ns of .tran took nothing off
   (722 and 704 s against 707 s); the step is set by the edges. Merging the MIM units of one bit
   into one instance with the cell's new array took 2% off (795 against 811 s), and the schematic
   cdac took 668 s, of which 408 s load the devices and 147 s factor the matrix (209 s extracted).
   ngspice's default relative tolerance of 1e-3 in place of 1e-4 took 47% off (425 s), but reruns
   of three whole-circuit runs of the clean-clone run of bcee25a at 1e-3 did not give the same
   figures: convert_dc at ss_cold moved its line error from 0.572 to 0.605 LSB and its end error from 0.224 to
   0.291 LSB, and wakeup at ff_hot its power-down current from 0.712 to 0.685 uA (supply_ripple at
   ss_hot and the wake time were unchanged). The runs stay at 1e-4, and the whole run stays over
   the 75 minutes: the clean-clone run of d241f82 took 119 minutes 50 seconds and 757 CPU minutes,
   with convert_dc taking 3107 to 3434 s beside the two smaller configurations, up to 57 minutes
   against the 60 minutes then set. The whole-circuit benches were then given 90.

Solver and step control of the whole-circuit runs
   CI's own run of 752090f did not finish within its two hours, where the clean-clone run of d241f82
   here had taken 119 minutes 50 seconds. Two settings that leave reltol at 1e-4 were then timed,
   one ngspice thread a run as signoff sets it, four runs side by side. KLU in place of Sparse 1.3
   took 41% off cdac_weights at tt (176 against 300 s, every figure the same to five digits) and
   about a fifth off the whole circuit, but nothing off the comparator alone (26 against 27 s).
   ngspice also lowers trtol from 7 to 1 in any circuit that holds an XSPICE device. That suits
   analog code models, but the whole-circuit decks hold only the controller and its bridges, whose
   edges are breakpoints. ``set xtrtol=7`` restores the truncation tolerance that every block bench
   runs with and took 36% off the first 3.9 us of convert_dc at tt (416 against 651 s with KLU). On
   the whole of convert_dc at ss_cold the eight codes were those of the CI run of d241f82 and power
   moved by 0.02%. The line and end errors read 0.5727 and 0.2241 LSB with KLU and 0.5721 and 0.2372
   LSB with both settings, against 0.5750 and 0.2241 LSB. Those two figures take the input at the
   sampling instant after the source resistance, where the sampler's kick lands, so they move with
   the time points. The run took 1002 s with both settings and 1566 s with KLU alone. wakeup at
   ff_hot gave the same codes and wake time and 0.725 uA of power-down current against 0.712 uA,
   which integrates the clock buffer's spikes. The whole-circuit decks and every bench that holds
   the extracted cdac now use KLU, except comparator_noise (.noise needs Sparse), and the
   whole-circuit decks set xtrtol.

   The clean-clone run of c598428, which had both settings and shared the cores with other
   simulations, was stopped after 77 minutes with agreement and cdac_charge still running. Its run
   folders show that signoff starts the runs of signoff/tavac.toml in row order on eight cores, the
   locked rows first, and the faults after every row. agreement, whose row follows the model's,
   started 48 minutes in and ran its cdac_weights and its convert_dc one after the other.
   cdac_charge, the last own row, waited for the settle rows, and the one-unit bridge fault then ran
   the model again at every corner. agreement now runs its two simulations side by side, and
   reference_charge is the first own row. With the bridge fault moved to cdac_weight_error in
   signoff/cdac.toml, whose configuration ends long before the converter's, the clean-clone run of
   a60142a took 58 minutes 49 seconds. One circuit fault must move a figure of the model, though, so
   the bridge fault is now planted in both configurations, and the model runs again at every corner
   for it.

Residues after the shared block-bench include
   comparator_settle's residues moved by about 0.0005 LSB at ss_hot with input common mode VCM -
   0.15 V (residue_128 0.12585 to 0.12633 LSB) when its supplies and driver moved into
   benches/block_bench.inc. The new decision loop on the old deck gave the old figures, and both
   decks gave 0.10063 and 0.12458 LSB at a 0.05 ns step, so the 0.5 ns step lands on other time
   points once the elements are reordered. Against those converged values the 0.5 ns step errs by
   0.0013 to 0.0017 LSB at that corner, more than the under 0.001 LSB that the deck's comment gives
   for ss_cold on the schematic, and far inside the 0.25 LSB rows.

Refinement mode
---------------

Bit buses still high in the termination runs
   The first cdac_weights run with the two termination steps read -0.53 V for each of them on the
   linear test cdac. The LO sources of bits 0 to 7 were periodic pulses that stayed on in every run
   after their own, so the whole array stepped to VREFN with the termination. Each LO pulse now
   stops after bit 8's run, and on the linear cdac the steps read 0.500 of bit 0's two-sided step.

TOPN moves with the P side's termination
   With only the P side's termination stepping, TOPN moved by 0.049 LSB on the linear test cdac
   and by 0.037 to 0.052 LSB on the drawn array (cdac_weights at the four corners, CI run of 24d5e3a), because the
   preamplifier's input pair couples about a tenth of the TOPP step into TOPN. The termination_topn
   row therefore allows 0.15 LSB, which a termination on the N side's swapped buses (about half an
   LSB on TOPN) would exceed.

A make-before-break termination draws almost nothing more
   A charge row on the refinement mode was meant to catch a termination decode that makes before
   it breaks. cdac_charge at tt on the schematic, with the termination's interlock removed in a
   copy of the cell, gave 13.63 fC more from VREFP in the refinement mode, against 13.39 fC with the
   interlock, so the bit-0 switches of the termination short VCM to a reference for only 0.25 fC.
   No bound on the charge can see that, so the reference_charge_refine row holds the conversion's
   whole charge in that mode (0.72 pC), and the termination takes bit 0's cell, whose interlock is
   the one that the reference_charge row guards on every bit.

Refinement mode short of its row at ff_hot
   The model put the refinement mode at 62.88 dB at ff_hot against its own 63 dB row in the CI run
   of 24d5e3a, and at 63.61 to 64.06 dB at the other corners. ff_hot has the highest comparator
   noise (0.122 LSB) and the widest spread of the carries (0.063 LSB). Two arrays were tried. The
   array of 2cccaa1, with a track up the whole column under every plate, gave 63.09 dB there (model
   bench on b0b1df6), but its reference charge missed its own row (0.721 pC against 0.7 pC). The
   array of 50e5f34, with one track per bit and column, meets the charge row (0.681 pC) and gives
   62.88 dB. Lower comparator noise at ff_hot has not been tried, so the row stands in
   signoff/pending with its figure.

Controller and flow
-------------------

False shorts after extraction
   The flow report counted 1238 shorts and spacing faults on 6_final.odb while the router reported
   none, because ``drt::check_drc`` ran after ``extract_parasitics`` had rewritten the wires. The check
   now runs first, right after the database is read.

``$isunknown`` on a concatenation
   Every sample of the logic bench was reported unknown while every bit was known. Icarus 13 returns 1
   for ``$isunknown`` of a concatenation. The bench tests ``^{...} === 1'bx`` instead.

Lost exit code of the flow
   The flow's ``run`` target pipes openroad through ``tee``, so a failing report script still exited
   0. flow/run_flow.sh fails unless all three figure lines are printed.

Crossed-corner sweep into a used folder
   The first ``make crossed`` stopped at once, because signoff refuses an output folder that holds
   files it did not write, and build/crossed held an earlier sweep. The target now empties that
   folder before it runs.

Tests
-----

Deck-reader test that matched its own folder
   The first test of the deck reader checked that the word "title" was gone from the deck body, and
   failed because pytest's temporary folder, named after the test, holds that word and is written
   into the body through $ROOT. The test now looks for the whole title line.

Comparator pulses counted after the next frame began
   Once DONE moved to the falling edge, the logic bench found DONE at the first rising edge of the
   next conversion, after the rise of SAMPLE_TOP had already cleared its count of COMP_CLK pulses,
   and reported 0 pulses for every conversion. The count is now kept at the rise of SAMPLE_TOP
   and checked from there.

Fault patch out of date after a comment edit
   A clean-clone run of 6bd5339 failed its faults check in signoff/cdac.toml and signoff/tavac.toml,
   because the one-unit bridge patch carried the bridge's old comment as context, and the comment
   had just been given the carries of the array as drawn. The patch's context was refreshed, and
   every patch under tests/faults is now applied with ``patch --dry-run -F0`` after any edit of the
   files it touches.

INL on a coarse ramp
   The first INL plot used a ramp of 16 points per LSB, so every transition level was rounded to
   1/16 LSB and several capacitor draws tied for the largest INL; the chosen draw then depended on
   the order of the draws. The ramp now has 64 points per LSB.

Run history
-----------

The figures of the README and the datasheet come from one ``bash .ci/run`` on a clean clone of
commit 24d5e3a (signoff 1.6c), beside a copy of ../shared and with an empty HOME. The comparator
and the cdac ended SIGNOFF PASS. The converter ended SIGNOFF FAIL on one row, sndr_refine at ff_hot
(62.88 dB against 63 dB), which was then listed in signoff/pending. Every other row was met but the
averaging-gain stretch, and the nine planted faults were caught:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fault
     - Figure in that run
   * - bottom-plate route under the TOP trunk (signoff/cdac.toml)
     - cdac_weight_error 0.58 to 0.81 LSB against 0.25 LSB
   * - one-unit bridge, in the layout's size table and the schematic (signoff/cdac.toml)
     - cdac_weight_error 1.12 to 1.17 LSB against 0.25 LSB
   * - termination's VREFP switch on VCM (signoff/cdac.toml)
     - termination step on HIT -0.0018 to 0.00002 against 0.45 to 0.55
   * - the same one-unit bridge (signoff/tavac.toml)
     - model SNDR 52.59 to 52.92 dB against 58 dB
   * - bit 8's VREFP switch at one unit's width, in both
     - DAC time constant 2.47 to 5.05 ns against 1 ns
   * - data loaded on the last repeat
     - logic_bench fails (29526 failures)
   * - HIT on a zero and LOT on a one
     - logic_bench fails (59295 failures)
   * - latch cross-coupled gate on the wrong side (signoff/comparator.toml)
     - caught by LVS

The whole run took 27 minutes 10 seconds and 191 CPU minutes on 8 cores. Analysis seconds of each
whole-circuit run, from its own ``rusage time``, with one thread a run and up to eight runs side by
side, the first ones beside the two smaller configurations:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - convert_dc (8.9 us)
     - 592
     - 574
     - 571
     - 588
   * - supply_ripple (9.9 us)
     - 584
     - 531
     - 505
     - 604
   * - wakeup (4.9 us)
     - 188
     - 115
     - 117
     - 199
   * - refine_dc (4.9 us)
     - 338
     - 191
     -
     -
   * - agreement's convert_dc (8.9 us), beside its cdac_weights
     - 504
     -
     -
     -

A clean-clone run of e19def6, which differs from 24d5e3a in documents, the bridge's comment and
the bridge fault's context, exited 0 in 24 minutes 41 seconds and 174 CPU minutes. The comparator
and the cdac ended SIGNOFF PASS and the converter SIGNOFF OPEN, with sndr_refine at ff_hot its one
open row, every fault was caught, and every row's figure equalled that of the run of 24d5e3a.

The extracted refine_dc at ss_cold was timed before that run, beside cdac_charge and the model at
four corners: 212 s. The clean-clone run of b846ee4, on the array before its carries were centred,
had taken 35 minutes 59 seconds and 259 CPU minutes, with convert_dc at 827 to 854 s. Its circuits
differ in the array, the termination's switch cell and the controller, and which of them shortened
the runs was not examined.

The clean-clone run of 019495a, with the earlier preamp, had taken 56 minutes 42 seconds and 394
CPU minutes, with convert_dc at 1204 to 1253 s, supply_ripple at 951 to 1119 s and wakeup at 456 to
580 s. Its circuits differ only in the preamp, and the cause of the shorter run times was not
examined.

The clean-clone run of d241f82, before KLU and ``xtrtol``, had taken 119 minutes 50 seconds and
757 CPU minutes, with convert_dc at 3107 to 3434 s, supply_ripple at 2875 to 3214 s, wakeup at
1377 to 1476 s and the agreement's convert_dc at 2103 s, and CI's own run of 752090f did not finish
within its two hours (see Solver and step control of the whole-circuit runs). With the cdac on its
schematic convert_dc and supply_ripple had taken about 1200 to 1360 s alone. The whole-circuit
benches and agreement now have 60 minutes, and transitions keeps 90.

``make transitions JOBS=6`` on the design of 2ccda71 (extracted comparator and cdac, sampler and
bias on their schematics) gave the ideal code at all 14 levels in all 12 cases, at the four corners
and input common modes of 0.75, 0.9 and 1.05 V. The largest distance from the ideal mean code was
0.086 LSB, at ss_hot and 1.05 V. A run took 777 to 970 analysis seconds with six side by side. The
target had last been run whole at 8a21098, on the schematic cdac, with the same result.

The command of ``make input-range``, with two runs side by side, converted on the same design the
largest levels that both pins allow at input common modes of 0.75 and 1.05 V (+/-383.5 LSB,
alternating in sign) at ss_cold and ff_hot.
Every one of the 16 conversions gave its ideal code. The largest distance from the ideal mean code
was 0.058 LSB (ss_cold, 1.05 V), and at the sampling instants the pins reached 0.3002 V and
1.4989 V. A run took 222 to 281 analysis seconds.

``make crossed`` has not been run on the drawn cdac.

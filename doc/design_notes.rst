Design notes
============

These notes record how each block was sized, which runs decided it, and every design failure met on the way with its cause and fix. Each figure names its bench and corner, run through ``signoff sim`` unless a line says otherwise, and says whether it comes from the schematic (xschem netlists of the leaf cells, kit models) or from the C-only extraction of the drawn lo_core. The first-cut figures of the Divider section below were taken on the schematic with estimated wire loads of 10 fF on the phases and LO lines, which lo_core lost once it was drawn.

Divider
-------

The divider was built and simulated first, because its enable loop is the block most likely to fail.

**First run and choice of form.** The reference form (each mixer switch driven straight from its NOR) was simulated at ss_hot, 1.62 V, 85 C and 4.97 GHz, before the TIA existed, under a stand-in load of four 20 um switches with their channels at an ideal 0.5 V and 30 ohm on each baseband node. With a 6 um lvt NMOS and 40 um series PFETs in each NOR, 2 um and 8 um latches and 20 um and 50 um buffers, the phase order broke: the pulses were 5 to 24 % wide, peaked at 1.46 V and the divider drew 5.25 mA. No valid loop slack could be measured, so the form cannot close the loop with 10 ps of slack and the inverter form was chosen: each NOR drives its switch through two inverters, and the latches take their inputs from the NOR outputs.

**Sizing of the first cut.** In SKY130 at ss_hot a pfet_01v8 gives about 100 uA/um at full gate drive against 310 uA/um for an nfet_01v8_lvt, and a pfet_01v8_lvt at its 0.35 um minimum length is worse per unit of gate capacitance (a device run at ss_hot, plain ngspice). The loop holds two series-PFET rises and one NMOS fall, so the sizes keep the load on e0 light. The enable NMOS of each NOR is sized to end a late pulse against the PFET stack, and the second driver uses a regular-Vt NMOS so that the rise and fall paths track over corners.

.. list-table::
   :header-rows: 1

   * - Devices (L 0.15 um)
     - W, NMOS / PMOS
     - Reason
   * - LO buffers, first and second stage
     - 1.49 / 3.73 um, 3.73 / 9.33 um
     - second stage drives the 19.7 um shared PFET at a fanout under 3
   * - Cross-coupled deskew inverters
     - 0.42 / 0.84 um
     - weak, pull the lop and lon edges together
   * - NOR gates
     - shared PFET 19.68 um, enable PFET 6 um, LO NMOS 2 um, enable NMOS 1.1 um
     - light enable load; the enable NMOS ends a late pulse
   * - Latches
     - phase NMOS 3.65 um, feedback NMOS 0.42 um regular-Vt, PFETs 4.44 um and 3 um
     - the small feedback NMOS only holds, so the output starts to rise earlier
   * - First and second driver
     - 2 / 4 um; 7.5 um regular-Vt / 9.5 um
     - light load on the NOR; weak PFET delays each rise so the phases do not overlap
   * - Mixer switches
     - nfet_01v8_lvt 36 um, 8 fingers
     - 62 ohm at ss_hot with the channel at 0.5 V; 20 um gave 119 ohm

**Results of the first cut.** From ``signoff sim`` of the duty bench (schematic with estimated wire loads, whole circuit):

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - Duty %
     - Gap ps
     - Loop slack ps, PFET threshold / half supply
     - Peak mV
     - Divider mA
   * - tt 4.80 GHz
     - 22.49
     - 10.45
     - -60.9 / -35.5
     - 1591
     - 3.37
   * - tt 4.97 GHz
     - 21.69
     - 13.31
     - -63.9 / -38.7
     - 1543
     - 3.43
   * - ff_cold 4.80 GHz
     - 24.12
     - 3.67
     - -25.5 / -4.6
     - 1920
     - 4.00
   * - ff_cold 4.97 GHz
     - 23.86
     - 4.59
     - -29.0 / -7.7
     - 1902
     - 4.12
   * - ss_hot, ss_cold
     - no phase pulses
     -
     -
     -
     -

The divider draws 3.4 mA at tt and 4.88 GHz, half of its 7 mA budget. The I/Q phase error sigma from ``signoff sim`` of the iq bench over 25 fixed-seed mismatch samples at tt is 0.68 deg. At tt the loop is 61 to 64 ps late at the PFET threshold and still divides, because the enable NMOS holds the late pulse low and the drivers filter what is left.

**The ss corners.** The divider does not divide at ss_hot or ss_cold at either LO end. Each two-PFET rise takes 70 to 90 ps at ss_hot, and the loop holds two of them plus an NMOS fall, about 170 to 180 ps against 100.6 ps at 4.97 GHz. Even with the enable NMOS ending late pulses the loop is 80 to 95 ps short. A wrong-half-period pulse then reaches about 0.88 V, pulls e180 down through the latch's phase NMOS, and the divider loses count. The best figure at ss_hot is division with the phases over half supply up to 4.0 GHz (duty 20.1 %). The duty, overlap, function and ripple rows stay pending at the ss corners. The attempts were:

#. The reference form, as above.
#. About 180 sizings of the inverter form at ss_hot and 4.97 GHz (random search, skewed drivers, regular-Vt driver and latch inputs, a local search around the tt design). None divided.
#. Minimising the loop alone at ss_hot with a 2.5 GHz LO, down to minimum-size cores. The buffered lop fall to e0 at vdd - 0.5 V never came under 170 to 220 ps; the two-PFET latch rise into its own cross-coupled gate sets a floor of about 45 ps before any other load.
#. A light enable load with a ratioed enable NMOS, then a regular-Vt latch feedback NMOS and 20 fF on the stack node: e0 at half supply still came 204 to 230 ps after the buffered lop fall.
#. A sizing search on the loop delay at ss_hot (38 runs): from 231 ps down to 179 ps.
#. A search over ss_hot, tt and ff_cold together with hand trials on tolerance to the wrong-half-period pulse (enable NMOS 2.5 um, regular-Vt latch phase NMOS, stronger or rebalanced drivers): the best half-supply slack at ss_hot and 4.97 GHz was -82 ps, and none divided.

Closing the loop needs a change of form, not of sizes. One candidate is the NAND form of the Windmill on the inverted LO, which puts the series stacks on the lvt NMOS side, about three times stronger, and drives the switches through one or three inverters. A change of form changes the architecture, so it goes through a design review first.

Drawn core
----------

lo_core is drawn by layout/lo_core.tcl (``make gds``), which reads every device's model, W, L and finger count from the divider and mixer netlists by instance name, so a resize redraws itself, and refuses a finger over 2 um or off the 10 nm grid. Every device is one or more cells of the kit's generator with several fingers on shared diffusions, 1.15 to 2.0 um each (the table below), so each finger's gate time constant stays under 1 ps. The script draws its own gate bars, one beside each row of fingers, so every finger's gate is fed at one end. Each band (PFETs over the channel, NFETs under it) holds up to four rows of fingers about two gate bars, with metal2 bridges carrying each strip over the bars. The lop half is on the left and the lon half is its mirror on the right, with mirror-image routing tracks: each half runs its input stage and shared PFET, two identical phase slices (NOR gate, first and second driver) and both halves of one latch, with the deskew pair at the centre. The switches are 8 units of two 1.75 um fingers per phase on shared rfmix strips, in the order p0 p90 p180 p270 four times and then back, common centroid, with a dummy finger at each end on rfmix and a substrate tap beyond it. The four phase tracks run to the switches parted by vss guards, in the order p270 p0 p180 p90. The nine ports and the nets that benches probe or set (e0 to e270, nor0 to nor270, p0 to p270, lop_buffered, lon_buffered) are labelled on metal. The drawing before this one placed every device as nf=1 units of 2.8 to 13.4 um (see Gate resistance), 2884 um2 with 503 fF of wiring.

DRC (KLayout deck and Magic's full rules) and LVS pass in ``signoff run signoff/lo_core.toml``. The first drawing, with the first-cut sizes, was 2184 um2 with 374 fF of extracted wiring, 12 to 13 fF on each NOR output, 15 to 18 fF on each enable, 21 fF on each buffered LO line and phase. On that extraction the divider did not divide at tt at 4.80, 4.88 or 4.97 GHz (no phase crossed half supply), where the schematic gave 23.3 to 24 %. Without its capacitors the same extraction divided and drew 3.40 mA. On the schematic, 5 fF on the four NOR outputs alone cut the duty at tt from 23.8 to 20.8 %, and 10 fF to 13.9 %. The first-cut sizes had no margin for wiring, so the divider was sized again with the extracted loads in the loop.

**Narrow fingers.** The narrow-finger drawing, before the lift NMOS of the section Start state, covered 3665 um2 with 561 fF of extracted wiring (``signoff run signoff/lo_core.toml``, DRC, LVS and the layout fault clean). The mirrored tracks gave the pairs of the two halves nearly equal wiring: lop_buffered 36.78 and lon_buffered 36.98 fF (25.9 and 27.3 before), the shared nodes 32.09 fF each, nor0 22.26 against nor270 22.41 and nor90 23.21 against nor180 23.17 fF. The enables are mirror pairs by route, e0 with e270 (24.72, 24.66 fF) and e180 with e90 (23.11, 22.43 fF), but not by device, since the placement mirror takes latch A's enables to latch B's while their routes end at different slices. The phases carry 27.2 to 30.5 fF (p270 30.45, p0 29.84, p180 28.73, p90 27.17). Each drawing step was extracted and run through the duty bench at tt:

#. PFETs in two rows, 114 um wide with 558 fF of wiring: no division at tt (order p0 p180 p270 p90).
#. PFETs in four rows, 90 um wide: still no division; the half-supply loop slack at 1.98 V was -120 ps against -90 ps before.
#. Enables beside each other took up to 7.2 fF of coupling each, so they are interleaved with local nets. Quarters of the latch facing the same way lengthened the enables and were undone.
#. Latches at the centre, NFETs in four rows with drain straps, fingers near 2 um.
#. PFET-only nets on the top tracks and a searched order of the enables' neighbours: tt divided at 4.80 GHz only.
#. Phase tracks with guards only at the ends left the I and Q pairs 2.3 fF apart, and full shields made each phase's load follow its column length. Guards between the tracks with the cyclic switch order were kept.

The narrow fingers with their shared diffusions carry less junction capacitance, but the longer rows carry more wiring (lop_buffered 36.8 against 25.9 fF), and a finger near 2 um drives about 3 % less per micron than the old wide fingers (PFET 185.5 against 191.5 uA/um). On the wide-finger sizes the new drawing overlapped at ff_cold and did not divide at 4.97 GHz at tt, so the divider was trimmed again on the new extraction (``signoff sim`` of the duty bench, 1.80 V at tt and 1.98 V at ff_cold):

.. list-table::
   :header-rows: 1

   * - Trial
     - Change from the wide-finger sizes
     - tt duty %, 4.80 / 4.97 GHz
     - ff_cold duty %, gap ps
   * - 0
     - none
     - 21.96 to 23.24 / no division
     - 24.78 to 25.36, -1.28 (fails)
   * - 1
     - latch PFETs 10.92 and 12 um (about 10 % up)
     - 21.35 to 21.97 / 21.31 to 22.42
     - 24.38 to 24.81, 1.09
   * - 2
     - trial 1 and input PMOS 25.5 um
     - 13.5 to 16.7 (fails)
     - 22.4 to 23.0, 8.6
   * - 3
     - trial 1 and input stage 11.9 / 23.25 um
     - 19.9 to 21.1 (fails)
     - 24.1 to 24.6, 2.1
   * - 4
     - trial 1 and NOR LO NMOS 8.5 um
     - 16.4 to 18.4 (fails)
     - 22.9 to 23.5
   * - 5
     - trial 4 and first driver NMOS 3.4 um
     - 20.9 to 22.0
     - 25.05 to 25.44, overlap (fails)
   * - 6
     - trial 1 and NOR enable PFET 16.47 um
     - 26.2 to 26.9 / no division (fails)
     - 25.9 to 26.2, overlap (fails)
   * - 7
     - trial 1 and every width 3 % up
     - 21.7 to 22.2 / no division (fails)
     - 24.4 to 24.8
   * - 8
     - trial 1 and enable NMOS 8 um
     - 20.66 to 21.79
     - 24.27 to 24.72, 1.47
   * - 9
     - trial 1 and second driver PMOS 12 um
     - 19.45 to 20.49 (fails)
     - 22.99 to 23.60, 6.25
   * - 10
     - trial 1 and second driver NMOS 7.5 um
     - 22.66 to 24.04
     - 25.24 to 25.62, -2.27 (fails)
   * - 11
     - trial 1 and second driver 7.5 / 12 um (present)
     - 20.86 to 21.93
     - 23.86 to 24.41, 2.87

Every width moves tt 1.5 to 3.3 times as far as ff_cold, so no trim closes the spread between them, about 3.5 % of duty against 1.6 % on the wide-finger drawing. The second driver's NMOS moves tt about twice as far as ff_cold and its PMOS about 1.5 times, so both together narrow the spread the most, and trial 11 left 0.86 % of margin at tt and 0.59 % at ff_cold against 0.19 % at ff_cold for trial 1. From ``signoff sim`` of the duty bench on that extraction:

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - Duty %
     - Gap ps
     - Loop slack at half supply, ps
     - Wrong pulse mV
     - Divider mA
   * - tt, 4.80 GHz
     - 20.86 to 21.49
     - 15.54
     - -85.1
     - 857
     - 8.21
   * - tt, 4.97 GHz
     - 20.87 to 21.93
     - 13.42
     - -87.9
     - 942
     - 8.39
   * - ff_cold, 4.80 GHz
     - 24.06 to 24.41
     - 2.87
     - -40.6
     - 170
     - 9.50
   * - ff_cold, 4.97 GHz
     - 23.86 to 24.24
     - 3.45
     - -43.7
     - 230
     - 9.78
   * - ss_hot, 1.98 V, 4.80 GHz
     - 18.39 to 19.41
     - 24.41
     - -82.0
     - 1025
     - 9.31
   * - ss_hot, 1.98 V, 4.97 GHz
     - 16.25 to 17.76
     - 30.49
     - -85.7
     - 1140
     - 9.65

The duty at tt and the gap at ff_cold are outside the budgets of 21.5 to 24 % and 3 ps, and the tt phases peak at 1.53 to 1.59 V. At tt and 4.97 GHz the disabled NOR's wrong pulse reaches 942 mV, over half supply, and the first driver still filters it. At ss_hot and 1.98 V the project row overlap_high_supply holds with 24 ps of gap, but the phases are narrower (16 to 19 %) than on the wide-finger drawing (20.6 to 21.5 %). Each of these comes from the same late enable loop as before.

**I/Q error of the narrow-finger drawing.** The iq bench over its 25 fixed-seed samples at tt (``signoff sim``) gives a sigma of 0.87 deg and a mean of +0.85 deg, from -1.03 to +2.65 deg. Trial 1 gave 1.22 deg of sigma with +0.70 deg of mean, and the wide-finger drawing 0.53 and -0.95 deg. The mean is systematic: the same bench without mismatch (``--samples 0``) gives +0.81 deg, and its pulse centres at 4.88 GHz put both Q phases (p90 and p270, the NOR gates on lop_buffered) 0.92 ps late against the I phases. The buffered lines are now within 0.2 fF, which would give about -0.1 deg, so the lines no longer explain it. The cause was found on copies of that run's deck with capacitors added to the extracted lo_core (plain ngspice under the same start-up, the same measurement):

.. list-table::
   :header-rows: 1

   * - Added to the extraction
     - I/Q error, no mismatch
   * - nothing
     - +0.75 deg
   * - 2.29 fF from e90 and 1.55 fF from e180 to vss, so that each enable carries the ground capacitance of its mirror (e0, e270)
     - +0.77 and +0.71 deg
   * - 1.56 fF on p90 and 0.61 fF on p0, so that the phases carry equal ground capacitance in mirror pairs
     - +0.85 deg
   * - 1.13 fF from e90 to lop_buffered, the excess of e0's coupling to lon_buffered
     - +1.23 deg
   * - six capacitors of 0.57 to 1.37 fF that make each enable's coupling to each NOR output equal to its mirror's, and 0.50 fF from e90 to lon_buffered, the excess of e0's coupling to lop_buffered
     - +0.03 deg

Four orders of the phase tracks gave +0.55 to +1.06 deg (``signoff sim`` of the iq bench without mismatch on redrawn cells). So the mean comes from the coupling between the enables and the NOR outputs, up to 1.4 fF apart between mirror pairs. It cannot be mirrored away: the enable of phase k is made from the NOR output of phase k - 90, so the latches follow the Windmill's rotation, which takes p0 to p90, while the placement mirror takes p0 to p270. An enable track whose neighbours are the same under the rotation, by shields or by a track plan that follows the rotation, is the next drawing's work. The mean stays over the 0.3 deg aim and is listed as lo_core_iq_offset. The sigma meets the 1.0 deg budget with the present second drivers and missed it with trial 1; why the second drivers move it was not run.

**Sizing on the extraction.** Scaling every divider width by 1.5 to 3 made tt worse (loop slack -107 to -119 ps, no division or 6 to 18 % duty) and overlapped at ff_cold, so the sizes were found group by group on the redrawn and re-extracted cell (``signoff sim`` of the duty bench with lo_core extracted). Two stages of LO buffering gave 60 to 90 ps edges at tt with the extracted wiring whatever their size, so each LO line now has one inverting stage whose gate is on the other pin (lop_buffered follows lop), as the architecture's section on the slow corners proposes. The form is otherwise unchanged.

.. list-table::
   :header-rows: 1

   * - Devices (L 0.15 um)
     - First cut, W um
     - First drawing, W um
     - Wide-finger drawing, W um
     - Present, W um in fingers
     - Reason
   * - LO input stage, NMOS lvt / PMOS
     - 1.49 / 3.73, then 3.73 / 9.33
     - 13 / 23.5, one stage
     - 11.5 / 22.5
     - 11.5 in 10 / 22.5 in 15
     - 20 to 25 ps edges into the NOR gates; the PMOS sets the duty balance between tt and ff_cold
   * - Deskew pair on the buffered lines
     - 0.42 / 0.84
     - 0.42 / 0.84
     - 0.42 / 0.84
     - 0.42 / 0.84, one finger each
     - the pair on the inner lines went with the first stage
   * - Shared PFET
     - 19.68
     - 67
     - 67
     - 66.98 in 34
     - the shared node sags less while a late enable lets the other gate draw
   * - NOR enable PFET, LO NMOS, enable NMOS
     - 6, 2, 1.1
     - 14.3, 7.5, 7
     - 14.3, 7.5, 7
     - 14.32 in 8, 7.5 in 5, 5.2 in 4
     - NOR edges against their wiring; the enable NMOS holds the wrong pulse down, and narrower widens tt more than ff_cold
   * - Latch phase NMOS, phase-gated PFET, enable-gated PFET
     - 3.65, 4.44, 3
     - 7.8, 9.9, 11
     - 7.8, 9.9, 11
     - 11.7 in 6, 10.92 in 6, 12 in 6
     - enable edges against 19 fF of wiring; the phase NMOS pulls the enable low before the LO edge at 85 C (Typical silicon at 85 C)
   * - Latch lift NMOS lvt, from vdd, gated by the setting NOR
     -
     -
     -
     - 3.6 in 2
     - leaves the state with every enable low (Start state); about a third of the phase NMOS
   * - First driver, NMOS lvt / PMOS
     - 2 / 4
     - 2.8 / 9
     - 2.8 / 9
     - 2.8 in 2 / 9 in 6
     - phases fall on time at tt
   * - Second driver, NMOS / PMOS
     - 7.5 / 9.5
     - 9.5 / 16
     - 8.5 / 14
     - 7.5 in 5 / 12 in 8
     - regular-Vt NMOS slows the fall more at tt than at ff_cold; the PMOS sets the gap
   * - Mixer switches, nfet_01v8_lvt
     - 36
     - 28
     - 28
     - 28 in 16
     - lighter load on the drivers; 79.7 ohm at ss_hot, above the plan's 70 ohm, with a lower noise estimate

The present sizes are the power trim of the section on the slow corners. The first resize (shared PFET 67 um, enable NMOS 8 um, latch enable-gated PFET 13.5 um, drivers 3.5 / 11 and 12 / 20 um, 36 um switches) divided at tt and ff_cold on the extraction, but drew 9.22 mA at tt and 4.88 GHz, and the whole front end 21.38 mW in the tran bench at tt. The drivers, the latch's enable-gated PFET and the enable NMOS were then trimmed and the switches cut to 28 um, and the TIA second stages went from 11 to 6 units (see TIA).

With the sizes of the first drawing the drawn core covered 2884 um2 with 508 fF of extracted wiring (``signoff run signoff/lo_core.toml`` in a clean-clone CI run). From ``signoff sim`` of the duty bench on that extraction:

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - Duty %
     - Gap ps
     - Peak mV
     - Divider mA
   * - tt 4.80 GHz
     - 22.87 to 22.97
     - 6.95
     - 1766
     - 8.47
   * - tt 4.88 GHz
     - 22.76 to 22.91
     - 6.93
     - 1752
     - 8.57
   * - tt 4.97 GHz
     - 22.65 to 22.93
     - 6.75
     - 1735
     - 8.67
   * - ff_cold 4.80 GHz
     - 23.74 to 24.02
     - 3.89
     - 2034
     - 9.66
   * - ff_cold 4.97 GHz
     - 23.62 to 23.91
     - 4.19
     - 2028
     - 9.96

Every run gave one pulse of each phase per period, in order. Over 20 fixed-seed samples at ff_cold the least gap is 3.24 ps (duty 23.33 to 24.24 %), so no sample overlaps. The same run on the first-cut schematic overlapped in 19 of 20 samples at 4.80 GHz and 14 of 20 at 4.97 GHz once the estimated wire loads were gone (least gap -3.22 ps), and in none with them (least gap 0.73 ps); over 20 at tt and 4.97 GHz every sample divides with 21.47 to 23.62 % and a least gap of 4.90 ps. The iq bench over 25 samples at tt gives 0.60 deg of sigma. The s11 bench gives -14.06 dB at tt and -12.83 dB at ff_cold. With the first resize the enable loop was 82 ps late at half supply at tt, where division rests on the enable NMOS holding the disabled NOR's wrong pulse at 0.82 to 0.88 V, under half supply, and the enables swung from -0.27 to 1.60 V. Both are the work of the slow corners. The ss corners at 1.62 V still do not divide (see the envelope).

The divider draws 8.57 mA at tt and 4.88 GHz, over its 8.0 mA budget. Of the first resize's 9.2 mA, the LO stages drew 2.66 mA, within their 3 mA budget, the shared PFETs with the NOR outputs and the crowbar of the wrong pulse 2.62 mA, the second drivers 1.55, the latches 1.34 and the first drivers 1.15 mA (a plain ngspice run of the bench's deck with the PMOS supplies split by group). The whole front end draws 19.39 mW at tt in the tran bench with the TIA second stages at 6 units (clean-clone CI run). Each LO pin drives 36.5 um of gate where it drove 5.2 um, and its capacitance and drive power are not measured yet.

Gate resistance
---------------

The kit's MOS models set rgatemod = 0 and the extraction is C only, so no sign-off run sees a finger's poly gate resistance. The duty_gate bench (``dunlin.duty_gate``, a command bench) takes the extracted lo_core from the netlist that signoff hands it, puts each extracted device's gate resistance in series with its gate, and runs the duty deck with that lo_core as its only definition: the deck's include of the schematic lo_core is removed and the assembled deck, with every file it includes, must hold exactly one lo_core, since ngspice keeps the first definition of a name and only warns about a second. A finger of width W and length L fed at one end acts as R = Rs W / (3 L), and fed at both ends as R / 12, with Rs = 48.2 ohm per square, the poly resistance of the default extraction style in the kit's Magic technology file, which the bench reads. The bench reads the fed ends from the generator calls of the Magic script. Where the extraction merges fingers into one device wider than 2 um, it takes the finger count from the schematic's nf and prints a note. It prints the resistors it inserted (gate_resistors) against lo_core's MOS lines (mos_lines) and the largest (gate_resistance_max_ohm), and fails when the two counts differ. The technology file gives 55.8 ohm per square for its high-resistance variants and 42.2 for the low ones. The bench takes 48.2 at every corner, which is 14 % high at ff_cold (low passives). The rows duty_gate and overlap_gate hold its duty and gap at tt and ff_cold at both LO ends.

**The first drawing.** Every device was drawn as nf=1 units of 2.8 to 13.4 um, each gate fed at one end. From ``signoff sim`` of duty_gate on that extraction (114 resistors for 114 MOS lines, the largest 1435 ohm on a 13.4 um finger of a shared PFET):

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - duty_gate
     - duty bench, no gate resistance
   * - tt, 4.80 GHz
     - phase order lost (p0 p180 p90 p270)
     - 22.09 to 22.31 %, gap 10.08 ps
   * - tt, 4.97 GHz
     - phase order lost (p0 p90 p180 p90)
     - 21.79 to 22.02 %, gap 10.36 ps
   * - ff_cold, 4.80 GHz
     - 20.50 to 20.85 %, gap 17.10 ps
     - 23.55 to 23.88 %, gap 4.54 ps
   * - ff_cold, 4.97 GHz
     - 19.95 to 20.28 %, gap 18.76 ps (under the limit)
     - 23.43 to 23.77 %, gap 4.79 ps

The held phase was reached in every run, so the order is lost in the transient. With each of the 114 resistors set to 1 mohm in a copy of the tt runs' netlists, the duty, gap and divider current equal the plain duty bench's to the printed digits, which checks the bench.

**The present drawing.** Every finger is 2 um or less and fed at one end from its gate bar, so the largest resistor is 214 ohm (a 2.0 um finger). From ``signoff sim`` of duty_gate on the present extraction (412 resistors for 412 MOS lines):

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - duty_gate
     - duty bench, no gate resistance
   * - tt, 4.80 GHz
     - 20.82 to 22.18 %, gap 12.43 ps
     - 21.06 to 22.37 %, gap 11.64 ps
   * - tt, 4.97 GHz
     - 20.61 to 22.58 %, gap 10.35 ps
     - 20.98 to 22.87 %, gap 9.21 ps
   * - ff_cold, 4.80 GHz
     - 24.20 to 24.69 %, gap 1.78 ps
     - 24.23 to 24.71 %, gap 1.69 ps
   * - ff_cold, 4.97 GHz
     - 24.08 to 24.60 %, gap 2.10 ps
     - 24.13 to 24.63 %, gap 1.95 ps

The gate resistance narrows the phases by up to 0.4 % of duty, where it cost the wide-finger drawing its division at tt. The resistors leave out the poly between each finger and its bar and the bar itself between contacts, both short beside the finger.

**The LNTA.** The model's LNTA deck puts each device's gate resistance in series with its gate, from its W, L and nf, with every finger fed at both ends, as the LNTA's drawing will be: 5.36 ohm for the NMOS (20 fingers of 4 um) and 1.07 ohm for the PMOS (100 fingers of 4 um). The model prints the resistors' share of the noise factor (nf_gate_share), their output noise over the source's at 290 K: 0.029 at tt and 0.027 at ff_cold, under 0.1, so the fingers stay. Counting the gain that the resistors take, which raises the later shares, F rises by 0.067 at tt. The estimate rose from 5.38 to 5.46 dB at tt and from 3.77 to 3.85 dB at ff_cold (``signoff sim`` of the model bench before and after). Fed at one end, the same fingers give a share of 0.119 and 5.71 dB at tt, so the drawing must feed both ends. Lg's 14 ohm loss gives 0.29 of the source's noise, ten times the gate resistors.

Start state
-----------

**The fault.** With every enable low and the LO running, each NOR output is the inverse of its own enable while its LO line is low, so in every half period two NOR outputs rise together (nor0 with nor180, nor90 with nor270). They drive one latch's set and reset at once and pull both its enables to ground, while the other latch is released; half a period later the roles swap. On the narrow-finger drawing at tt the released enables reached only 0.60 to 0.66 V before they were pulled down again, under the level where the NOR enable devices begin to cut the next pulses, so no difference between the two sides of a latch outlived a period: p0 pulsed with p180 and p90 with p270 on every LO cycle (plain ngspice run of the duty deck on that extraction at tt, 4.97 GHz, enables set low by .ic, LO running from the first instant). The same deck with 200 ps of static LO before the first edge divided, because latch A resolved in that time. At ff_cold the enables rise fast enough, and every start divided. An LO pause with both pins high makes every NOR output the inverse of its enable and leads to the same state.

**The bench.** The start bench (benches/start.sp) starts the whole circuit with every enable low by .ic and the LO running from the first instant, runs 16 ns, and takes the phases of the last 8 ns through the order check and duty measure of the post step (``python3 -m dunlin.post start``), which refuses a record without one pulse of each phase per output period in order. Its parameters add a supply ramp from 0 V with the LO buffer on the ramping rail (tramp) and a pause with both LO pins held high from 3 ns (pause). The project rows start_duty, start_gap, pause_duty and pause_gap hold duty and gap at tt and ff_cold at both LO ends, the pause lasting 2 ns. On the narrow-finger drawing all four rows gave no value at tt, at both LO ends (order p0 p180 p90 p270), and at ff_cold the held-phase figures, 23.86 to 24.41 % with 2.87 ps of gap (``signoff sim`` of the start bench on that drawing).

**Trials.** Each trial added devices by hand to the narrow-finger extraction, and each was run as plain ngspice from the duty deck at tt: from every enable low with the LO from the first instant, from the held phase, and through a 2 ns pause with both pins high from 3 ns. The duty is the least phase's from the held phase at 4.97 GHz, against 20.87 % with nothing added.

.. list-table::
   :header-rows: 1

   * - Added to each latch side
     - From every enable low
     - Least duty, %
   * - PFET on e0 alone from vdd, gated by e180, 0.42 to 2 um
     - another lasting order (p0 p270 p90 p180); 2 um left it after 9 ns with p0 at 16.2 %
     -
   * - series NMOS under each set NMOS, gated by the first driver of the other NOR, 7.8 or 15.6 um
     - lost the order from the held phase too
     -
   * - NMOS from each NOR output of a pair to ground, gated by the other (nor0 with nor180), 1 um; 2 um
     - divides; lost the order
     - 17.99
   * - the same gated by the other phase (p180), 1, 2 and 4 um
     - no start at 1 um, order lost at 2 and 4 um
     -
   * - latch PFETs 1.5 and 2 times wider
     - order lost
     -
   * - one PFET gated by the other enable in place of the stack; the same at 0.6 of its width
     - order lost from the held phase too; divides
     - 17.64
   * - PFET from vdd to the enable, gated by the first driver of the NOR that sets it, 1, 1.5, 2, 4 and 8 um
     - divides from every start state; 1 um leaves the pause only after about 6 ns
     - 20.58, 20.33, 20.03, 18.43, 13.14
   * - the 1.5 um PFET drawn (first driver nets 4 to 7 fF heavier)
     -
     - 15.77 (``signoff sim`` of the duty bench)
   * - the PFET gated by its own inverter from the NOR, or from the phase, 2 um
     - divides; from the phase it had not left the pause's state when the 12 ns run ended
     - 20.29, 19.65
   * - NMOS from vdd gated by the phase that sets the enable (p90 for e0), 1, 2 and 4 um
     - 1 um no start; 2 and 4 um divide
     - 20.73, 20.58
   * - diode-connected PFET from that phase, 1 to 3 um
     - no start
     -
   * - NMOS from vdd gated by the NOR output that sets the enable (nor90 for e0), 1, 2 and 4 um
     - 1 um had not left the pause's state when the 12 ns run ended; 2 and 4 um divide from every start and pause
     - 21.76, 21.55, 20.94

The PFETs lift the enable to vdd whenever their gate dips, and the first driver dips with the disabled NOR's wrong pulse (up to 942 mV at tt), so they also fight the enable that is being pulled down. The NMOS from vdd stops about a threshold under its gate and pulls hardest while the enable is low, so the wrong pulse, which peaks under 1 V, lifts the enable little.

**The mend.** Each latch side has an nfet_01v8_lvt from vdd to its enable, first drawn at 2 um in one finger and now 3.6 um in two (see Typical silicon at 85 C), gated by the NOR output that sets that enable high: nor90 lifts e0, nor270 lifts e180, nor0 lifts e270 and nor180 lifts e90. In normal operation it lifts the enable that must rise in the same half period, so the latch's rise starts with the NOR's instead of after the other enable has fallen. In the state with every enable low it lifts both enables of the latch whose NOR outputs are both high, against the set NMOS, so they no longer start each release from ground, and the state does not last. The drawing adds the lift in the NMOS band of each latch half, with its vdd strip on a vdd track under the others that a column from a vdd strip of the stack PFET joins to the rail; lo_core grew from 3665 to 4101 um2 and its wiring from 561 to 602 fF (``signoff run signoff/lo_core.toml``, DRC and LVS clean). On that extraction the enable loop's half-supply slack at tt is -47.8 and -53.8 ps at 4.80 and 4.97 GHz (-85.1 and -87.9 ps before), the enables reach their rails within 110 to 134 mV (235 to 273 before), and the divider draws 8.03 and 8.20 mA (8.21 and 8.39 before). The added wiring cost 1.7 % of duty at tt (least phase 19.88 % at 4.97 GHz, against 21.55 % with the lift added by hand). The NOR enable NMOS, no longer needed so wide to hold the smaller wrong pulse, went from 7 to 5.2 um (1.3 um fingers); on the extraction with the lift, 0.85 and 0.7 times its width moved the least phase at tt by +0.6 and +1.1 % and the widest at ff_cold by +0.1 % each, against about 1.5 times as far at tt as at ff_cold for the drivers.

From ``signoff sim`` on the present extraction, with the 3.6 um lift and the 11.7 um latch phase NMOS:

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - start bench, duty %, gap ps
     - duty bench, duty %, gap ps
     - Wrong pulse mV
   * - tt, 4.80 GHz
     - 21.89 to 23.14, 8.63
     - 21.89 to 23.14, 8.62
     - 849
   * - tt, 4.97 GHz
     - 22.55 to 24.19, 4.12
     - 22.55 to 24.19, 4.12
     - 913
   * - ff_cold, 4.80 GHz
     - 23.68 to 24.18, 4.15
     - 23.68 to 24.18, 4.15
     - 278
   * - ff_cold, 4.97 GHz
     - 23.61 to 24.12, 4.27
     - 23.61 to 24.12, 4.27
     - 350

The start and pause runs give the held-phase figures, so the divider reaches the same state from every start. Plain ngspice runs of the duty deck on the present extraction, each judged by the order check and duty measure over the last 4 ns of 12 ns, divided in order from all 16 start states of the four enables at tt and 4.97 GHz, and from every enable low with five fixed-seed mismatch samples there (22.05 to 25.52 % duty, least gap 0.48 ps). With the 2 um lift the gap at ff_cold had fallen from 2.87 to 1.69 ps; the present drawing gives 4.15 ps.

In the clean-clone CI run of the drawing with the 2 um lift the iq bench gave a sigma of 0.79 deg and a mean of +1.77 deg over its 25 samples at tt (0.87 and +0.85 deg before), and the model +1.43 deg without mismatch (+0.75 deg before); which of the lift's couplings raised the mean was not located. The front end drew 18.57 mW at tt (18.89 mW before), and every other row held where it held.

**Supply ramp.** ``make restart`` runs the start bench with a 1 us supply ramp from 0 V, the LO buffer on the ramping rail, at 4.97 GHz at tt, ff_cold and two fixed-seed mismatch samples at tt, each on one core. Its first runs, and a run of the same deck on the narrow-finger drawing, stopped at the end of the ramp with timestep too small: 1 us is 4970 LO periods, so the supply's corner fell on an LO edge. The ramp now ends a quarter LO period later, which leaves the CI runs (no ramp) unchanged. On the present drawing ``make restart`` ran its runs at tt and ff_cold and its first mismatch sample to their end, judged by the start bench's post step over 8 to 16 ns after the ramp; its second mismatch sample was not run to its end. The runs of the drawing with the 2 um lift were plain ngspice runs of the decks that signoff wrote, with a 5 ps step limit in place of 2 ps to fit the time left.

.. list-table::
   :header-rows: 1

   * - Run, 1 us ramp, 4.97 GHz
     - 8 to 16 ns after the ramp
   * - present drawing, tt (``make restart``)
     - divides in order, 22.23 to 23.89 %, gap 4.87 ps
   * - present drawing, ff_cold (``make restart``)
     - divides in order, 23.59 to 24.09 %, gap 4.30 ps
   * - present drawing, tt, mismatch sample 1 (``make restart``)
     - divides in order, 22.29 to 24.84 %, gap 0.35 ps
   * - present drawing, tt, mismatch sample 2
     - not run to its end
   * - 2 um lift, tt
     - divides in order, 20.59 to 22.53 %, gap 10.05 ps
   * - 2 um lift, ff_cold
     - divides in order, 24.15 to 24.66 %, gap 1.77 ps
   * - 2 um lift, tt, mismatch sample 1
     - divides in order, 21.02 to 23.01 %, gap 7.50 ps
   * - 2 um lift, tt, mismatch sample 2
     - divides in order, 21.68 to 23.20 %, gap 8.75 ps
   * - narrow-finger drawing, tt
     - no division: p0 pulses with p180 (order p0 p180 p90 p270); the post step refuses the record at a repeated time point, and the order is read with that point dropped


Typical silicon at 85 C
-----------------------

**The fault.** Typical silicon at 85 C lies inside the specification's ranges but at no sign-off corner. There, at 1.80 V, the drawing with the 2 um lift NMOS gave 17.39 to 19.35 % duty at 4.97 GHz and 19.48 to 20.96 % at 4.80 GHz, under the 20 % limit, with the phases peaking at 1.38 to 1.52 V (``signoff sim`` of the duty bench at tt with the temperature set to 85 C). The project rows duty_typical_hot and overlap_typical_hot now hold duty and gap there at both LO ends.

**Cause.** The NOR outputs were not the narrow part. At 4.97 GHz and 85 C each NOR output stayed above half supply for about 102 ps, a quarter of the output period, but peaked at 1.61 V, and the phases after the two drivers stayed above half supply for only 71 to 79 ps. The enable that lets a NOR rise is pulled low by the latch's phase NMOS (MN_e0_a and its copies), and at 85 C it was still falling when the LO line fell: e0 crossed 0.9 V 1.9 ps after lon_buffered did. The NOR output therefore rose on its enable, late and slowly, and its width fell from 101.7 ps at 0.9 V to 83.5 ps at 1.1 V and 62.5 ps at 1.3 V. The first driver switches above half supply, since its 2.8 um NMOS against a 9 um PMOS keeps the disabled NOR's wrong pulse (up to 0.96 V at 85 C) out of the phases, so it cut the pulse where the slow rise cost most, and the second driver cut it again (plain ngspice runs of the duty deck on that extraction, waveforms of nor0, e0 and lon_buffered).

**Trials.** Each trial scaled the fingers of one device kind in a copy of that extraction, without redrawing, and ran the duty deck as plain ngspice at tt and 85 C and at ff_cold. The table gives the least phase at tt, 85 C and 4.97 GHz and the widest at ff_cold and 4.80 GHz, where the limits were nearest, against 17.38 and 24.76 % with nothing changed:

.. list-table::
   :header-rows: 1

   * - Change
     - Least duty, tt, 85 C, %
     - Widest duty, ff_cold, %
   * - second driver PFET 1.3 times wider
     - 19.74
     - 26.78
   * - second driver NMOS 0.75 times
     - 21.12
     - 26.69
   * - second driver NMOS lvt
     - 15.79
     - 23.46
   * - second driver NMOS lvt, first driver NMOS 1.2 times
     - 20.22
     - 25.25
   * - first driver NMOS 1.3 times
     - 23.73
     - 27.25
   * - first driver NMOS regular Vt, 1.5 times
     - 21.57
     - 26.18
   * - first driver PFET 0.8 times
     - 23.36
     - 27.14
   * - NOR enable PFET or shared PFET 1.2 times, NOR LO NMOS 0.8 times
     - 28.2, 38.0, 45.0: the wrong pulse passes
     - 26.70, 26.56, 27.51
   * - lift NMOS 2 and 3 times
     - 16.36, 14.27
     - 24.77, 24.75
   * - latch PFETs 1.3 times
     - order lost
     - 24.29
   * - latch phase NMOS 1.3, 1.5 and 2 times
     - 21.52, 22.37, 22.92
     - 24.51, 24.31, 23.85

Every driver change moves tt at 85 C only 1.2 to 3.0 times as far as ff_cold, while the limits ask for a move of 2.6 % at tt at 85 C against 0.24 % of room at ff_cold. The latch's phase NMOS moves the two the opposite way: its enable falls before the LO edge, so the NOR rises on the edge, and at ff_cold, where the enable was already early, the stronger pull-down narrows the phase a little. From 1.5 times it widens tt at 27 C and 4.97 GHz past 25 % (25.37 % at 1.5 times).

**The mend.** The latch's phase NMOS went from 7.8 um in 4 fingers to 11.7 um in 6 fingers of 1.95 um. The first redraw, at 9.75 um in 5 fingers with the 2 um lift, gave 20.67 to 22.75 % at tt and 85 C, but from every enable low at tt and 4.97 GHz p0 pulsed with p180 again (start bench), because the stronger pull-down outweighed the lift. The lift keeps its ratio to the pull-down: 2.5 um divided from that start on a copy of the extraction and 3 um with margin, and the drawn lift is 3.6 um in two fingers of 1.8 um, about a third of the 11.7 um pull-down. Its two fingers sit about one enable strip, and both vdd strips rise to the lift's vdd track. lo_core covers 4092 um2 (4101 before), DRC and LVS are clean, and the layout fault is still caught (``signoff run signoff/lo_core.toml``).

From ``signoff sim`` on the redrawn extraction:

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - Duty %
     - Gap ps
     - Loop slack at half supply ps
     - Divider mA
   * - tt, 4.80 GHz
     - 21.89 to 23.14
     - 8.62
     - -33.3
     - 8.14
   * - tt, 4.97 GHz
     - 22.55 to 24.19
     - 4.12
     - -37.9
     - 8.31
   * - tt, 85 C, 4.80 GHz
     - 21.59 to 22.92
     - 9.52
     - -33.1
     - 8.39
   * - tt, 85 C, 4.97 GHz
     - 21.41 to 23.18
     - 8.23
     - -38.5
     - 8.55
   * - ff_cold, 4.80 GHz
     - 23.68 to 24.18
     - 4.15
     - -1.8
     - 9.63
   * - ff_cold, 4.97 GHz
     - 23.61 to 24.12
     - 4.27
     - -4.7
     - 9.88
   * - ss_hot, 1.98 V, 4.80 GHz
     - 21.53 to 23.06
     - 8.89
     - -35.4
     - 9.17
   * - ss_hot, 1.98 V, 4.97 GHz
     - 21.31 to 23.38
     - 7.39
     - -41.1
     - 9.34

The start and pause rows give these figures at tt and ff_cold. With each finger's gate resistance (duty_gate) the duty is 21.77 to 24.12 % at tt and 23.61 to 24.18 % at ff_cold. The gap at ff_cold now meets the plan's 3 ps budget, and the phases at ss_hot and 1.98 V lie within the limits, where the envelope of the narrow-finger drawing gave 16.3 to 19.4 %.

The phases still differ from one another by up to 2.0 % at tt: p0 is the narrowest and p90 the widest. In a copy of the extraction, capacitors to ground that gave each phase, driver, NOR and enable net the load of its heaviest sibling cut the spread at tt and 4.97 GHz only from 1.95 to 1.68 %, so most of it comes from the couplings between nets, as the I/Q error does (lo_core_iq_offset). Mismatch widens it: over four fixed-seed samples of the start bench at tt and 4.97 GHz the duty spans 21.41 to 25.10 %, and one sample overlaps by 0.38 ps, where the drawing before gave 19.20 to 24.35 % and a least gap of 3.22 ps on the same samples (``signoff sim --samples 4``). The duty rows take no mismatch. Between the least phase (tt at 85 C, 21.41 %) and the widest (tt at 27 C, 24.19 %) the window keeps 1.4 and 0.8 % of margin, less than four samples already take.

In the clean-clone CI run of the present drawing the iq bench gives a sigma of 0.91 deg and a mean of +1.92 deg over its 25 samples at tt (0.79 and +1.77 deg with the 2 um lift), and the model +1.26 deg without mismatch (+1.43 deg before). The wider phases raise the model's gain at tt from 36.92 to 37.41 dB and lower its noise estimate from 5.75 to 5.66 dB, the front end draws 18.77 mW at tt (18.57 mW before), and every other row holds where it held.

LNTA
----

The LNTA is sized by ``make search`` (``dunlin.search``). The search sweeps nfet_01v8 and pfet_01v8 in ngspice under the same start-up file as the benches, and takes a 3 by 3 terminal admittance per bias point from .ac, so Cgb and the gate-drain feedback are in the match. It evaluates the noise factor and required gm of Thijssen et al., Section III-B, equations (7) and (8), extended with Cpad, Cesd, the gate parasitic, gds, drain capacitance, Cc and the mixer's RF input, and keeps S11 below -12 dB over the band with Cgs moved by 10 % either way, with and without an estimated 100 fF of layout capacitance at rfg.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - NMOS
     - nfet_01v8, W 80 um, L 0.15 um, 20 fingers of 4 um
     - mirror ratio 20 to the 4 um vbn diode; least current that meets every target
   * - PMOS
     - pfet_01v8, W 400 um, L 0.15 um, 100 fingers
     - gm 11.7 mS beside the NMOS 12.9 mS at the shared current
   * - Lg, Lsn, Lsp
     - 9.25 nH, 1.5 nH, 2.5 nH, Q = 10
     - input match; every inductor 10 nH or less
   * - Gate coupling and Cc
     - cap_mim_m3_1, two 22 by 22 um units each (1.96 pF)
     - about 2 pF for Cc, so the ripple current through it stays small
   * - Gate resistors
     - res_high_po 0.35 um: 21.9 kohm (NMOS, from vbn), 43.7 kohm (PMOS, from the drains)
     - above the 10 kohm and 20 kohm floors

The search predicts a worst S11 of -12.15 dB at tt and 46.8 mS of RF current through Cc per available input volt (43.2 mS into the mixer with the layout estimate). The s11 bench measures S11 and the Cc branch current at 2.44 GHz in the held phase, in the sign-off run of ``make test``:

.. list-table::
   :header-rows: 1

   * - Corner
     - s11_db
     - gm_ms
   * - tt
     - -13.80
     - 46.0
   * - ss_cold
     - -15.82
     - 38.2
   * - ss_hot
     - -14.71
     - 39.4
   * - ff_cold
     - -12.75
     - 56.8

The predicted and measured Gm at tt differ by 0.15 dB. S11 at tt is 0.2 dB above the -14 dB budget and every corner meets the -10 dB limit. An earlier whole-circuit run with the first-cut divider and mixer read -15.46 dB at tt. The LNTA draws 0.93 mA at tt. The NMOS runs at 11.7 uA/um where its 4 um diode runs at 10 uA/um, because its drain sits higher (DIBL).

**Search with the drawn switch.** The search first modelled the mixer input as a 70 ohm switch of 80 fF. A block deck of one 36 um switch (gate at 1.62 V, channel at vcm) gives 60.7 ohm and 92 fF at ss_hot with one switch on and three off, and 35.9 ohm and 84 fF at tt (``dunlin.noise``, schematic). With those constants the search's model of the present LNTA no longer passes its own -12 dB screen over Cgs spread and layout capacitance, and ``make search`` at tt picks a slightly larger LNTA:

.. list-table::
   :header-rows: 1

   * - tt
     - Worst S11, search screen
     - S11 at the bench's conditions
     - Gm through Cc
   * - s11 bench, present LNTA (``signoff sim`` s11, schematic)
     -
     - -13.80 dB
     - 46.0 mS
   * - search model, present LNTA, 70 ohm switch
     - -12.15 dB
     - -15.25 dB
     - 46.8 mS
   * - search model, present LNTA, 36 um switch
     - -11.67 dB
     - -14.61 dB
     - 47.8 mS
   * - search pick with the 36 um switch
     - -12.08 dB
     - -15.90 dB
     - 52.0 mS

The new pick is an NMOS of 88 um (22 fingers), the same 400 um PMOS, Lg 9.00 nH, Lsn 1.00 nH and Lsp 2.25 nH at 1.03 mA. It is not adopted: the present LNTA meets the S11 limit at every corner on the bench (worst -12.75 dB at ff_cold), and the search screens the match only at the worst-corner switch resistance, where ff_cold, with 24 ohm switches, has the poorest match on the bench.

TIA
---

Each TIA is a fully differential two-stage Miller OTA with RF and CF feedback and a 20 pF differential input capacitor. The droop, noise and current figures in this section and the next come from plain ngspice runs of the whole-circuit schematic at the named corner, not from a sign-off bench.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Input pair
     - pfet_01v8_lvt, W 60 um, L 0.5 um, 6 fingers, bulk at its tail
     - weak inversion for gm; L 0.5 um keeps 167 mV of margin at ss_hot
   * - PMOS sources
     - pfet_01v8_lvt units of W 20 um, L 1 um from vbp; tail 10 units (200 uA), second stage 6 units each (11 in the first cut, cut for power once the divider was sized on its extraction), CMFB tail 4 units
     - one unit matches the vbp diode
   * - First-stage loads
     - nfet_01v8, W 12 um, L 4 um
     - large area for low 1/f noise
   * - Second stage
     - nfet_01v8, W 40 um, L 0.15 um, 8 fingers
     - wide, so the first-stage level stays low and the input pair keeps headroom at ss_hot
   * - Compensation
     - cap_mim_m3_1 30 by 30 um (about 1.8 pF) with a res_high_po nulling resistor
     - phase margin at every corner
   * - RF, CF
     - res_high_po W 1 um, L 15 um (5.2 kohm); cap_mim_m3_1 67 by 67 um
     - feedback pole 3.9 MHz at tt and 3.0 MHz at ss_hot, droop at 1 MHz 0.25 dB and 0.41 dB
   * - Input capacitor
     - two cap_mim_m3_1 70 by 70 um in opposite orientations (20 pF)
     - holds the inputs down at RF and the LO harmonics; symmetric plates
   * - CMFB
     - res_high_po sense of 45 kohm per side with a bypass capacitor, pfet_01v8_lvt pair W 8 um, L 1 um
     - continuous time; pair size balances offset against common-mode phase margin

The second-stage sources were cut from 11 units for the power row once the divider was sized on its extraction. The out-of-band IIP3 falls with them, because the blockers' current through CF and RF takes a larger share of a smaller output stage (``signoff sim`` of tran and iip3 at tt, extracted lo_core, trimmed divider):

.. list-table::
   :header-rows: 1

   * - Second-stage units
     - Supply power
     - IIP3
   * - 4 (clean-clone CI run)
     - 19.06 mW
     - -13.5 dBm
   * - 6 (chosen)
     - 19.39 mW
     - -10.1 dBm
   * - 8
     - 19.72 mW
     - -7.0 dBm

Six units keep 0.6 mW of margin on the power row and meet the stretch IIP3 row. At 6 units the differential phase margin is 80.0 deg or more at every corner (clean-clone CI run).

The reference half of the CMFB pair feeds its current into the two first-stage outputs. In the latched state (outputs at vdd, input pair and loads off) that current alone lifts the first-stage outputs and turns the second stage on, so the outputs settle in about 120 ns. The startup bench starts one run in exactly that state.

The 0 V sources vprobe_p and vprobe_n between the second-stage drains and the outputs are loop-gain probes for the stability bench (Tian's method, run once in antiphase for the differential loop and once in phase for the common mode). They are plain wires in normal operation. In phase, the return ratio at the probes passes through the CMFB loop and the output stage's Miller loop together, and the bench takes its margin at the last unity crossing: at tt for TIA I the ratio is 54.1 dB at 1 kHz, its phase passes 180 deg near 16 MHz with 19 dB of magnitude, and it crosses unity at 188 MHz with 93.7 deg (a plain ngspice run of the stability deck of the clean-clone CI run, printing the return ratio point by point). Over the four corners that run's last crossings lie at 166 to 349 MHz with 77.3 to 93.7 deg. That figure does not describe the CMFB loop, whose margin is not measured (tia_cmfb_margin on the pending list); the plan is a deck that breaks the loop at the gate of the CMFB sense device XM10, with the differential loop closed.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from block .noise runs. The first estimate below ran before the drawn core, from a command of its own on the schematic, with ideal switch windows; the model bench (next section) has taken it over with the measured windows. The LNTA with its external network and 50 ohm source is loaded at rfmix by the running mixer's equivalent impedance. One TIA sees the mixer's baseband source impedance, and one switch gives its resistance. The OTA's input noise is scaled by the noise gain that the commutated rfmix capacitance sets at the TIA input, the other TIA's share is added through its coupling gain, and the source's share is taken at 290 K whatever the bench temperature. The effective duty is taken as 0.20, the first cut's figure at tt, because the divider does not divide at ss. It moves the estimate by about 0.03 dB between 0.17 and 0.20.

.. list-table::
   :header-rows: 1

   * - Share of the noise factor
     - tt
     - ss_hot
   * - LNTA (LNTA alone)
     - 0.724 (2.37 dB)
     - 0.944 (2.89 dB)
   * - LNTA noise folded from 3 and 5 times the LO
     - 0.064
     - 0.078
   * - Switches (35.9 and 60.7 ohm)
     - 0.094
     - 0.196
   * - OTA (noise gain 5.58 and 6.19)
     - 0.900
     - 1.649
   * - Feedback resistors
     - 0.034
     - 0.051
   * - Other TIA (coupling gain 3.32 and 3.56)
     - 0.319
     - 0.546
   * - DSB noise figure, estimate
     - 4.96 dB
     - 6.50 dB

ss_cold reads 5.53 dB and ff_cold 3.59 dB. Both corners are under 7 dB, so no current moved before drawing. With the drawn core's 28 um switches and the TIA second stages at 6 units the estimate read 4.85 dB at tt and 6.38 dB at ss_hot (the same command, ideal 0.20 windows). The OTA dominates, chiefly its first-stage loads and then its input pair. A scratch transient of the LNTA and four switches driven by 30 ps pulses agreed with the commutated resistance at the TIA input (1932 against 2161 ohm at tt) but gave a stronger coupling from the other TIA. With the transient's admittances the estimate reads 5.66 dB at tt and 6.95 dB at ss_hot, so the model bench takes its windows from a transient of lo_core. Larger switches do not help, because a lower switch resistance raises the OTA noise gain (28 um gives 6.40 dB, 48 um 6.71 dB at ss_hot). Scaling the TIA first stage and its CMFB by 1.5 gives 5.74 dB at ss_hot for about 0.5 mW. These trials ran on copies of the netlist and no schematic changed.

Model
-----

The model bench (``dunlin.model``, bench ``model``) takes every parameter from block simulations of its own run at the corner it is given, through signoff's header and netlist, so lo_core is its C-only extraction and the other blocks are schematics. It prints the conversion gain at 1 MHz (model.cg_db), the DSB noise figure referred to a 290 K source (model.nf_db, an estimate), the I/Q phase error of the phase waveforms, the gain from vdd to the differential baseband, and the parameters behind them.

.. list-table::
   :header-rows: 1

   * - Step
     - Block simulation
     - Gives
   * - Phases and supply
     - whole circuit, held-phase .op and .ac from vdd at 1 MHz, then 6 ns of transient with the LO from 1 ns
     - phase waveforms of lo_core under its switch and TIA load, pulse top, I/Q error, supply gain
   * - Switch
     - one switch of the mixer's size, channel at vcm, .op and .ac at the pulse top, .dc of its gate
     - R_sw, threshold, channel conductance against gate voltage
   * - Windows
     - none; each phase waveform mapped through the conductance curve over its value at the pulse top, the last two output periods averaged on 4096 points
     - s_k(t), the window of each switch
   * - LNTA
     - LNTA with each device's gate resistance (see Gate resistance), the external network and the 50 ohm source, four switches off, .ac at f_bb and at n f_LO plus and minus f_bb to the 40th harmonic
     - Z_rf at every harmonic, the Norton current J into rfmix, the transfers to the current through Cc
   * - Commutator
     - none; the rfmix node solved in harmonics of the LO with the windows, R_sw and Z_rf
     - short-circuit port currents c per unit J, port admittances Y (Y_II, Y_QI)
   * - TIA
     - one TIA with 1 pF loads and the commutated source resistance 1 / Re(Y_II), .ac at the offset and over 10 kHz to 2 GHz, .noise
     - own input impedance Z_in and transimpedance Z_T0, output noise
   * - Noise
     - the LNTA again, loaded by the running mixer's resistance, .noise at f_LO, 3 f_LO and 5 f_LO
     - LNTA noise with its gate resistors, the source taken at 290 K; the gate resistors' share (nf_gate_share)

The gain follows from i_TIA = -(1 + Y Z_in)\ :sup:`-1` c J and v_out = Z_T0 i_TIA for both TIAs at once, so the other TIA's coupling through rfmix is in it, and the outputs go through the same rotating-phasor fit as the tran bench. The windows carry the finite edges and the switch threshold, and the switches' thermal noise enters through sqrt(s_k), since a time-varying conductance g makes current noise of density 4kTg.

Figures of the model bench in the clean-clone CI run of this release (narrow-finger lo_core extracted, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - Conversion gain at 1 MHz (cg_db)
     - 36.60 dB
     - 40.23 dB
   * - DSB noise figure, estimate (nf_db)
     - 5.76 dB
     - 3.81 dB
   * - LNTA alone (nf_lnta_db)
     - 2.45 dB
     - 2.04 dB
   * - LNTA gate resistors' share of the noise factor (nf_gate_share)
     - 0.030
     - 0.027
   * - Current through Cc, running mixer, per available volt (gm_ms)
     - 30.4 mS
     - 53.3 mS
   * - Current into the held switch (gm_held_ms)
     - 45.4 mS
     - 56.6 mS
   * - LNTA Norton current into rfmix (norton_ms)
     - 53.3 mS
     - 64.5 mS
   * - Port current per unit J (mixer_factor)
     - 0.130
     - 0.189
   * - Window fundamental, 2 abs(a_1) (window_factor)
     - 0.166
     - 0.252
   * - Mean of the window (effective_duty)
     - 0.084
     - 0.131
   * - Pulse top
     - 1.575 V
     - 1.961 V
   * - Switch resistance at the pulse top
     - 74.6 ohm
     - 33.1 ohm
   * - TIA transimpedance Z_T0 at 1 MHz
     - 10.1 kohm
     - 8.66 kohm
   * - TIA own input impedance at 1 MHz
     - 185 ohm
     - 128 ohm
   * - Commutated source resistance, 1 / Re(Y_II)
     - 2989 ohm
     - 2307 ohm
   * - Coupling from the other TIA, abs(Y_QI)
     - 130 uS
     - 262 uS
   * - OTA noise gain
     - 4.44
     - 4.71
   * - Wiring at rfmix inside the drawn core, read from its extraction
     - 31.0 fF
     - 31.0 fF
   * - Gain from vdd to the baseband, held phase
     - -23.4 dB
     - -26.2 dB
   * - I/Q phase error, no mismatch
     - +0.75 deg
     - +0.18 deg

The narrow-finger drawing's phases peak lower at tt (1.575 V against 1.755 V), so the switch windows are shorter and the switches conduct at 74.6 ohm against 50.0 ohm, and the gain at tt fell by 1.9 dB against the wide-finger drawing with the LNTA's gate resistance (38.48 dB, ``signoff sim`` of the model bench), and the estimate rose from 5.46 to 5.76 dB. The agree bench at tt reads 17.34 dB on the model and 17.35 dB on transistors at 20 MHz.

At ss_cold and ss_hot the model stops at its first step, because the divider does not divide there, so cg and nf stay pending at those corners. The first estimate at ss_hot, with ideal 0.20 windows, read 6.38 dB.

**The gain equation's missing term (T3, V5).** The ripple bench's equation, the held-phase Gm times the fundamental of conductance-share weights times half the transimpedance, read 37.2 dB at tt against 38.7 dB from the tran bench. It has two errors of opposite sign. The held-phase Gm sees one switch on into a 20 pF input capacitor, about 50 ohm, and gives 45.5 mS, while the running mixer loads rfmix with about 146 ohm, so only 39.2 mS flows through Cc. The weights, on the other hand, count the current in the gaps between the narrow conductance windows as lost (a mean window of 0.114 at tt, because a switch conducts fully only near the top of its phase). In fact rfmix's capacitance (Cc's far side, four switches and the wiring) holds that charge and hands it to the next switch, so the ports collect the current through Cc almost whole. Solved in harmonics, the I port receives 0.230 of the current through Cc (0.168 of the LNTA's Norton current of 53.7 mS), close to the 0.225 of ideal 25 % windows, where the weights gave 0.16 to 0.17 (effective duty 0.167 to 0.183 in a 20-sample ripple run at tt). Together, 39.2 mS at 0.230 against 45.5 mS at 0.17, the gain rises by 1.3 dB, and the model reads 38.91 dB at tt. The model's Gm of 39.2 mS at 1 MHz and 39.4 mS at 20 MHz stands beside 37.1 mS that the transistors put through Cc in the agree bench's record at tt (the current from the voltage across Cc over the 100 ns record, at 2.44 GHz). The model carries the 43.5 fF of wiring at rfmix that it reads from the extraction of lo_core. Without it the model read 0.17 dB higher at 20 MHz and 0.35 dB lower in noise figure at tt (runs of the model and agree benches under ``signoff sim``). The remaining 0.5 dB difference in the current through Cc is not located.

**Agreement.** The agree bench (``dunlin.agree``) runs the whole circuit on transistors with the extracted lo_core for 350 ns, a 2.44 GHz tone at -50 dBm against a 4.84 GHz LO, both from 2 ns, and fits I + jQ over the 100 ns from 250 ns as one rotating phasor at 20 MHz. The model runs its blocks at a 2.42 GHz LO and a 20 MHz offset and synthesizes the same record. The tone is switched on at 2 ns and off at 600 ns in a complex envelope about the LO, the envelope's spectrum is multiplied by the model's transfer at each offset (2000 points, 0.5 ns apart), and the record from 250 to 350 ns goes through the same fit. Both records therefore hold the same settling.

From the agree bench in the clean-clone CI run of this release (extracted lo_core, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Figure at 20 MHz
     - tt
     - ff_cold
   * - Transistors, conversion gain
     - 18.93 dB
     - 23.98 dB
   * - Model, synthesized record through the same fit
     - 19.18 dB
     - 24.37 dB
   * - Model, steady state
     - 19.17 dB
     - 24.36 dB
   * - Error (agreement row, 1.5 dB max)
     - 0.25 dB
     - 0.38 dB
   * - Current through Cc per available volt, transistors
     - 37.1 mS
     - 50.9 mS
   * - The same, model
     - 39.4 mS
     - 56.1 mS

The settling that both records hold moves the fit by about 0.01 dB. The model reads high at both corners, by less than its current through Cc reads high (0.52 and 0.85 dB), so the model's ports collect a slightly smaller share of that current than the transistors' do. Before the model carried the extracted wiring at rfmix, the errors were 0.42 dB at tt and 0.54 dB at ff_cold (``signoff sim`` of the agree bench).

Planted in the LNTA, Cc drawn as one 2.2 um MIM unit instead of two 22 um units takes the model's gain to 14.1 dB at tt (``signoff sim`` of the model on a patched copy). The fault ``cc_one_small_unit`` is aimed at the project row cg_tt, the model's gain at the typical corner, and the faults check of the CI run catches it, beside the TIA Miller fault and the layout fault.

**I/Q error of the drawn core.** The model's phases give an I/Q error of -1.13 deg at tt with no mismatch, and the iq bench's samples sit near the same value (-1.41 and -1.09 deg in a 2-sample run). The same 2-sample run on the lo_core schematic gives -0.01 and 0.48 deg. The drawn core therefore adds a systematic error of about -1.2 deg (1.4 ps at 2.44 GHz) between the I and Q slices. The iq row judges the sigma only and is met, and the error is listed for the redraw of lo_core.

Bias
----

The reference is a beta multiplier with K = 4 (nfet_01v8 W 20 um, L 4 um, pfet_01v8_lvt mirrors W 40 um, L 4 um, res_high_po W 1 um, L 11 um), about 20.8 uA at tt, 14.9 uA at ss_cold and 23.1 uA at ff_cold. Its start-up has a weak pull-up under 1 uA, a pull-down that holds it off once current flows, and an injection device that is off in operation. vcm is a diode-connected nfet_01v8 W 160 um, L 1 um carrying one reference copy (0.552 V at tt, 0.52 to 0.59 V over the corners). vbn is a diode-connected nfet_01v8 W 4 um, L 0.15 um carrying two copies (40 uA at tt, 27 uA at ss_cold). vbp is a separate pfet_01v8_lvt W 20 um, L 1 um diode fed by an NMOS copy, matching the TIA source unit. The bias draws 0.126 mA at tt.

Mismatch of the kit
-------------------

A scratch configuration outside the project, with one bench that reads the threshold of one nfet_01v8_lvt and one pfet_01v8 of W 1 um and L 0.15 um at their operating point (gate at 0.9 V, drain near the source), was run with ``signoff sim --samples 40`` at tt. The threshold sigma is 16.1 mV for nfet_01v8_lvt and 17.8 mV for pfet_01v8, about 6.2 and 6.9 mV um. The divider's devices and the switches are several microns wide, and the iq row's 25 samples give an I/Q sigma of 0.60 deg on the extracted lo_core.

Schematics
----------

The five leaf schematics are drawn for reading. Supplies run at the top and bottom, signal from left to right, pairs and mirrors side by side, and the divider's four phase slices as identical rows of a NOR gate and its two inverters, with the two latches as cross-coupled NOR pairs. Local connections are wires, labels remain only on nets that leave the sheet, and every size reason stays beside its device. The netlists from ``make netlist`` before and after the redrawing were compared line by line after sorting and are identical, in the same device order, and ``make gds`` writes the same layout. The TIA fault patch was rewritten against the new sheet.

Headroom
--------

The tran bench prints headroom_mv, the least VDS minus VDSsat over the LNTA and TIA signal-path devices and the overdrive of the on mixer switch, from the held-phase operating point, and names the device in its log.

From the tran bench in the last clean-clone CI run (extracted lo_core, the switch overdrive from the replica switch), with the first landing's figures beside them:

.. list-table::
   :header-rows: 1

   * - Corner
     - headroom_mv
     - First landing
     - Device
   * - tt
     - 244
     - 208
     - TIA input pair (xtia_i.xm1)
   * - ss_cold
     - 200
     - 198
     - TIA tail (xtia_q.xm3)
   * - ss_hot
     - 182
     - 144
     - TIA input pair (xtia_i.xm1)
   * - ff_cold
     - 307
     - 276
     - TIA input pair (xtia_i.xm1)

The margins grew because the TIA second stages carry less current, which lowers the first-stage level and leaves the input pair more VDS.

Every signal-path device keeps more than the required 50 mV of margin at both ss corners. The LNTA is not the tightest stack: its NMOS keeps 648 mV at ss_cold and 799 mV at ss_hot (an earlier whole-circuit run with the same transistors). The CMFB tail, outside the signal path, sits at 55 mV at ss_cold.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow: startup (bias and TIA start-up, both ramps), s11 (LNTA match), stability (TIA loops) and duty (divider, both LO ends). The locked corners were run with ``--at vdd`` and ``--at temp``, and benches/crossed.toml adds corners with ss transistors and low passives, ff transistors and high passives, sf and fs. The runs used the schematic at the commit that made the enables ports and dropped the estimated wire loads of lo_core, before the held-phase benches took more Newton iterations (``signoff sim``, 276 runs, 6 minutes on 4 cores). A figure marked fails misses the specification's limit. "No held phase" means the bench's operating point did not reach the held phase, so it measured nothing.

.. list-table::
   :header-rows: 1

   * - Case
     - startup: ratio, worst TIA output mV
     - s11 dB
     - pm / pm_cm deg
     - duty % and gap ps, 4.80 GHz
     - duty % and gap ps, 4.97 GHz
   * - tt
     - 1.000, 10.8
     - -13.80
     - 84.6 / 73.0
     - 23.98, 4.24
     - 23.33, 6.71
   * - ss_cold
     - 1.000, 14.0
     - -15.82
     - 83.0 / 71.9
     - no division
     - no division
   * - ss_hot
     - 1.000, 15.5
     - -14.71
     - 85.0 / 71.5
     - no division
     - no division
   * - ff_cold
     - 1.000, 10.9
     - -12.75
     - 85.2 / 74.6
     - 25.07, -0.28 (fails)
     - 24.86, 0.56
   * - ss, -20 C, 1.98 V
     - 1.000, 6.0
     - -13.90
     - 82.6 / 69.3
     - 23.91, 4.55
     - 23.38, 6.52
   * - ss, 85 C, 1.98 V
     - 1.000, 12.6
     - -13.42
     - 84.8 / 70.5
     - 27.21, -9.20 (fails)
     - 26.99, -8.02 (fails)
   * - ff, 85 C, 1.62 V
     - 1.000, 72.6
     - -14.06
     - 112.3 / 85.1
     - 24.18, 3.40
     - 23.34, 6.66
   * - ff, -20 C, 1.62 V
     - 1.000, 14.7
     - no held phase
     - no held phase
     - 19.98, 20.89 (fails)
     - 18.90, 24.54 (fails)
   * - ff, 85 C, 1.98 V
     - 1.000, 74.9
     - -12.64
     - 112.5 / 84.8
     - 27.36, -9.86 (fails)
     - 27.23, -8.99 (fails)
   * - tt, 1.62 V
     - 1.000, 14.0
     - -14.69
     - 84.8 / 73.8
     - 13.53, 47.79 (fails)
     - no division
   * - tt, 1.98 V
     - 1.000, 10.4
     - -13.14
     - 84.5 / 72.6
     - 26.16, -4.82 (fails)
     - 25.89, -3.57 (fails)
   * - ss, res and cap low, -20 C, 1.62 V
     - 1.000, 34.6
     - no held phase
     - no held phase
     - no division
     - no division
   * - ss, res and cap low, -20 C, 1.80 V
     - 1.000, 11.1
     - -12.11
     - 81.9 / 71.2
     - 17.92, 29.48 (fails)
     - 14.52, 42.18 (fails)
   * - ss, res and cap low, -20 C, 1.98 V
     - 1.000, 8.0
     - no held phase
     - no held phase
     - no held phase
     - no held phase
   * - ss, res and cap low, 27 C, 1.62 V
     - 1.000, 31.9
     - -12.74
     - 82.6 / 73.1
     - no division
     - no division
   * - ss, res and cap low, 27 C, 1.80 V
     - 1.000, 13.6
     - -11.84
     - 82.3 / 71.0
     - 20.03, 20.71
     - 17.05, 31.98 (fails)
   * - ss, res and cap low, 27 C, 1.98 V
     - 1.000, 10.9
     - -11.23
     - 82.2 / 70.4
     - 25.20, -0.84 (fails)
     - 24.71, 1.18
   * - ss, res and cap low, 85 C, 1.62 V
     - 1.000, 37.5
     - -12.46
     - 84.8 / 73.2
     - no division
     - no division
   * - ss, res and cap low, 85 C, 1.80 V
     - 1.000, 23.2
     - -11.70
     - 84.3 / 71.7
     - 23.55, 6.04
     - 21.53, 13.97
   * - ss, res and cap low, 85 C, 1.98 V
     - 1.000, 21.4
     - -11.18
     - 84.2 / 71.3
     - 27.22, -9.27 (fails)
     - 27.01, -8.10 (fails)
   * - ff, res and cap high, -20 C, 1.62 V
     - 1.000, 9.6
     - no held phase
     - no held phase
     - 19.99, 20.87 (fails)
     - 18.90, 24.53 (fails)
   * - ff, res and cap high, -20 C, 1.80 V
     - 1.000, 8.6
     - no held phase
     - no held phase
     - 23.51, 6.21
     - 23.15, 7.44
   * - ff, res and cap high, -20 C, 1.98 V
     - 1.000, 8.6
     - -15.47
     - 85.7 / 73.1
     - 25.06, -0.26 (fails)
     - 24.86, 0.58
   * - ff, res and cap high, 27 C, 1.62 V
     - 1.000, 13.3
     - -16.50
     - 88.5 / 76.7
     - 22.03, 12.37
     - 21.10, 15.69
   * - ff, res and cap high, 27 C, 1.80 V
     - 1.000, 12.7
     - -15.92
     - 88.4 / 76.3
     - 24.91, 0.36
     - 24.58, 1.67
   * - ff, res and cap high, 27 C, 1.98 V
     - 1.000, 12.8
     - -15.24
     - 88.3 / 76.0
     - 26.17, -4.87 (fails)
     - 26.00, -4.02 (fails)
   * - ff, res and cap high, 85 C, 1.62 V
     - 1.000, 39.6
     - -16.20
     - 107.5 / 82.5
     - 24.20, 3.33
     - 23.36, 6.58
   * - ff, res and cap high, 85 C, 1.80 V
     - 1.000, 40.7
     - -15.67
     - 107.6 / 82.3
     - 26.48, -6.18 (fails)
     - 26.20, -4.85 (fails)
   * - ff, res and cap high, 85 C, 1.98 V
     - 1.000, 42.6
     - -15.10
     - 107.9 / 82.3
     - 27.38, -9.94 (fails)
     - 27.25, -9.07 (fails)
   * - sf, -20 C, 1.62 V
     - 1.000, 20.3
     - no held phase
     - no held phase
     - no division
     - no division
   * - sf, -20 C, 1.80 V
     - 1.000, 8.6
     - no held phase
     - no held phase
     - 18.50, 27.10 (fails)
     - 16.93, 32.46 (fails)
   * - sf, -20 C, 1.98 V
     - 1.000, 7.3
     - no held phase
     - no held phase
     - 22.69, 9.61
     - 22.20, 11.24
   * - sf, 27 C, 1.62 V
     - 1.000, 17.9
     - -14.18
     - 83.8 / 74.0
     - no division
     - no division
   * - sf, 27 C, 1.80 V
     - 1.000, 10.3
     - -13.62
     - 83.7 / 72.7
     - 20.38, 19.23
     - 19.08, 23.83 (fails)
   * - sf, 27 C, 1.98 V
     - 1.000, 9.2
     - -13.09
     - 83.6 / 72.2
     - 23.78, 5.07
     - 23.32, 6.75
   * - sf, 85 C, 1.62 V
     - 1.000, 19.3
     - -13.91
     - 84.7 / 73.9
     - no division
     - no division
   * - sf, 85 C, 1.80 V
     - 1.000, 14.4
     - -13.37
     - 84.6 / 73.1
     - 22.32, 11.15
     - 21.20, 15.29
   * - sf, 85 C, 1.98 V
     - 1.000, 13.8
     - -12.92
     - 84.5 / 72.7
     - 25.11, -0.47 (fails)
     - 24.68, 1.27
   * - fs, -20 C, 1.62 V
     - 1.000, 11.0
     - -16.01
     - 85.4 / 73.9
     - 19.54, 22.75 (fails)
     - 16.11, 35.77 (fails)
   * - fs, -20 C, 1.80 V
     - 1.000, 9.1
     - -14.32
     - 85.3 / 73.3
     - 25.21, -0.88 (fails)
     - 24.85, 0.60
   * - fs, -20 C, 1.98 V
     - 1.000, 8.9
     - -13.34
     - 85.2 / 72.8
     - 26.94, -8.10 (fails)
     - 26.77, -7.14 (fails)
   * - fs, 27 C, 1.62 V
     - 1.000, 19.9
     - -15.33
     - 91.8 / 75.6
     - 22.38, 10.92
     - 19.70, 21.33 (fails)
   * - fs, 27 C, 1.80 V
     - 1.000, 18.8
     - -14.03
     - 91.6 / 75.1
     - 26.80, -7.52 (fails)
     - 26.56, -6.28 (fails)
   * - fs, 27 C, 1.98 V
     - 1.000, 19.3
     - -13.22
     - 91.5 / 74.8
     - 28.05, -12.70 (fails)
     - 27.94, -11.85 (fails)
   * - fs, 85 C, 1.62 V
     - 1.000, 83.5
     - -14.67
     - 138.2 / 82.5
     - 28.80, -15.85 (fails)
     - 28.65, -14.68 (fails)
   * - fs, 85 C, 1.80 V
     - 1.000, 85.2
     - -13.80
     - 137.6 / 82.4
     - 29.14, -17.27 (fails)
     - 29.44, -17.86 (fails)
   * - fs, 85 C, 1.98 V
     - 1.000, 89.0
     - -13.19
     - 138.0 / 82.5
     - 29.41, -18.38 (fails)
     - 29.46, -17.95 (fails)

The bias, the LNTA and the TIAs meet their limits at every crossing where the bench reached its operating point. The worst S11 is -11.18 dB (ss transistors, low passives, 85 C, 1.98 V). The TIA outputs come within 89 mV of vcm after start-up at fs and 85 C, against a limit of 100 mV, and the TIA phase margin rises to 107 to 138 deg at hot corners with fast NMOS, where the crossover moves. Every failure is the divider's. Its duty grows with supply, temperature and fast NMOS against slow PFET, from 13.5 % at tt and 1.62 V to 29.5 % with 18.4 ps of overlap at fs and 85 C, because a phase rises through the NOR's series PFETs and falls through NMOS. The buffered LO lines stay within 49.8 to 51.2 % low time in the nine cases that were probed, so the spread is in the NOR gates and drivers. These were the first cut's sizes on the schematic. The held-phase operating point was later made to hold over the whole envelope grid for the duty bench with the shared nodesets and more Newton iterations. The .ac benches still miss it at ff, -20 C and 1.62 V, at ss with low passives at -20 C and at sf and -20 C. Bench-side hold resistors on the enables or the divider's inner nodesets reach it there (s11 -14.72 dB and pm 85.4 deg at ff, -20 C, 1.62 V in a private copy), but neither is adopted, because the first loads the IP and the second names nets that the extraction renames. These cases stay listed.

The divider was run again at every crossing once it was drawn and sized on its extraction (``signoff sim`` of the duty bench, lo_core extracted: the envelope for the locked corners over supply, benches/crossed.toml for the rest at 1.62, 1.80 and 1.98 V and -20, 27 and 85 C, and ff_cold at 85 C, 76 runs). The phase path is now balanced over corners, so its duty stays within 20.8 to 24.5 % wherever it divides, except at the fast and hot end at the top of the supply:

.. list-table::
   :header-rows: 1

   * - Case, extracted lo_core
     - 4.80 GHz: duty %, gap ps
     - 4.97 GHz: duty %, gap ps
   * - ss, 85 C, 1.98 V (T2)
     - 21.94 to 22.10, 10.41
     - 21.33 to 21.78, 11.40
   * - ff, 85 C, 1.98 V
     - 24.77 to 25.03, -0.24 (fails)
     - 24.57 to 24.83, 0.51
   * - ff, high passives, 85 C, 1.98 V
     - 24.78 to 25.04, -0.30 (fails)
     - 24.59 to 24.84, 0.46
   * - ff, 85 C, 1.62 V
     - 22.64 to 22.96, 7.19
     - 22.04 to 22.69, 8.11
   * - fs, -20 to 85 C, 1.80 and 1.98 V
     - 21.81 to 24.34, 2.41 or more
     - 20.75 to 24.07, 3.38 or more
   * - sf, -20 to 85 C, 1.80 and 1.98 V
     - 22.80 to 23.96, 4.01 or more
     - 22.72 to 24.09, 2.24 or more
   * - fs, 1.62 V, every temperature
     - order lost (fails)
     - order lost (fails)
   * - sf, 1.62 V, every temperature
     - no division (fails)
     - no division (fails)
   * - ss, low passives, 1.62 and 1.80 V, every temperature
     - no division or order lost (fails)
     - no division or order lost (fails)
   * - ss, low passives, 1.98 V, every temperature
     - 21.95 to 23.22, 6.49 or more
     - 21.34 to 23.07, 5.97 or more
   * - tt, 1.62 and 1.71 V
     - no division (fails)
     - no division (fails)

The case of T2 now meets its limits, and the project's row overlap_high_supply (the gap at 1.98 V on ss silicon at 85 C) keeps it. The failures are the low-supply limit of the slow corners, which reaches typical and skewed silicon, and 0.24 to 0.30 ps of overlap with 25.0 % duty at the fast, hot, high-supply end. They are listed as crossed_divider in signoff/pending and belong to the work on the slow corners. The present sizes were run again at the same crossings (see Slow corners).

Envelope
--------

``make envelope`` runs the duty bench on the extracted lo_core over supply and LO at the process and temperature of each locked corner, and on typical silicon at 85 C, which the row duty_typical_hot holds (225 runs), and writes doc/envelope.csv and doc/envelope.rst. Each grid sets its temperature with ``--at``, which overrides the temperature of that row, so each run of signoff sim gives one grid. The present tables come from the present drawing (``python3 -m dunlin.envelope -j 4``, 79 minutes at low priority beside the CI run). Every grid point reached its held phase. With duty and gap both within their limits at 4.80 and 4.97 GHz, the divider holds from 1.80 V on typical silicon at 27 and 85 C, from 1.71 V at ff_cold and only at 1.98 V on ss silicon. Below those supplies the phases overlap (typical silicon at 27 C and 1.71 V, up to 30.3 % and 21.6 ps of overlap; ss_cold at 1.89 V; ff_cold at 1.62 V) or fall under 20 % (typical silicon at 85 C and 1.71 V, 19.3 %; ss_hot at 1.89 V, 18.5 %). At 1.62 V it divides up to 4.75 GHz on typical silicon, 4.00 GHz on ss silicon and 5.00 GHz, the sweep's top, at ff_cold. The narrow-finger drawing before the lift NMOS divided at 1.62 V up to 4.00 GHz at tt, 4.50 GHz at ff_cold, 3.50 GHz at ss_hot and not down to 3.50 GHz at ss_cold, and gave 16.3 to 19.4 % at ss_hot and 1.98 V, where the present drawing gives 21.3 to 23.4 %.

Slow corners
------------

The architecture's section on the slow corners asked for the divider to divide at 1.62 V on ss silicon with its form kept: one NOR gate per phase, the shared top PFETs, NOR SR latches fed by the NOR outputs and two-inverter drivers. It does not, and the rows that need division there stay pending. The trials below ran the duty bench through ``signoff sim`` on divider netlists written from a set of widths, with the xschem netlists of the other cells and wire loads to ground taken from the drawn core's extraction (buffered lines 22 fF, shared nodes 29 fF, phases 17 fF, NOR outputs and enables 12 fF, driver nodes 6 fF, latch stack nodes 5 fF). On the sizes of the first drawing this stand-in read 23.6 % duty, 5.7 ps of gap and 7.94 mA at tt and 4.97 GHz, where the extraction reads 22.65 to 22.93 %, 6.75 ps and 8.67 mA.

**First runs at 4.97 GHz.** At ss_hot and ss_cold no phase crosses half supply. The input stage's 23.5 um PMOS lifts the buffered lines only to 1.47 V (ss_hot) and 1.35 V (ss_cold) within half an LO period, with 79 ps rises at ss_hot, so the NOR outputs never fall below 0.61 and 0.78 V. Every latch's set NMOS then stays on, all four enables sit at ground, and all four NOR gates follow the LO every half period. The first limit at ss is the input stage, as the architecture found.

**Attempts.** Each has a record of its own, with its sizes, runs, results and best figure, which the locked limits name for the rows out of reach: Slow corners: single large input stage; Slow corners: NOR pairs driven from the pins; Slow corners: searches over all thirteen widths.

#. The architecture's single-stage trial (stage NMOS 40 um lvt and PMOS 80 um, shared PFET 72 um, enable PFET 24 um, NOR NMOS 14 um, drivers 8 / 14 and 26 / 32 um). The lines now swing rail to rail (44 ps rises, 25 ps falls at ss_hot), but no sizing divided at ss_hot or ss_cold. With the present latches and with latches of 10 / 13 / 15 to 20 / 26 / 28 um (phase NMOS, phase-gated and enable-gated PFET), the enables swing only from 0.1 to 1.1 V and take about 300 ps to rise, and the order breaks. Wider latch PFETs load the NOR outputs and flatten the NOR pulses. A grid of 24 latch and enable NMOS sizes, the first-cut latch (3.65 / 4.44 / 3 um) with enable NMOS of 3.3 to 14 um, and the same without wire loads divided in no case. At tt and 4.97 GHz the trial sizes drew 11.97 mA.
#. The NOR pairs driven straight from the pins, with the real latches and eight latch sizings: no division at ss_hot.
#. Searches over all thirteen widths. A random sample of 54 sizings over wide ranges at ss_hot and 4.97 GHz divided in no case. A local search for the highest dividing LO at ss_hot did not move. A local search on the half-supply loop slack at 3.5 GHz, where the sizes of the first drawing divide, raised it from -96 to -80 ps at ss_hot and from -123 to -95 ps at ss_cold in 45 rounds, and then stalled.

**Analysis.** The enable loop holds three transitions in half an LO period, 100.6 ps at 4.97 GHz: a NOR output rises through two series PFETs, the other enable of the latch falls through its phase NMOS, and the enable rises through two series PFETs into its load. At ss_hot and 3.5 GHz they take 82, 40 and 117 ps with the sizes of the first drawing. Halving or doubling each of the thirteen widths alone gave a loop of 229 to 256 ps against 239 ps. The latch rise has a floor that width does not move, because the rising enable carries the other latch's enable-gated PFET, which is as wide as its own pull-up, besides its own drains and the NOR's enable devices. With the pfet_01v8 at ss and 1.62 V (an estimate of about 65 uA/um of drive against 2.9 fF/um of load) that floor is about 50 ps, so with the NOR rise and the NMOS fall the loop cannot come under about 110 ps. Even the enabling half of the loop, a NOR rise and an NMOS fall, takes about 120 ps at ss_hot, so the next NOR gate's pulse waits for its enable rather than for the LO. The budget of 10 ps of slack at half supply is out of reach with this form in SKY130 at 1.62 V. Division with a late enable rests on the wrong pulse staying under the latch threshold by ratio, which the trials could not hold at 1.62 V on ss silicon. With the sizes of the first drawing the highest LO that divides at 1.62 V is 3.8 GHz at ss_hot and 3.6 GHz at ss_cold (the stand-in, 0.1 GHz steps). The envelope of the present sizes on the extraction gives 3.75 and 3.50 GHz in its 0.25 GHz steps.

The rows duty, overlap, function, ripple, cg, nf and agreement, and lo_core's duty, are recorded as out of reach at ss_hot and ss_cold, and stay pending there with these figures. A change of form, such as the NAND form of the Windmill on the inverted LO, which puts the series stacks on the lvt NMOS side, changes the architecture and needs a design review first. It is listed as divider_form.

**Power trim.** With division at 1.62 V on ss silicon out of reach, the sizes were trimmed towards the divider's budget of 8.0 mA at tt and 4.88 GHz, with the duty at tt and ff_cold inside 21.5 to 24 % and the gap above 3 ps. A local search on the stand-in (tt at 4.88 and 4.97 GHz, ff_cold at 4.80 GHz), after its wire loads were raised to match the extraction's duty within 0.5 % (phases 24 fF, enables 15 fF, NOR outputs 14 fF), trimmed every group: input stage 10.4 / 22 um, shared PFET 62.3 um, NOR 15.3 / 6.6 / 5.5 um, latch phase NMOS 9.7 um, drivers 2.5 / 8.6 and 6.9 / 10.1 um. On the extraction that divider drew 7.9 mA at tt but broke the order at ss_hot, 1.98 V and 4.97 GHz, the case of the project's row overlap_high_supply. Each trimmed group alone (input stage, NOR gates, drivers) broke that case too, and the old sizes hold it only with the disabled NOR's wrong pulse at 948 mV, 42 mV under half supply. An enable NMOS of 7 um restored it, but the crossed corners then lost the order on sf silicon at 1.80 V and 4.97 GHz at every temperature, where the old sizes divide with 23.4 to 24.1 %. The stand-in reproduced neither case, so the last steps ran on the extraction. Of the trims that keep both cases on the extraction, the present sizes take the second driver to 8.5 / 14 um and the input stage to 11.5 / 22.5 um and leave the rest. A trim that also took the latch's phase NMOS back to 7.8 um kept both cases at 7.87 mA, but with 20.6 % duty on sf silicon and 20.9 % at tt, too near the limit. The divider draws 8.35 mA at tt and 4.88 GHz, 8.57 mA before, so the budget of 8.0 mA is not met. The two input stages draw 2.37 mA of it, within their budget of 3 mA (the stand-in with a 0 V source in the stages' PMOS supply, tt and 4.88 GHz, where the stand-in's whole divider draws 7.84 mA). From ``signoff sim`` of the duty bench on the extracted lo_core with the present sizes:

.. list-table::
   :header-rows: 1

   * - Corner, supply, LO
     - Duty %
     - Gap ps
     - Loop slack at half supply, ps
     - Wrong pulse mV
     - Enable rail error mV
     - Phase peak mV
     - Divider mA
   * - tt, 1.80 V, 4.80 GHz
     - 22.09 to 22.31
     - 10.08
     - -77.4
     - 728
     - 282
     - 1737
     - 8.26
   * - tt, 1.80 V, 4.97 GHz
     - 21.79 to 22.02
     - 10.36
     - -79.7
     - 792
     - 244
     - 1703
     - 8.45
   * - ff_cold, 1.98 V, 4.80 GHz
     - 23.55 to 23.88
     - 4.54
     - -30.5
     - 71
     - 353
     - 2024
     - 9.45
   * - ff_cold, 1.98 V, 4.97 GHz
     - 23.43 to 23.77
     - 4.79
     - -33.7
     - 97
     - 346
     - 2016
     - 9.74
   * - ss_hot, 1.98 V, 4.80 GHz
     - 21.24 to 21.46
     - 13.31
     - -73.8
     - 888
     - 271
     - 1857
     - 9.42
   * - ss_hot, 1.98 V, 4.97 GHz
     - 20.56 to 20.86
     - 14.91
     - -75.9
     - 958
     - 268
     - 1798
     - 9.63
   * - ss_cold, 1.98 V, 4.80 GHz
     - 22.31 to 22.60
     - 9.27
     - -74.2
     - 667
     - 360
     - 1946
     - 8.97
   * - ss_cold, 1.98 V, 4.97 GHz
     - 22.13 to 22.30
     - 9.33
     - -77.1
     - 763
     - 325
     - 1919
     - 9.19

Division at tt and at the top of the supply on ss silicon rests on the enable NMOS holding the disabled NOR gate's wrong pulse, which reaches 0.73 to 0.79 V at tt and 0.96 V at ss_hot and 1.98 V, under half supply. The enables miss the rails by 240 to 360 mV, mostly by undershoot when the latch's phase NMOS pulls them down, and the tt phase peaks at 1.70 to 1.74 V. None of these three budgets is met, and each comes from the same late enable loop.

**Crossed corners.** The crossings of the earlier corner work were run again on the extraction with the present sizes (``signoff sim`` of the duty bench, benches/crossed.toml for sf, fs and the ss and ff corners with the other passives at 1.62, 1.80 and 1.98 V and -20, 27 and 85 C, and ff_cold at 85 C, 54 runs; tt and the ss corners over supply are in the envelope):

.. list-table::
   :header-rows: 1

   * - Case, extracted lo_core
     - 4.80 GHz: duty %, gap ps
     - 4.97 GHz: duty %, gap ps
   * - ff, 85 C, 1.98 V
     - 24.29 to 24.59, 1.60
     - 24.07 to 24.38, 2.34
   * - ff, high passives, 85 C, 1.98 V
     - 24.30 to 24.60, 1.55
     - 24.09 to 24.40, 2.28
   * - ff, 85 C, 1.62 V
     - 21.59 to 21.88, 11.70
     - 20.87 to 21.37, 13.20
   * - sf, -20 to 85 C, 1.80 and 1.98 V
     - 21.94 to 23.52, 5.96 or more
     - 21.75 to 23.30, 6.61 or more
   * - fs, -20 to 85 C, 1.80 and 1.98 V
     - 21.11 to 24.00, 3.86 or more
     - 19.98 to 23.74, 4.75 or more; 19.98 % at 85 C and 1.80 V (fails)
   * - ss, low passives, 1.98 V, -20 and 85 C
     - 21.25 to 22.60, 9.30 or more
     - 20.57 to 22.29, 9.36 or more
   * - sf, 1.62 V, every temperature
     - no division or order lost (fails)
     - no division (fails)
   * - fs, 1.62 V, every temperature
     - order lost (fails)
     - order lost (fails)
   * - ss, low passives, 1.62 and 1.80 V
     - order lost or no division, held phase not reached at -20 C and 1.62 V (fails)
     - the same (fails)

The overlap on ff silicon at 85 C and 1.98 V, 0.24 to 0.30 ps before, is gone with the weaker second driver. The fs case at 85 C, 1.80 V and 4.97 GHz is new and misses the 20 % limit by 0.02 %. The low-supply failures are those of the slow corners.

**LO input at the pins.** The duty bench drives lop and lon from 50 ohm sources with 25 ps ramps and now writes the pin voltages and source currents. Each pin's capacitance is the charge that flows into it around a rising source edge over the supply, so it includes the Miller charge of the input stage. From ``signoff sim`` of the duty bench on the extracted lo_core with the present sizes:

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - Pin capacitance fF
     - Edge at the pin, 10 to 90 %, ps
     - Drive power of both pins, mW
   * - tt, 4.80 GHz
     - 42.3
     - 20.5
     - 1.31
   * - tt, 4.97 GHz
     - 42.0
     - 20.5
     - 1.35
   * - ff_cold, 4.80 GHz
     - 45.0
     - 20.5
     - 1.69
   * - ff_cold, 4.97 GHz
     - 44.7
     - 20.5
     - 1.74

The drive power is what a CMOS buffer would draw to swing both pins rail to rail (c vdd^2 f each). The 50 ohm sources deliver far less, since their 25 ps ramps charge the pins almost without loss. The plan's 200 fF a pin was an estimate for the larger input stage of its trial.

The divider needs fast LO edges. One run at tt and 4.88 GHz with 50 ps ramps in place of 25 ps (``signoff sim`` with ``--at tedge=50p``, 40.4 ps at the pins) gave 24.34 to 25.17 % duty and 2.23 ps of overlap, against 21.8 to 22.3 % and 10 ps of gap with 25 ps ramps. The input stage switches later on a slower edge, the skew between the buffered lines grows, and every phase widens. The LO source must therefore give edges of 20 ps or less from 10 to 90 % at the pins.

**Mismatch.** Over 20 fixed-seed samples of the duty bench on the extracted lo_core (a scratch configuration with one sampled row, ``signoff sim --samples 20``), every sample divides at ff_cold at both LO ends, with 23.09 to 24.15 % duty and a least gap of 3.98 ps. At ss_cold no sample divides at either end (40 of 40 runs give no phase pulse), as in the nominal run. On the wide-finger drawing the iq bench's 25 samples at tt all divide, with an I/Q sigma of 0.53 deg and a mean of -0.95 deg. The mean is the drawn core's systematic I/Q error. The extraction gives lon_buffered 27.3 fF of wiring against 25.9 fF on lop_buffered, and on the stand-in 1.4 fF added to lon_buffered alone moves the I/Q error from 0 to -0.69 deg, so the unequal LO lines explain most of it. They come from the channel router of the Magic script, which puts lop_buffered on the lowest track and lon_buffered on the next, and packs the other nets of the two halves onto tracks that are not mirror images (the enables on tracks 2 to 5, and the NOR outputs of one half on tracks 3 and 6, of the other on 2 and 6). The narrow-finger drawing has mirrored tracks (see Drawn core).

Set-up
------

Where python3 refuses ``pip install`` because it is externally managed, ``make deps`` makes a virtual environment under build/venv, and the Makefile then puts its bin folder first on PATH, so the benches' ``python3`` is the same one. This was tried with /usr/bin first on PATH (Python 3.13, externally managed) in a copy of the project: ``make deps`` printed that pip was refused and made the environment, and ``make pytest`` then passed all tests from it.

Out-of-band IIP3 over tone level
--------------------------------

``make iip3-sweep`` (dunlin/iip3_sweep.py) runs the iip3 bench of CI at tt once for each tone level, through ``signoff sim`` with ``--at tone=``, so that only the tone amplitude changes. Each level has its own folder under build/iip3_sweep/, and three single-core runs go at a time. As in CI, the divider and mixer are the C-only extraction of the drawn lo_core, and the bias, LNTA and TIAs are their schematics. A level is the available power of each tone, so the CI tones of 20 mV at a matched load are -24.0 dBm.

From each run the sweep takes the post step's fits at baseband: the tones at 10 and 19 MHz, the pilot at 2 MHz and the product 2 f1 - f2 at 1 MHz. It also fits the part of the 1 MHz content that has the other sense (Q lagging I). A product of RF above the LO has none of it, so this image bounds the error of the product and serves as the floor. The lowest level is taken as small-signal. Against it, the fundamental is the tone level moved by the mean gain change of the two tones, and the product and its image are referred to the input by its pilot gain. A level is in the linear region when its product is at least 20 dB over its image (an error under 1 dB) and its tones are within 0.5 dB of their small-signal gain. The intercepts come from least-squares lines over the levels of the linear region, once with free slopes and once with slopes 1 and 3. With fewer than three such levels there is no intercept and the target fails.

Results of ``make iip3-sweep`` at tt, extracted lo_core (C only), schematic bias, LNTA and TIAs. All figures are in dBm:

.. list-table::
   :header-rows: 1

   * - Tone level
     - Pilot gain, dB
     - Fundamental
     - Product
     - Image
     - One-level IIP3
     - Status
   * - -40
     - 37.86
     - -40.00
     -
     - -104.0
     -
     - product refused (Q leads I by 175.6 deg)
   * - -32
     - 38.00
     - -32.11
     -
     - -91.0
     -
     - product refused (Q leads I by 126.7 deg)
   * - -30
     - 38.05
     - -30.31
     - -73.54
     - -86.4
     - -8.14
     - product 12.9 dB over its image
   * - -28
     - 38.02
     - -28.92
     - -65.96
     - -82.5
     - -8.94
     - product 16.5 dB over its image
   * - -26
     - 37.67
     - -27.98
     - -57.96
     - -78.8
     - -10.12
     - tones 1.98 dB compressed
   * - -24
     - 37.67
     - -26.92
     - -51.89
     - -75.4
     - -10.15
     - tones 2.92 dB compressed

No level is in the linear region, so the sweep gives no intercept and the target exits non-zero. The product rises out of its image only where the tones are already compressed. Its image grows about 1.75 dB per dB of tone level, so the clearance improves by only about 1.25 dB per dB, while the tones lose 0.3 dB at -30 dBm and 2.9 dB at -24 dBm. The lines through the four measured levels, -30 to -24 dBm, have slopes 0.56 and 3.65. They meet at -16.1 dBm, or at -10.1 dBm with slopes 1 and 3. These figures show the compression and are not an intercept. The one-level CI figure, -10.1 dBm at -24.0 dBm, is read with the tones 2.9 dB compressed, so it is not a small-signal intercept either. The one-level figure itself moves from -8.1 dBm at -30 dBm to -10.2 dBm at -24 dBm.

The image is content of either sense. At -32 dBm it falls about as 1/f from 3 to 9 MHz, as a slow drift would that the fits' offset and slope leave in the 1 us window; its cause is not yet known. Referred to the input, it grows from -104 dBm at -40 dBm to -69 dBm at -20 dBm. At -32 dBm and below it is as large as the product, and the post step refuses the product for its quadrature sense. The pilot shares the drift: at -20 dBm its own image was half its size and its gain read 35.0 dB. A clean intercept needs a lower floor at 1 MHz, for example a longer settling before the window. The CI bench was not changed.

The run took 40.7 minutes of wall time for six runs of 19 to 21 minutes each. No run failed.

**Design failures.** The first run of the target covered -40 to -20 dBm in 4 dB steps on the same netlists (46.8 minutes, runs of 22 to 24 minutes). It took the floor from the quiet offsets at 3, 4 and 5 MHz and counted the levels whose product the post step refused as failed, so the small-signal gains came from -28 dBm, where the tones are already 0.9 dB compressed. The floor at 3 to 5 MHz lies about 10 dB under the image at 1 MHz. The floor is now the product's image, and a refused product is marked refused while its level still sets the small-signal gains. That run also gave -20 dBm, where the tones are 5.3 dB compressed and the one-level figure is -9.5 dBm.

Verification cost
-----------------

Wall time of each run in the clean-clone CI run of the present drawing (``bash .ci/run`` with an empty HOME, 8 cores, alone on the machine), from the run folders' file times. The whole run took 49.1 minutes of wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Sum
   * - iip3
     - 1 (tt)
     - 43.5 min
     - 43.5 min
   * - tran
     - 4 corners
     - 32.0 min (ff_cold)
     - 108.5 min
   * - agree
     - 4 corners
     - 15.7 min (tt)
     - 52.4 min
   * - ripple
     - 20 samples at 4 corners
     - 0.3 min
     - 13.3 min
   * - iq
     - 25 samples at tt
     - 0.7 min
     - 13.2 min
   * - duty
     - 10
     - 1.7 min
     - 12.6 min
   * - start
     - 8
     - 0.9 min
     - 6.4 min
   * - startup
     - 8
     - 0.7 min
     - 5.0 min
   * - duty_gate
     - 4
     - 1.0 min
     - 3.7 min
   * - model
     - 4 corners
     - 0.8 min
     - 2.7 min
   * - s11, stability
     - 4 each
     - under 0.2 min
     - 0.6 min

The previous clean-clone run, of the narrow-finger drawing before the lift NMOS, took 103.8 minutes with ``make envelope`` beside it for most of the run, tran at up to 88.6 minutes and iip3 stopped at its 90-minute limit, so each figure there was up to about twice this run's. The narrow-finger extraction has 408 transistors (412 with the lift NMOS) where the wide-finger one had 114, and a duty run took about 2.3 times as long (110 against 48 s at tt beside one other run). The tran and iip3 transients, 14.5 and 19.9 minutes a run on the wide-finger drawing, now set a run of about 45 minutes alone, far over the plan's 25 minutes. agree at ff_cold passed its 45-minute limit in the run beside ``make envelope``, so the limits of agree, tran and iip3 are 90 minutes. A faster whole-circuit run is the first work after this drawing: an extraction of lo_core with each device's fingers merged (signoff takes the project's own extracted netlist where it matches the schematic and holds Magic's capacitance), which keeps the wiring, the junctions and, since a device's threshold spread falls as one over the root of its area, the mismatch of its fingers, and a shorter iip3 record.

On the wide-finger drawing, the previous release's run took 23.7 minutes. In the release before that every bench ran about twice as long as in the landing before it on the same kind of machine (tran at tt 14 against 6.8 minutes, iip3 20.6 against 9.2 minutes), with the same decks. The iip3 run sets the critical path. In those runs signoff started the benches in the order of the rows, as the run folders' times show, and iip3 waited 3.3 to 3.6 minutes behind the iq and ripple samples. The three clean-clone runs of the previous release took 24.3, 25.5 and 24.2 minutes and this release's 23.7 minutes, so the run sits near its 25 minute budget with little margin. The duty bench now writes its NOR outputs, enables and LO pins as well, which adds about a minute of CPU time over its ten runs. The plan is to shorten the iip3 record once its floor at 1 MHz is understood (see Out-of-band IIP3 over tone level), since a shorter window raises that floor.

An earlier landing's whole run took 10.6 minutes of wall time and 43 CPU minutes, with tran at 6.8 minutes a run and iip3 at 9.2 minutes.

Earlier landings took 13 to 17 minutes on the same machine under heavier load, with the first-cut tran and iip3 at 7 to 16 minutes a run.

A first sign-off run, with the tran window at one whole baseband period (1.25 us of simulated time), took 13.6 to 20.3 minutes a tran run (tt 16.0, ff_cold 20.3), over the 15 CPU minutes budgeted for it, and the whole ``make test`` took 22.7 minutes of wall time (96 CPU minutes). The tran window was therefore cut to half a baseband period after 250 ns of settling, with I and Q fitted together as one rotating phasor I + jQ (the wanted sense and its image, a complex constant and a complex drift), which keeps the quadrature-sense refusal. At tt the half-period phasor fit reads 38.07 dB against 38.06 dB from the whole period. After that change ``make test`` took 17.3 minutes of wall time (64 CPU minutes) in the first landing.

Design failures
---------------

Each entry gives what failed, its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Block
     - Failure
     - Cause
     - Fix
   * - divider
     - Buffered LO never swung at ss_hot.
     - A 2 um by 4 um inverter drove 12 um by 24 um, a fanout of 6.
     - Fanout of 3 or less, with the 50 ohm source driving the first stage.
   * - divider
     - Phase order broke in the reference form.
     - Two series PFETs into the switch could not charge the phase within the pulse.
     - Inverter form: each NOR drives its switch through two inverters.
   * - divider
     - Latches too slow to flip.
     - Large latch-input PFETs loaded the NOR outputs.
     - Small phase-gated PFET, larger enable-gated PFET, 2.2 um latch NMOS.
   * - divider
     - Enable loop 134 ps late at tt in the first cut.
     - e0 carried about 16 um of gate driven by a series stack.
     - Lighter enable load and a wider shared PFET: 64 ps late, and the enable NMOS ends the late pulse.
   * - divider
     - No phase crossed half supply at 4.97 GHz after a sizing search.
     - The search shrank the first driver to 0.66 um by 1.32 um to speed the loop.
     - First driver back to 2 um by 4 um.
   * - divider
     - Duty 29 % and overlap at ff_cold.
     - The rise path holds more PFET delay than the fall path, so the phases rise early at ff_cold.
     - Regular-Vt NMOS and a 9.5 um PFET in the second driver: 24.1 % with a 3.7 ps gap.
   * - divider
     - No division at ss_hot and ss_cold.
     - The enable loop needs about 180 ps against 100.6 ps (see Divider).
     - None by sizing; a change of form is pending.
   * - divider
     - At tt p0 pulsed with p180 and p90 with p270, and the gain fell to about -40 dB, after a start with every enable low, a 1 us supply ramp or an LO pause with both pins high.
     - Two NOR outputs high together pulled both enables of a latch to ground every half period, and at tt the released enables reached only 0.6 V before the next pull.
     - An lvt NMOS from vdd on each enable, gated by the NOR output that sets it, and the start bench's rows (see Start state).
   * - divider
     - 17.39 to 19.35 % duty at 4.97 GHz on typical silicon at 85 C and 1.80 V, a corner that no sign-off corner holds.
     - Each enable still fell when the LO line fell, so its NOR rose late and low, and the first driver, which switches above half supply, cut the pulse short.
     - Latch phase NMOS 7.8 to 11.7 um and lift 2 to 3.6 um, and the rows duty_typical_hot and overlap_typical_hot (see Typical silicon at 85 C).
   * - envelope
     - ``make envelope`` refused its runs at tt once the row duty_typical_hot existed.
     - signoff sim runs every row's temperature, so each corner gave a second grid at 85 C, which the grid check counted as repeats.
     - Each grid passes its temperature with ``--at``, which overrides the row's, and a run off that temperature fails the envelope.
   * - mixer
     - 119 ohm on-resistance at ss_hot.
     - 20 um switches with the channel at vcm.
     - 36 um switches, 62 ohm.
   * - LNTA
     - NMOS current up to 40 % above the mirror ratio.
     - DIBL at the higher drain, and the single narrow diode finger has a higher threshold.
     - The search evaluates the NMOS at the diode's gate voltage and its real drain voltage, with 4 um fingers.
   * - LNTA
     - Match frequency about 5 % off.
     - Operating-point capacitances miss Cgb, which is large for the 400 um PMOS.
     - The search takes a 3 by 3 terminal admittance per bias point from .ac.
   * - LNTA
     - Match moved by layout capacitance at rfg.
     - The kit's MIM model has no bottom plate and there is no wire load at rfg.
     - The search requires -12 dB with and without an estimate of 100 fF.
   * - LNTA
     - Search and bench currents differed by 16 %.
     - The benches run ngspice under the sign-off start-up file, whose compatibility mode changes device figures.
     - The device sweeps run under the same start-up file; Gm then agrees within 0.6 dB.
   * - TIA
     - PMOS sources and mirrors out of headroom.
     - pfet_01v8 needs 1.1 to 1.3 V of VSG at lengths of 0.5 um and more.
     - pfet_01v8_lvt for every PMOS source and mirror.
   * - TIA
     - 100 mV output common-mode offset.
     - The first CMFB pair ran at high VSG and pushed its tail into triode.
     - Pair of W 8 um, L 1 um, balancing offset against common-mode phase margin.
   * - TIA
     - 47 mV of input-pair margin at ss_hot.
     - Input pair at L 0.35 um.
     - L 0.5 um and a second stage of twice the width.
   * - TIA
     - Outputs latched at vdd after power-up (review finding S1).
     - The inputs follow the outputs through RF and turn the PMOS pair off, and the CMFB turns the loads off.
     - The reference half of the CMFB pair feeds the first-stage outputs.
   * - TIA
     - 43 nV/rtHz of output noise at 1 MHz.
     - First-stage loads of W 6 um, L 1 um, mostly 1/f noise.
     - W 12 um, L 4 um: 25 nV/rtHz.
   * - bias
     - vcm too high.
     - nfet_01v8 needs about 300 um to give 0.5 V at 20 uA.
     - W 160 um, L 1 um: 0.552 V at tt.
   * - bias
     - Reference current moved 25 %/V with the supply.
     - Channel-length modulation in L 1 um mirrors.
     - L 4 um mirrors and a separate vbp diode: 8 %/V.
   * - benches
     - Held phase lost at the operating point (p0 and p180 both high).
     - From a cold start the TIA does not converge, ngspice falls back to gmin stepping, which drops the nodesets and leaves the latches at their symmetric point.
     - Nodesets on the enables, the bias, the LNTA and inside both TIAs (benches/held_phase.spice); every held-phase bench checks the phases.
   * - benches
     - Start-up ramp began at full supply.
     - The transient's operating point used the DC value of the ramp source.
     - A supply-start parameter, and the deck fails unless vdd starts at zero.
   * - benches
     - Held-phase check passed silently.
     - In ngspice control lines, ``<`` and ``&`` inside ``let`` are taken as redirection.
     - ``lt`` and ``and``.
   * - benches
     - Values of 82 V in the duty waveforms.
     - ``option interp`` with a transient start time.
     - Removed.
   * - ripple
     - Model gain 6 dB high.
     - The differential transimpedance from a current driven into one input and out of the other is twice RF, and the gain equation took it as RF.
     - Gain is Gm c Zt / 2.
   * - ripple
     - Gm from the switch conductance read above the current through Cc.
     - The device's gds leaves out its series resistance (35.2 mS against 31.3 mS measured through an ammeter at tt).
     - Gm is the current through Cc.
   * - ripple
     - Effective duty of 0.07 at tt.
     - Each switch was weighted by its conductance against full overdrive, but a partly-on switch alone still takes the current.
     - Each switch is weighted by its share of the four switch conductances.
   * - benches
     - s11, stability and ripple gave no value at ff_cold, and the tran headroom read -713 mV there.
     - With the second-round divider the first Newton solve failed at ff_cold, and gmin stepping left all four phases low.
     - Nodesets on the divider's own nodes in the held-phase set; tran checks the held phase before it takes the headroom.
   * - tran
     - 16 to 20 minutes a run.
     - A whole baseband period of 1 us after settling.
     - Half a period, fitted as one rotating phasor: 7 to 11 minutes.
   * - iip3
     - Timed out after 30 minutes.
     - A 2 us window, chosen so that a pilot at +1.5 MHz held whole periods.
     - Pilot at +2 MHz and a 1 us window: 15.6 minutes. The pilot's extra droop makes iip3 read about 0.35 dB low.
   * - lo_core layout
     - lop_buffered shorted to lon_buffered at the centre of the cell, and one NMOS and one PMOS went missing in LVS.
     - The two mirrored halves met with no gap, so the gate columns of the two centre deskew inverters fell on the same x and shorted on metal2.
     - Two empty slots in the middle of the row.
   * - lo_core layout
     - ``magic::gencell`` failed in batch mode.
     - It fails when it names the instance under ``-dnull``.
     - ``magic::gencell_makecell``, then ``getcell`` at the measured origin.
   * - lo_core layout
     - Gate contacts of multi-finger devices came out on alternate sides.
     - For nf above 1 the generator alternates the gate contacts whatever topc and botc say.
     - Every device is drawn as nf=1 units in parallel, which LVS sums. Each switch then has 10.44 um2 of drain and of source, against 5.22 and 6.53 um2 in the nf=8 schematic.
   * - lo_core layout
     - A 9.33 um device split in two became 2 x 4.67 um.
     - The generator keeps W on a 10 nm grid.
     - Units of 4.67 and 4.66 um.
   * - lo_core layout
     - LVS failed on the switch width.
     - The width read from the netlist as 36 was divided as an integer, giving 4 um units.
     - ``double()``.
   * - lo_core layout
     - The phase wires spread from 20.8 to 24.9 fF; vss shields between them raised it to 24.1 to 28.8 fF.
     - Track order, and the shields' coupling.
     - No shields; tracks in the order p270 p0 p180 p90 at 1.2 to 1.4 um pitch, which balance the I and Q pairs within 0.2 fF.
   * - lo_core layout
     - nor nets of 16.3 to 18.6 fF.
     - Each latch sat away from the slices whose NOR outputs it takes.
     - Each latch between those two slices: 11.7 to 12.7 fF.
   * - noise estimate
     - The noise spectrum was not found.
     - ngspice numbers plots across all analyses, and a one-point noise run makes no integrated plot.
     - Two-point noise runs, ``setplot previous`` and a check of the file header.
   * - noise estimate
     - Device contributions did not add up to the total.
     - Transistor parts are named onoise.m...id and resistor parts onoise_r..._thermal.
     - The reader takes both forms and checks that the devices sum to the total.
   * - noise estimate
     - The other TIA's coupling read four times too weak against a transient.
     - rfmix was taken as tied to ground in the gaps between switch windows.
     - rfmix floats in the gaps, so its capacitance carries charge from one phase to the next.
   * - noise estimate
     - Harmonic sums 4 to 7 % short.
     - The sums stopped at the 9th harmonic.
     - Sums to the 40th harmonic.
   * - noise estimate
     - TIA current trials put the outputs at 0.41 V.
     - Only the tail was scaled.
     - The first stage and its CMFB are scaled together.
   * - LNTA search
     - The present LNTA misses the search's own -12 dB screen with the drawn switch (-11.67 dB).
     - The screen now sees 60.7 ohm and 92 fF where it saw 70 ohm and 80 fF.
     - Not adopted: the bench meets the S11 limit at every corner (see LNTA).
   * - benches
     - tran gave no headroom after the switch moved to a replica.
     - The deck saves few vectors, and the operating point keeps only those, so v(xdut.rfmix) was missing.
     - The overdrive is the replica's own vgs less its vth.
   * - benches
     - Probes, .ic and nodesets named nets inside the divider, which the extraction renames.
     - signoff renames probes only for a cell that the deck instantiates itself.
     - Enables, NOR outputs and buffered LO lines are divider ports; benches name lo_core nets.
   * - divider, extracted
     - No division at tt on the first extraction.
     - The 1.49 / 3.73 um LO stage with 15 fF of wire swung the buffered LO only from 0.36 to 1.67 V, and the NOR outputs peaked at 1.16 V; the first-cut sizes had no margin for wiring.
     - Sizing on the extraction (see Drawn core).
   * - divider, extracted
     - Two-stage LO buffers of 6 / 15 and 8 / 20 um swung rail to rail, but the phases peaked at 0.9 to 1.4 V and the order broke.
     - The 6 um enable PFET of each NOR was too slow against its wiring.
     - Larger NOR gates.
   * - divider, extracted
     - All four NORs stayed enabled and the phases stuck high with a 10 um enable PFET and a 30 um shared PFET.
     - The 2 um NOR NMOS left a NOR output at 1.1 V, and e0 rose 87 to 116 ps after e180 fell.
     - NOR NMOS 7.5 um, with the enable NMOS sized to hold the wrong pulse.
   * - divider, extracted
     - With shared PFETs of 48 to 60 um every NOR pulsed every half period at ff_cold (30 to 35 % duty, -24 to -44 ps gap), and tt did not divide.
     - The loop fell further behind the larger NOR gates.
     - Latch sized with the NOR gates; no candidate with two LO stages divided at tt in a random search.
   * - divider, extracted
     - A single LO stage of 20 / 48 um divided everywhere at 27 to 33 % duty, and its 48 um PFET in three units failed LU.3.
     - Phases too wide, and P diffusion too far from the N tap.
     - Stage PMOS 23.5 um; units of 13.5 um or less.
   * - divider, extracted
     - tt duty 4 to 10 % below ff_cold.
     - The shared node sagged to 0.8 V at tt while the late enable let the other gate draw, and the tt phases were slew-limited.
     - Shared PFET 67 um, the stage PMOS balanced, and a strong second-driver PMOS with a regular-Vt NMOS.
   * - divider, extracted
     - The latches lost count within about ten output periods with a 2.77 um enable NMOS.
     - The wrong pulse reached about 1 V at tt.
     - Enable NMOS 8 um.
   * - divider, extracted
     - Cutting the shared PFET, enable PFET, stage NMOS or first-driver NMOS by 20 to 30 % dropped tt duty to 8 to 13 % or lost division.
     - The phase path at tt has no margin left.
     - Kept; the current is over budget (see Drawn core).
   * - power
     - 21.38 mW at tt with the extracted lo_core, over the 20 mW limit.
     - The resized divider draws 9.2 mA.
     - TIA second-stage sources from 11 to 4 units (20.24 mW in a trial), then the divider trims and 28 um switches: 19.06 mW.
   * - TIA
     - IIP3 -13.5 dBm at tt with the second stages at 4 units, against the -12 dBm stretch row.
     - The blocker current through the feedback takes a larger share of the smaller output stage.
     - 6 units: -10.1 dBm at 19.39 mW.
   * - divider, extracted
     - Shared PFET 62 um: tt duty 20.5 to 21.3 %; enable PFET 13 um: 19.9 % at 4.97 GHz.
     - The NOR rise at tt has no margin.
     - Both kept (67 and 14.3 um).
   * - divider, extracted
     - Drivers of 2.5 / 8 and 8.5 / 14 um, or the 36 um switch with trimmed drivers: the tt peak fell to 1.67 V.
     - Less gate drive on the switches.
     - 28 um switches with drivers of 2.8 / 9 and 9.5 / 16 um: 8.57 mA.
   * - duty bench
     - The held phase was not reached at ss_cold and 1.89 V, so the envelope could not be written.
     - The first Newton solve failed, and gmin and source stepping left the latches in the other state, dropping the .ic.
     - The duty and iq benches take the shared held-phase nodesets, and the held-phase file raises the Newton iterations before gmin stepping (itl1 1000).
   * - measurement
     - The phase-order check refused records that start after a p0 pulse and end inside a period, as more than one pulse per output period.
     - Pulses before the first p0 were counted against the whole periods.
     - Only pulses from the first p0 on are counted; a synthetic case with partial periods at both ends is in the tests.
   * - gain equation
     - The ripple bench's gain equation read 1.5 dB under the tran bench at tt (37.2 against 38.7 dB).
     - The held-phase Gm overstates the current into the running mixer, and the conductance-share weights count the charge that rfmix carries through the gaps as lost.
     - The model solves rfmix in harmonics of the LO with measured switch windows and the LNTA's Norton current; it reads 38.91 dB at tt.
   * - model
     - A model run started by hand outside signoff read 0.4 dB above the same run under signoff sim.
     - ngspice ran without signoff's start-up file and its compatibility mode, which moves device figures.
     - The model's decks run in the environment that signoff gives its command benches and write no start-up file of their own.
   * - agree bench
     - The first agree run failed its held-phase check and left the Cc value out.
     - The deck's .save list dropped v(vdd), and a vector made at the operating point is gone in the transient's plot.
     - The check compares with the supply parameter, and the Cc value passes to the transient as a variable.
   * - lo_core, extracted
     - About -1.2 deg of I/Q error at tt without mismatch, against 0 to 0.5 deg on the schematic.
     - The I and Q slices of the drawn core differ by about 1.4 ps. Later located in part: lon_buffered carries 1.4 fF more wiring than lop_buffered, which gives -0.69 deg (see Slow corners).
     - The redraw kept the same router, and the error (-0.95 deg, mean of the 25 iq samples) stays listed for a mirrored track assignment.
   * - faults
     - The first whole run with the Cc fault failed its faults check, which refused the fault as able to catch nothing.
     - The fault was aimed at the cg row, which already fails at ss_cold and ss_hot where the divider does not divide, and a fault must turn a passing item into a failing one.
     - A project row cg_tt holds the model's gain at the typical corner, as function_tt does on transistors, and the fault is aimed at it.
   * - ripple bench
     - At ff_cold, mismatch samples 7 and 19 of 20 give no value: the held phase is not reached at the operating point (all four phases near 0 V).
     - The first Newton solve fails and gmin stepping leaves latch A in its other state. More Newton iterations (5000), source stepping and skipping the first solve were tried on sample 7 and did not help.
     - Not fixed. With the present divider sizes sample 14 misses instead, and the other 19 give 65.05 dB or more. Listed with the ripple row.
   * - divider, stand-in
     - No sizing divided at 1.62 V on ss silicon, from the plan's single-stage trial through latch grids, pin-driven NOR pairs and searches.
     - The enable loop's floor, about 110 ps against 100.6 ps (see Slow corners).
     - None within the form; the rows stay pending and a change of form needs a design review.
   * - divider, extracted
     - The first power trim (7.9 mA at tt) lost the order at ss_hot, 1.98 V and 4.97 GHz, the case of the project's row overlap_high_supply.
     - A 5.5 um enable NMOS let the disabled NOR's wrong pulse through at the top of the supply on slow silicon; each other trimmed group did the same alone.
     - Enable NMOS back to 7 um, checked on the extraction.
   * - divider, stand-in
     - The stand-in read 1.5 % more duty at tt than the extraction and divided where the extraction did not at ss_hot and 1.98 V.
     - Its wire loads were the extraction's capacitance to the rails only, while the coupling between the switching nets slows them too.
     - Loads raised until the duty at tt and ff_cold matched within 0.5 %; the last steps and every check on the extraction.
   * - duty bench
     - The new wrong-pulse figure refused a run at ss_hot and 1.98 V that divides.
     - It looked for a NOR output's own pulses at half supply, and there the disabled NOR's wrong pulse crosses half supply too, which the first driver filters.
     - The window follows the phase's own pulses, which the order check has accepted, and a wrong pulse past half supply is reported, not refused.
   * - duty bench
     - The first LO drive power read 0.36 mW for both pins at tt.
     - It was the power that the 50 ohm sources deliver, and their 25 ps ramps charge the pins almost without loss.
     - The pin capacitance comes from the charge on each rising edge, and the drive power is that of a CMOS buffer, c vdd^2 f.
   * - lo_core, drawn
     - With each finger's poly gate resistance in series with its gate, the wide-finger drawing lost its phase order at tt at both LO ends and gave 19.95 % duty at ff_cold and 4.97 GHz.
     - Single fingers of 2.8 to 13.4 um, each fed at one end, up to 1.4 kohm against about 23 fF of gate; the kit's models (rgatemod = 0) and the C-only extraction hide it from every other run.
     - Every device redrawn in fingers of at most 2 um on shared diffusions (214 ohm at most), and the duty_gate bench with its rows at tt and ff_cold.
   * - layout script
     - Two device cells of different sizes corrupted each other in the redrawn core.
     - Magic's generator names a cell by a hash of its parameter values alone, and w = 1.15 um in 3 fingers and w = 1.95 um in one shared a name.
     - Each generated cell is renamed at once by its model, width and finger count.
   * - layout script
     - Strips were placed off their diffusions.
     - select bbox kept the extent of an earlier selection.
     - Strip positions come from the generator's geometry (0.44 um apart for one finger, 0.48 um for several), checked against the cell's box.
   * - layout script
     - Devices abutted on a shared strip failed DRC (poly.4, lvtn.3a and lvtn.3b).
     - Neighbours of unlike finger width or threshold type cannot share a diffusion edge.
     - No abutment between devices.
   * - lo_core, drawn
     - The first two narrow-finger drawings did not divide at tt; the fifth divided at 4.80 GHz only.
     - Longer rows and enables side by side: up to 7.2 fF of coupling between enables, and the buffered lines at 36.8 fF against 25.9 fF.
     - Four-row bands about two gate bars, enables interleaved with local nets, PFET-only nets on the top tracks (see Drawn core).
   * - divider, drawn
     - On the narrow-finger drawing the wide-finger sizes overlapped at ff_cold (25.36 %, gap -1.28 ps) and did not divide at tt and 4.97 GHz.
     - Heavier buffered lines and enables, and narrow fingers with about 3 % less drive per micron; every width moves tt more than ff_cold.
     - Latch PFETs 10.92 and 12 um and second drivers 7.5 / 12 um, eleven trials recorded in Drawn core; the duty at tt and the gap at ff_cold stay outside their budgets.
   * - duty_gate
     - On the redrawn core the bench refused every run: fingers contacted at 0 ends.
     - It read the fed ends from the generator's topc and botc, which the new script turns off because it draws its own gate bars.
     - The script declares gate_ends beside its gate bars; the bench reads it and refuses a declaration beside generator contacts.
   * - lo_core, drawn
     - The narrow-finger drawing keeps +0.75 deg of systematic I/Q error without mismatch (+0.85 deg mean over 25 samples).
     - The enables' couplings to the NOR outputs differ by up to 1.4 fF between mirror pairs; the latches follow the Windmill's rotation, which the placement mirror does not.
     - Not fixed: listed as lo_core_iq_offset for a track plan that follows the rotation, or shields on the enable tracks.

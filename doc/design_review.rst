Design review
=============

The architecture was reviewed before design work by reviewers who saw only the specification, the architecture and the locked limits. Each finding below was shown with a failing case. The figures in the failing cases are first-order estimates, since the review ran no simulation. A second review of the architecture added findings S1 and S2. A review of the first cut, which read its netlists, benches, sign-off run and waveforms, added T1 to T8, a review of the revised plan added V1 to V5, a review of the plan for the slow corners added W1 to W4, and a review of the drawn core, the model and the slow-corner work added X1 to X12. The table holds X1, X2, X3, X7, X10 and X12, which the redrawn core answers; X4, X5, X6, X8, X9 and X11 belong to the release and to the drawing of the TIA. The row Start is a fault of the drawn core found after the redraw.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Enable loop of the Windmill divider at ss_hot, 1.62 V, 4.97 GHz: p90 rising through two series PFETs, e180 falling and e0 rising through two series PFETs take an estimated 137 to 148 ps with a switch on each phase node, against 100.6 ps available before lon falls. A late e0 lets p0 rise beside p180.
     - serious
     - The budget covers the whole loop (85 ps at ss_hot, 4.97 GHz). The divider is simulated first at that corner, and each NOR drives its switch through two inverters if the direct form cannot close the loop with 10 ps of slack within the power budget. nfet_01v8_lvt is allowed in the divider.
     - duty bench prints loop_slack_ps and peak_mv at every corner and both LO ends; the first divider run and its form are recorded in the design notes.
   * - R2
     - Divider current at tt, 4.88 GHz: CV\ :sup:`2`\ f of sensibly sized gates, latches and buffers is 6 to 11 mA, above the first budget, which puts the total over 20 mW.
     - serious
     - Divider budget 7 mA and total 18.5 mW. LNTA and TIA currents are cut first if the divider needs more.
     - duty prints divider_ma; tran prints power_mw at every corner (the power row judges tt).
   * - R3
     - ss_cold: a switch with its channel at vcm conducts only near 1.1 V of a 1.62 V phase, so its effective duty is about 0.17 where the half-supply duty reads 0.225. A model on the half-supply duty reads 1.8 to 2.7 dB high.
     - serious
     - The model takes the effective duty from the phase waveform weighted by the switch conductance, and the gain budget uses 0.17 to 0.22.
     - The model bench takes each switch's conductance window from the phase waveforms of lo_core under its load and prints window_factor (2 |a1| of the window) and effective_duty; its test covers a 25 % rectangle and a pulse with finite edges. The agreement row compares the model with the transistors at every corner where the divider divides.
   * - R4
     - The first verification cost estimate summed to 225 CPU minutes, and a literal ripple run with the whole model per sample to about 465.
     - serious
     - One ngspice run per ripple sample (held-phase .ac, .ac for Gm and transimpedance, a 4 ns transient for the effective duty). About 130 CPU minutes in all.
     - CPU time of each bench and the wall time of the whole run are recorded in the design notes.
   * - R5
     - The constant-gm bias raises overdrive at 85 C by about 1.7 times, so a device sized for 50 mV of margin at ss_cold is in triode at ss_hot, and a resistor-derived vcm moves from 0.43 to 0.72 V.
     - serious
     - Headroom is checked at both ss corners. vcm is the gate of a diode-connected nfet_01v8 carrying reference current. Switches are sized for 70 ohm at ss_hot.
     - tran prints headroom_mv at every corner; the design notes name the worst device.
   * - R6
     - tt: an LNTA search that solves for short-circuit gm ignores its output, where about 35 % of the current is lost to the output node before Cc, for 2 to 4 dB of missing gain.
     - serious
     - The search includes gds, drain capacitance, Cc with its bottom plate and the mixer's RF input, and targets the current delivered into rfmix. Cc is about 2 pF.
     - the search's predicted Gm into rfmix is set beside the held-phase .ac value in the design notes.
   * - R7
     - Latch set and reset swapped, or p90 and p270 swapped at the mixer: the phases run backwards, duty and gap are unchanged, the I/Q error reads near -180 deg with a small sigma, and the baseband spectrum is mirrored.
     - serious
     - The I/Q measurement refuses any order but p0, p90, p180, p270, and the tone fit refuses a result where Q does not lead I by 90 deg within 30 deg for RF above the LO.
     - tests of both refusals on synthetic reversed phases and mirrored baseband waveforms.
   * - R8
     - tt, any transient with the LO running and no mismatch: a symmetric operating point keeps p0 equal to p180 for the whole run, so the outputs stay near zero and duty reads about 50 %.
     - serious
     - Every bench with the LO running starts in the held phase from .ic on the enables and refuses to measure unless each output period holds one pulse of each phase in order.
     - tests of the order check on synthetic symmetric and reversed phases; tran, duty, iq, ripple and iip3 apply it.
   * - R9
     - ss_hot, 358 K: .noise gives the 50 ohm source its noise at the bench temperature, so F - 1 reads low by 290/358, and 7.5 dB reads for 8.3 dB.
     - serious
     - The model refers noise to a 290 K source at every temperature.
     - tests of the 290 K reference with a noiseless gain stage and a 50 ohm source at 85 C, and of the combination with a hot source; the model bench prints nf_db on that reference.
   * - S1
     - A fast vdd ramp lets the PMOS loads pull both TIA outputs to vdd before the first stage works. The inputs follow through RF, the PMOS input pair turns off, the CMFB turns the first-stage NMOS loads off, and the outputs stay at vdd. The start-up row measures only the bias current and still passes.
     - serious
     - The TIA has a start-up path that turns its second stage on when the outputs sit high.
     - startup prints tia_output_error_mv, the largest distance of any TIA output from vcm after the ramp, also from outputs started at vdd; the project's row startup_outputs requires 100 mV or less at every corner and both ramps.
   * - S2
     - With the LO running the switches commutate the capacitance at rfmix, so each TIA input sees about 1 kohm instead of the held-phase Cc. With RF of 5 kohm the OTA noise gain is about 6 and the other TIA couples in with about 5, adding about 1.9 to the noise factor. A 7 dB held-phase figure is really about 8.4 dB.
     - serious
     - The noise model scales the OTA input noise by the gain that the commutated rfmix impedance sets, taken from block .ac at the LO frequency, includes the other TIA's share, and stays marked as an estimate.
     - the model bench prints ota_noise_gain, share_ota and share_other_tia beside nf_db at every corner, with the commutated admittances taken from the measured switch windows.
   * - T1
     - The divider does not divide at 1.62 V on ss silicon: ss_hot and ss_cold at 4.80 and 4.97 GHz give no phase pulses, so duty, overlap, function and ripple fail there. The enable loop's two series-PFET rises take 170 to 210 ps against 100.6 ps at 4.97 GHz.
     - serious
     - None by sizing. The NOR form stays, the rows stay pending with their best figures, and the divider's envelope is measured and published. The work on the slow corners (design notes, Slow corners) tried the plan's single input stage with larger NOR gates, latches sized for their load, the NOR pairs driven from the pins and searches over every width, and none divided at 1.62 V on ss silicon. A change of form needs a design review and is listed as divider_form.
     - ``make envelope`` (table in the design notes); the pending reasons name the best figure.
   * - T2
     - ss_hot at 1.98 V gives 25.9 % duty and a gap of -3.8 ps at 4.80 GHz, because the slew-limited phases widen with their height and their height with the supply.
     - serious
     - Crossed corners are run for every block, and a failing case is kept as a row of the project's own configuration or listed. The gap at ff_cold is checked over mismatch.
     - crossed-corner runs and a 20-sample duty run at ff_cold, in the design notes; the project's row overlap_high_supply (gap at 1.98 V on ss silicon at 85 C) in every sign-off run.
   * - T3
     - The gain equation reads 1 to 2 dB under the transistors at tt (36.2 dB against 38.1 dB).
     - serious
     - The model solves the commutated rfmix node in harmonics of the LO. The missing term was the charge that rfmix holds through the gaps between the narrow conductance windows and hands on to the next switch, which the conductance-share weights counted as lost. The held-phase Gm overstates the current into the running mixer, and the LNTA's Norton current with the commutated Z_rf replaces it.
     - the agreement row at tt and ff_cold, and the model's Gm beside the transistors' current through Cc in the design notes.
   * - T4
     - The noise figure had never been estimated, and a commutated OTA noise gain near 6 could carry a 7 dB figure past the 8 dB limit.
     - serious
     - A first estimate from .noise at tt and ss_hot, with the commutated noise gain, before the switches are drawn.
     - the first estimate at tt and ss_hot in the design notes; the model bench's nf_db at every corner since.
   * - T5
     - The LNTA search modelled a 70 ohm, 80 fF switch where the mixer has 36 um switches.
     - minor
     - The search takes the switch's measured resistance and capacitance and is rerun.
     - the search's prediction beside the s11 bench in the design notes.
   * - T6
     - The duty bench's loop-slack measure ran ``meas`` inside a loop, and a failed ``meas`` keeps the last pass's value, so a missing edge could report a stale figure.
     - minor
     - Loop slack and the phase peak are taken from the written waveforms in Python, and a loop with a missing edge is refused.
     - tests of ``loop_slack`` with a missing edge and with the worst loop first and last.
   * - T7
     - With an externally managed python3 first on PATH, ``pip install`` is refused and set-up stops.
     - minor
     - ``make deps`` falls back to a virtual environment under build/, which the Makefile then puts first on PATH for the benches.
     - ``make deps`` and ``make pytest`` with /usr/bin first on PATH, in the design notes.
   * - T8
     - Every leaf schematic joins every device pin by a net label, with no wire, so a pair, a mirror or a latch cannot be seen on the sheet.
     - minor
     - Devices placed by function with wires for local connections and labels only for nets that leave the sheet. The netlists are unchanged.
     - the netlists of the five leaf cells from ``make netlist`` before and after, compared line by line after sorting: identical, in the same order.
   * - V1
     - Once lo_core is extracted, probes and .ic on nets inside the divider (xdut.xlo.xdivider.e0) name nets that the flat extraction calls otherwise, so the held phase and the order checks are lost.
     - serious
     - The enables, the NOR outputs and the buffered LO lines are ports of the divider and so nets of lo_core, labelled in its layout, and every .ic, nodeset and probe names them (xdut.xlo.e0).
     - the whole sign-off run on the extracted lo_core, with every held-phase and order check passing at tt and ff_cold.
   * - V2
     - tran read the switch threshold from a mixer device by name, and ripple found its switch in the mixer subcircuit; both vanish in the extraction.
     - serious
     - A replica of one switch of the drawn size (benches/switch_replica.spice), on nodes of its own with its gate at p0 and its channel at rfmix, gives the threshold; no bench reads a lo_core device.
     - tran and ripple on the extracted lo_core in the whole sign-off run.
   * - V3
     - A fault patched into the divider schematic reaches only LVS once the layout is simulated.
     - serious
     - The circuit fault is planted in the TIA, which stays schematic, and the layout fault in the Magic script alone.
     - the faults check: the Miller capacitors at a tenth fail the stability row, and two phase wires exchanged at the switches fail LVS.
   * - V4
     - DRC, LVS, extraction, the lo_core duty runs and the faults stage push the whole CI run past 25 minutes.
     - serious
     - The two configurations run side by side.
     - the CI wall time and each stage's time in the design notes.
   * - V5
     - A Gm taken from .ac sees one held switch, not the commutated load of the running mixer, whose impedance also follows the TIA input at the baseband offset.
     - serious
     - The model loads the LNTA with the running mixer's equivalent impedance at each offset, or takes Gm from a short transient.
     - the agreement row at tt and ff_cold; the model's Gm and the transistors' current through Cc, both from the agree bench, in the design notes.
   * - W1
     - In the plan's single-stage trial at ss_cold, 1.62 V and 4.97 GHz, e0 crosses half supply 162 ps after the lon_buffered fall that it must precede, and division rests on the disabled NOR's wrong pulse staying at 0.72 V, under half supply.
     - serious
     - The latch was sized first and then the whole divider (design notes, Slow corners). No sizing of this form divided at 1.62 V on ss silicon, and the analysis there puts the loop's floor near 110 ps against 100.6 ps, so the 10 ps slack is out of reach and the rows stay pending. At tt the loop is still 75 to 80 ps late at half supply, and division there rests on the enable NMOS holding the wrong pulse.
     - the duty bench prints loop_slack_half_ps, wrong_pulse_mv and enable_rail_mv at every corner and both LO ends; the 20-sample mismatch run of the duty bench at ss_cold, in the design notes.
   * - W2
     - A skew budget between the buffered lines would fight the duty balance, since a phase can rise only while its line is low.
     - serious
     - No skew budget. The input stage's PMOS and NMOS set the skew, and the duty balance over corners includes it.
     - the duty and overlap rows at every corner and both LO ends.
   * - W3
     - An 8.5 mA divider leaves nothing of the 20 mW row for extracted wiring.
     - serious
     - The divider was trimmed on the extraction as far as division at ss_hot and 1.98 V (the project's row overlap_high_supply) and on sf silicon at 1.80 V allowed, to 8.35 mA at tt and 4.88 GHz. Deeper trims to 7.9 mA lost one case or the other, so the 8.0 mA budget is not met, and the front end stays under the 20 mW limit. The NOR pairs driven from the pins were tried and did not divide at ss_hot.
     - the power row at tt on the extracted lo_core; divider_ma printed by the duty bench at every corner.
   * - W4
     - The LO input figures came from the stage output, not from the pins.
     - moderate
     - The duty bench measures each pin's capacitance from the charge of its source, its 10 to 90 % edge and the drive power of a CMOS buffer for that load.
     - lo_pin_ff, lo_edge_ps and lo_drive_mw from the duty bench at every corner, a run at tt with 50 ps LO edges, in the design notes and the datasheet.
   * - X1
     - The drawn core divides at tt only because no run sees its gate resistance: with each finger's poly resistance (48.2 ohm per square, one contact, R = 48.2 W / (3 L)) in series with its gate on the extraction, the wide-finger drawing (nf=1 units of 2.8 to 13.4 um) loses its phase order at tt at both LO ends.
     - serious
     - Every lo_core device is drawn in fingers of at most 2 um on shared diffusions, fed at one end from a gate bar, and the schematics give each device's finger count with its reason. A command bench, duty_gate, puts each extracted finger's gate resistance in series with its gate and runs the duty deck.
     - duty_gate on the wide-finger drawing (order lost at tt, 19.95 % at ff_cold and 4.97 GHz) and on the present one (20.51 to 24.35 %, gap 3.1 ps or more), in the design notes, Gate resistance; its rows duty_gate and overlap_gate at tt and ff_cold in the sign-off.
   * - X2
     - The noise estimate leaves out the LNTA's gate resistance, about 21 and 4 ohm with one contact per 4 um finger, which may add 0.2 to 0.4 to the noise factor.
     - moderate
     - The model's LNTA deck puts each device's gate resistance in series with its gate, from W, L and nf with both finger ends fed, as the LNTA's drawing will be (5.36 and 1.07 ohm), and prints its share of the noise factor. The share is 0.029 at tt, under 0.1, so the fingers stay; fed at one end it would be 0.119.
     - nf_gate_share printed by the model at every corner; the nf and nf_dividing rows; the estimate before and after in the design notes, Gate resistance.
   * - X3
     - Rows pending for the slow corners hide regressions at tt and ff_cold: a divider broken at tt fails duty there, but the row is pending, so CI passes.
     - serious
     - Project rows cg_dividing, nf_dividing, duty_dividing, overlap_dividing, function_dividing and agreement_dividing, and lo_core's duty_dividing, hold those rows at tt and ff_cold on the same benches and conditions; none is pending. The ripple row follows with the repair of its held phase.
     - the project rows in both sign-off runs.
   * - X7
     - The wide-finger drawing adds about -1 deg of I/Q error (mean -0.95 deg over 25 samples), since lon_buffered carried 1.4 fF more wiring than lop_buffered.
     - moderate
     - The two halves take mirror-image routing tracks, and the buffered lines now carry 36.78 and 36.98 fF. The mean is +0.85 deg with 0.87 deg of sigma: the enables and phase tracks of the two halves still differ by up to 2.3 fF, and the mean stays listed over its 0.3 deg aim.
     - the iq bench's mean and sigma on the present drawing, in the design notes, Drawn core.
   * - X10
     - ngspice keeps the first .subckt of a name and only warns about a second, so a gate-resistance bench that appends its lo_core after the deck's include of the schematic one simulates the plain lo_core.
     - moderate
     - duty_gate removes the deck's include of lo_core, checks that the assembled deck with every file it includes holds exactly one lo_core, and prints gate_resistors against mos_lines and the largest resistance, failing when the counts differ.
     - the bench's tests (two definitions, a garbled line, a device left without its resistor, merged fingers); gate_resistors and mos_lines printed in every run.
   * - X12
     - The switch replica of the tran and ripple benches kept W = 28 um in 8 fingers while the redrawn mixer has 16.
     - minor
     - The replica takes the mixer's 16 fingers with their junction areas, and a test holds its W, L and nf equal to the mixer's.
     - tests/test_switch_replica.py, which fails on a replica of other size.
   * - Start
     - At tt, a start with every enable low, an LO pause or a 1 us ramp left p0 pulsing with p180.
     - serious
     - An NMOS from vdd lifts each enable with its setting NOR.
     - start and pause rows; make restart.
   * - Hot
     - Duty 17.4 % on typical silicon at 85 C, 1.80 V, which no sign-off corner holds.
     - serious
     - Latch phase NMOS 11.7 um, so enables fall before the LO edge; lift 3.6 um.
     - duty_typical_hot and overlap_typical_hot rows.
   * - CMFB
     - The common-mode margin shown was the Miller loop's last crossing, not the CMFB loop's; ff silicon at 1.62 V went unnamed.
     - moderate
     - No figure; the CMFB margin is stated unmeasured; ff at 1.62 V listed.
     - Pending tia_cmfb_margin and crossed_divider.

Checked and left unchanged
--------------------------

The iq row has samples and no corners, so it runs at the typical corner only, as the specification asks. The gain arithmetic, the droop at 1 MHz, ripple through Cc, the TIA phase margin with a nulling resistor, the held phase as a stable state, the Windmill's rotation from any resolved latch state and the tone fit's error on the start-up transient were recomputed and found sound.

dunlin-quad datasheet
=====================

dunlin-quad is a 2.4 GHz zero-IF receiver front end for the radio of a BLE and IEEE 802.15.4 transceiver, in SKY130 at 1.8 V. It takes a 50 ohm antenna at rfin and a differential LO at twice the RF, and gives differential I and Q baseband voltages for the analog FIR channel filter that follows. A push-pull, inductively degenerated LNTA turns the RF voltage into current. A four-phase passive mixer commutates that current into two fully differential TIAs, and a Windmill divider makes the mixer's four 25 % phases from the LO. A constant-gm bias sets every current, and the same resistor type sets the bias gm and the TIA gain, so the conversion gain follows a resistor ratio over corners. The front end shares its supply with the baseband logic, so supply ripple at the baseband is a design figure.

The architecture follows Thijssen et al., "2.4-GHz Highly Selective IoT Receiver Front End With Power Optimized LNTA, Frequency Divider, and Baseband Analog FIR Filter" (IEEE Journal of Solid-State Circuits), carried from 22 nm FDSOI at 0.7 V to SKY130 at 1.8 V. The changes that the port needed are listed under Porting from 22 nm FDSOI.

Block diagram
-------------

::

                vdd -- Lsp -+                        p0 p90 p180 p270
                            |                        +--+---+---+---+--+
    rfin -+- Lg -- rfg -- [lnta] -- Cc -- rfmix -- [mixer] - bip,bin - [tia I] - bbip,bbin
       Cpad,Cesd            |                        |       bqp,bqn - [tia Q] - bbqp,bbqn
                      vss - Lsn +                    +-- [divider] -- lop, lon
                                     [bias]: vbn to lnta, vbp and vcm to both tia

Lg, Lsn and Lsp are external inductors (Q of 10 at 2.44 GHz), and Cpad (100 fF) and Cesd (75 fF to each rail) are the pad and its protection. They are lumped models in the top level, so a user connects only the antenna to rfin. The divider and the mixer switches form lo_core, the drawn unit.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - bias
     - beta-multiplier constant-gm reference (K = 4, res_high_po), start-up, mirrors, vcm reference (diode-connected nfet_01v8 at about 0.55 V)
   * - lnta
     - nfet_01v8 and pfet_01v8 common-source pair, gates AC-coupled from rfg, drains tied, output AC-coupled to rfmix by Cc (2 pF)
   * - mixer
     - four nfet_01v8_lvt switches of 28 um in 16 fingers, p0 to bip, p90 to bqp, p180 to bin, p270 to bqn
   * - divider
     - one inverting LO input stage per line, four NOR gates with shared top PFETs and two-inverter drivers, two NOR SR latches for the enables, each enable lifted from vdd by an NMOS gated by the NOR output that sets it
   * - tia
     - two-stage Miller OTA with PMOS input pair, 5.2 kohm and 9 pF feedback, 20 pF across the inputs, continuous-time CMFB

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfin
     - input
     - RF input from the 50 ohm antenna, 2.400 to 2.4835 GHz
   * - lop, lon
     - input
     - differential LO at twice the RF, 4.80 to 4.97 GHz, 0 V to vdd, about 45 fF each (see LO input)
   * - bbip, bbin
     - output
     - I baseband, differential, common mode at vcm
   * - bbqp, bbqn
     - output
     - Q baseband, differential, common mode at vcm
   * - vdd
     - supply
     - 1.62 to 1.98 V, shared with the baseband logic
   * - vss
     - ground
     -

For an RF tone above the LO, Q leads I by 90 deg.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V, 1.8 V nominal; the divider meets its duty and gap limits at 4.80 and 4.97 GHz from 1.80 V on typical silicon at 27 and 85 C, from 1.71 V at ff_cold (-20 C), at 1.62 V on ff silicon at 85 C, the one supply run there, and only at 1.98 V on ss silicon (see Divider envelope and Open rows)
   * - Temperature
     - -20 to 85 C
   * - RF source
     - 50 ohm
   * - LO
     - differential, 4.80 to 4.97 GHz, 0 V to vdd, edges of 20 ps or less from 10 to 90 % at the pins (25 ps ramps through 50 ohm per side)
   * - Baseband load
     - 1 pF on each output
   * - Corners of the sign-off
     - tt (1.8 V, 27 C, typical passives), ss_cold (1.62 V, -20 C, high resistance and capacitance), ss_hot (1.62 V, 85 C, high), ff_cold (1.98 V, -20 C, low)

Electrical characteristics
--------------------------

Every figure in this table comes from one whole sign-off run, the clean-clone CI run of this release (``bash .ci/run``, that is ``make test``, 56.3 minutes on 8 cores, with ``make envelope`` and ``make restart`` running at low priority beside it). The IIP3 figure is taken at a single tone level, -24 dBm, where the tones are already compressed (see Open rows). The divider and mixer switches are simulated from the C-only extraction of the drawn lo_core, and the bias, LNTA and TIAs from their schematics. The Source column says whether a figure comes from the model, whose parameters come from block simulations of the same run, or from transistors (schematic blocks with the extracted lo_core). A blank limit marks a figure that the specification does not bound, and a blank corner one where it does not ask for the figure. "No division" marks the ss corners, where the divider does not divide at 1.62 V (see Divider envelope): every figure that needs the LO running has no value there, and the specification's rows for them are recorded as out of reach, with their best figures from the envelope.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 10 12 22

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - Conversion gain, 2.44 GHz to 1 MHz
     - 28 dB min
     - 37.4 dB
     - no division
     - no division
     - 40.2 dB
     - model
   * - Conversion gain, 2.44 GHz to 1 MHz
     - 28 dB min
     - 37.4 dB
     - no division
     - no division
     - 40.0 dB
     - transistors, transient
   * - Conversion gain, 2.44 GHz to 20 MHz
     -
     - 17.9 dB
     - no division
     - no division
     - 23.8 dB
     - transistors, transient
   * - Model against transistors at 20 MHz
     - 1.5 dB max
     - 0.07 dB
     - no division
     - no division
     - 0.24 dB
     - model and transistors
   * - DSB noise figure, 290 K source, estimate
     - 8 dB max
     - 5.66 dB
     - no division
     - no division
     - 3.81 dB
     - model
   * - S11, worst over 2.400 to 2.4835 GHz
     - -10 dB max
     - -14.1 dB
     - -16.7 dB
     - -15.4 dB
     - -12.8 dB
     - transistors, .ac, held phase
   * - Duty at half supply, 4.80 and 4.97 GHz
     - 20 to 25 %
     - 21.9 to 24.2 %
     - no division
     - no division
     - 23.6 to 24.2 %
     - transistors, extracted lo_core
   * - Least gap between phases
     - 0 ps min
     - 4.1 ps
     - no division
     - no division
     - 4.1 ps
     - transistors, extracted lo_core
   * - Duty and least gap after a start with every enable low, and after a 2 ns LO pause with both pins high
     - 20 to 25 %, 0 ps min
     - 21.9 to 24.2 %, 4.1 ps
     - no division
     - no division
     - 23.6 to 24.2 %, 4.1 ps
     - transistors, extracted lo_core
   * - Least gap at 1.98 V, ss silicon, 85 C
     - 0 ps min
     -
     -
     - 7.4 ps
     -
     - transistors, extracted lo_core
   * - Duty and least gap at 1.80 V, typical silicon, 85 C, 4.80 and 4.97 GHz
     - 20 to 25 %, 0 ps min
     - 21.4 to 23.2 %, 8.2 ps
     -
     -
     -
     - transistors, extracted lo_core
   * - I/Q phase error sigma, 25 mismatch samples
     - 1.5 deg max
     - 0.91 deg (mean +1.92 deg)
     -
     -
     -
     - transistors, extracted lo_core
   * - I/Q phase error, no mismatch
     -
     - +1.26 deg
     - no division
     - no division
     - +0.07 deg
     - model (phase waveforms)
   * - Ripple ratio, worst mismatch sample
     - 45 dB min
     - 59.1 dB
     - no division
     - no division
     - 65.0 dB
     - transistors, .ac, and gain equation
   * - Gain from vdd to the baseband, 1 MHz, held phase
     -
     - -23.4 dB
     - no division
     - no division
     - -26.2 dB
     - model (block .ac)
   * - Supply power, LO running
     - 20 mW max
     - 18.8 mW
     - no division
     - no division
     - 24.5 mW
     - transistors, transient
   * - Out-of-band IIP3, tones at 10 and 19 MHz offset, -24 dBm each (stretch)
     - -12 dBm min
     - -8.5 dBm
     -
     -
     -
     - transistors, transient
   * - TIA phase margin, differential
     - 60 deg min
     - 82.0 deg
     - 80.0 deg
     - 82.2 deg
     - 82.7 deg
     - transistors, .ac
   * - TIA phase margin, common mode
     - 45 deg min
     - not measured
     - not measured
     - not measured
     - not measured
     - transistors, .ac
   * - Bias current after a 100 ns or 100 us supply ramp, over its operating point
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - transistors, transient
   * - TIA outputs from vcm after start-up
     - 100 mV max
     - 12.0 mV
     - 14.7 mV
     - 16.9 mV
     - 11.8 mV
     - transistors, transient
   * - Least margin VDS - VDSsat in the signal path
     - 50 mV min (design rule)
     - 244 mV
     - 200 mV
     - 182 mV
     - 307 mV
     - transistors, operating point

The CMFB loop's phase margin is not measured, so the table gives no common-mode figure. The stability bench takes its common-mode figure at the last unity crossing of the in-phase return ratio, above the frequency where its phase has already passed 180 deg, so that figure does not describe the CMFB loop (design notes, TIA; Open rows).

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model combines .noise runs of the LNTA and one TIA with the switches' thermal noise through the commutation, and refers the source to 290 K at every temperature.

.. list-table::
   :header-rows: 1

   * - Share of the noise factor
     - tt
     - ff_cold
   * - LNTA, with its gate resistance
     - 0.759
     - 0.598
   * - of which the LNTA's poly gate resistance (both finger ends fed)
     - 0.030
     - 0.027
   * - LNTA noise folded from 3 and 5 times the LO
     - 0.103
     - 0.051
   * - Mixer switches
     - 0.212
     - 0.062
   * - TIA OTA, through its noise gain (4.64 and 4.68)
     - 1.382
     - 0.552
   * - TIA feedback resistors
     - 0.078
     - 0.028
   * - Other TIA, through rfmix
     - 0.151
     - 0.115
   * - DSB noise figure, estimate
     - 5.66 dB
     - 3.81 dB

The OTA's first-stage loads and input pair dominate. The drawn core's phases peak at 1.56 to 1.61 V at tt, so the switches conduct for a short window (effective duty 0.090) and at 70 ohm; on the schematic the estimate was 5.46 dB. A first estimate with ideal 0.20 windows, made before the drawn core, read 6.38 dB at ss_hot, where the model has no figure yet.

The I/Q error of the drawn core without mismatch is +1.26 deg at tt (the model's phase waveforms; a mean of +1.92 deg over the iq bench's 25 samples), against 0.00 deg on the lo_core schematic. It comes from the layout: the enables of the two halves couple unequally to the NOR outputs, because the latches follow the Windmill's rotation, which the drawing's mirror symmetry cannot follow. On the drawing before the lift NMOS it was +0.75 deg (mean +0.85 deg), and capacitors that equalised those couplings brought that drawing to +0.03 deg on a copy of its extraction. With the lift NMOS, whose gate is the NOR output that sets its enable, and the wider latch NMOS of the present drawing it rose to the present figure; which of the new couplings raised it was not located. The same couplings leave the phases up to 2.0 % of duty apart at tt, p0 the narrowest and p90 the widest. The iq row judges the sigma, not this error, and it is listed for the next drawing.

Conversion gain against baseband frequency
------------------------------------------

.. image:: gain_curve.png

The model's conversion gain at tt against the baseband offset, with the LNTA, switch windows and transimpedance of the model run at tt in the clean-clone CI run, drawn by doc/plots.py as ``make plots`` does. The TIA's feedback pole near 3 MHz sets the fall, which prefilters the FIR filter's alias at 16 MHz.

S11
---

.. image:: s11.png

S11 over the band at each corner, mixer held in one phase (s11 bench of the clean-clone CI run, drawn by doc/plots.py). The worst value sits at the bottom of the band at every corner.

Divider
-------

.. image:: phases.png

The four phases at tt, 4.80 GHz LO, extracted lo_core under its switch and TIA load (duty bench of the clean-clone CI run, drawn by doc/plots.py). Each phase rises more slowly than it falls, so that no two phases overlap.

**Start.** The divider leaves every state of its enables. Each enable has an NMOS from vdd gated by the NOR output that sets it, so a latch whose two NOR outputs are high together, as they are with every enable low or after the LO pins are both held high, is no longer held at ground (design notes, Start state). From every enable low with the LO running from the first instant, and after a 2 ns pause with both LO pins high, the divider divides in order at tt and ff_cold at both LO ends with the duty and gap of the held phase (start bench, rows start_duty, start_gap, pause_duty and pause_gap). After a 1 us supply ramp with the LO running it divides in order at tt, ff_cold and one mismatch sample at tt, with 22.2 to 24.8 % duty (``make restart``; its second mismatch sample was not run to its end on the present drawing). At ss_cold and ss_hot it does not divide at 1.62 V from any start.

Divider envelope
~~~~~~~~~~~~~~~~

.. image:: envelope.png

The highest LO that divides and the duty at both LO ends against supply at each sign-off corner and on typical silicon at 85 C, extracted lo_core (``make envelope``, duty bench, 225 runs). A run divides when each phase pulses once per output period, in order; the duty and gap limits are judged apart from that. From 1.80 V the divider meets both limits at both LO ends on typical silicon, with 21.9 to 24.2 % at 27 C and 21.4 to 23.6 % at 85 C, and at ff_cold from 1.71 V with 22.2 to 24.2 %. On ss silicon it meets them only at 1.98 V, with 21.3 to 24.6 %. Below those supplies it either divides with phases that overlap or fall under 20 %, or does not divide at the upper LO end:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply where duty and gap hold at 4.80 and 4.97 GHz
     - Below that supply
     - Highest dividing LO at 1.62 V
   * - tt, 27 C
     - 1.80 to 1.98 V
     - 1.71 V: divides, phases overlap (up to 30.3 % and 21.6 ps)
     - 4.75 GHz
   * - tt, 85 C
     - 1.80 to 1.98 V
     - 1.71 V: 19.3 % at 4.97 GHz
     - 4.75 GHz
   * - ss_cold
     - 1.98 V only
     - 1.89 V: phases overlap (up to 31.8 % and 27.7 ps)
     - 4.00 GHz
   * - ss_hot
     - 1.98 V only
     - 1.89 V: 18.5 % at 4.97 GHz
     - 4.00 GHz
   * - ff_cold
     - 1.71 to 1.98 V
     - 1.62 V: divides, phases overlap (up to 28.7 % and 14.9 ps)
     - 5.00 GHz, the sweep's top

LO input
~~~~~~~~

Each LO pin drives one inverting input stage (11.5 um nfet_01v8_lvt in 10 fingers and 22.5 um pfet_01v8 in 15). The figures below come from the duty bench on the extracted lo_core in the clean-clone CI run, with 50 ohm sources and 25 ps ramps. The capacitance is the charge into a pin on each rising edge over the supply, so it includes the Miller charge of the stage, and the drive power is what a CMOS buffer needs to swing both pins (c vdd^2 f each).

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - Capacitance per pin
     - Edge at the pin, 10 to 90 %
     - Drive power, both pins
   * - tt, 4.80 GHz
     - 45.5 fF
     - 20.5 ps
     - 1.42 mW
   * - tt, 4.97 GHz
     - 45.3 fF
     - 20.5 ps
     - 1.46 mW
   * - ff_cold, 4.80 GHz
     - 48.0 fF
     - 20.5 ps
     - 1.81 mW
   * - ff_cold, 4.97 GHz
     - 47.7 fF
     - 20.5 ps
     - 1.86 mW

The phases depend on the LO edges. On the wide-finger drawing, with 50 ps ramps (40 ps at the pins) at tt and 4.88 GHz the duty rose to 24.3 to 25.2 % and two phases overlapped by 2.2 ps, so the LO must reach the pins with edges of 20 ps or less.

Layout
------

.. image:: lo_core_layout.png

lo_core, drawn by one Magic script with the kit's device generators (``make gds``, plot by ``make layout-plot``). It is clean in the kit's KLayout deck and Magic's full DRC, matches its schematic in LVS and covers 4092 um2, with 612 fF of wiring in its C-only extraction. Every device is drawn in fingers of 1.15 to 2.0 um on shared diffusions, each gate fed at one end from a gate bar, so no finger's poly carries more than 214 ohm. The lop half and the lon half are mirror images with mirror-image routing tracks, each phase slice is identical, and the switches sit in common centroid with dummies at the row ends.

Porting from 22 nm FDSOI
------------------------

**1.8 V instead of 0.7 V.** SKY130's 1.8 V devices have thresholds of about 0.4 to 0.7 V (the mixer switch's is 0.67 V at tt with its channel at vcm), so a 0.7 V supply leaves no overdrive for a switch, a stack or a divider gate. At 1.8 V the LNTA stacks its NMOS and PMOS between the rails, the TIA keeps at least 182 mV of margin on every signal-path device at ss_hot, and the switches have about 0.5 V of overdrive at the top of their phase. The price is power. The article's front end draws 370 uW and its divider 41 uW (Section VI-D). Here the divider and its LO input stages draw 8.1 to 8.3 mA at tt from 4.80 to 4.97 GHz (duty bench), and the front end 18.8 mW.

**PFETs far weaker than NFETs.** The Windmill's NOR gate makes each rising edge through two series PFETs, which the article chose because NFETs and PFETs of modern processes are nearly equal in strength (Section IV-B). SKY130's pfet_01v8 gives about a third of the current of an nfet_01v8_lvt per micron at ss_hot, which undoes that case. The cost here has three parts. Each NOR drives its switch through two inverters, because a NOR driving its switch directly could not form the phase at ss_hot, and each LO line needs its own input stage, so the phase path has three stages where the article has one. The divider draws 8.1 to 8.3 mA at tt against a budget of 8.0 mA, most of the front end's power. And the divider does not divide at 1.62 V on ss silicon, where the enable loop with its two series-PFET rises takes 170 to 240 ps against the 100.6 ps of half an LO period at 4.97 GHz, and no sizing brings it under about 110 ps (design notes, Slow corners).

**Larger mismatch.** A 40-sample mismatch run of single devices at tt (W 1 um, L 0.15 um, design notes, Mismatch of the kit) gives a threshold sigma of 16.1 mV for nfet_01v8_lvt and 17.8 mV for pfet_01v8, that is about 6.2 and 6.9 mV um. The divider's devices and the switches are sized for speed and drive, several microns wide, and the I/Q phase error sigma over 25 mismatch samples is 0.91 deg at tt, within the 1.5 deg limit. The article reports a simulated I/Q mismatch sigma of 0.60 % for its divider (Section IV-C, Table I).

Open rows
---------

Nothing that the specification asks for is waived. The rows and parts below are not met or not built, and each is on the pending list of the sign-off with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Every row that needs the LO running (conversion gain, noise figure, agreement, duty, overlap, function, ripple) at ss_cold and ss_hot
     - open: the divider does not divide at 1.62 V on ss silicon; its envelope gives the best figures
   * - Divider at 1.62 V on ss silicon
     - open: no sizing of the NOR form divides there (design notes, Slow corners); a change of form needs a design review
   * - Divider below 1.80 V on typical silicon, on ff silicon at 1.62 V, and at the crossed corners (sf and fs at 1.62 V, ss transistors with low passives below 1.98 V)
     - open: typical silicon as in Divider envelope; ff silicon at 1.62 V divides at 4.97 GHz at -20 and 85 C with low and with high passives, but at -20 C its phases overlap (up to 28.7 % and 14.9 ps) with either passives, while at 85 C they hold 22.4 to 24.5 % and 2.8 ps of gap (signoff sim of the duty bench on the extracted lo_core, 1.62 V, at ff_cold and with high passives, each at -20 and 85 C); at the other crossed corners, on the wide-finger drawing, no division and 19.98 % duty on fs transistors at 85 C, 1.80 V and 4.97 GHz, not run again since
   * - TIA common-mode feedback loop's phase margin
     - not measured: the stability bench's common-mode figure is taken at the last unity crossing of the common-mode return ratio, which the CMFB loop does not set (see Electrical characteristics)
   * - .ac benches at three cold crossed corners
     - open: the held phase is not reached, so S11 and stability were not measured there
   * - Divider budgets of the plan
     - not met: duty at tt up to 24.2 % against 24 %, enable loop slack, wrong pulse, enable and phase levels, and 8.1 to 8.3 mA against 8.0 mA (see the design notes, Drawn core, Start state and Typical silicon at 85 C)
   * - I/Q error of the drawn core without mismatch
     - +1.26 deg at tt (mean of the 25 iq samples +1.92 deg), against 0.00 deg on the schematic; the enables' couplings to the NOR outputs differ between the two halves, and the lift NMOS and the wider latch NMOS raised it from +0.75 deg
   * - IIP3 over input level
     - the level sweep finds no linear region at tt, so it gives no intercept (see the design notes)

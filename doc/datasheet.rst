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
     - four nfet_01v8_lvt switches of 28 um, p0 to bip, p90 to bqp, p180 to bin, p270 to bqn
   * - divider
     - one inverting LO input stage per line, four NOR gates with shared top PFETs and two-inverter drivers, two NOR SR latches for the enables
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
     - differential LO at twice the RF, 4.80 to 4.97 GHz, 0 V to vdd, about 42 fF each (see LO input)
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
     - 1.62 to 1.98 V, 1.8 V nominal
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

Every figure in this table comes from one whole sign-off run, the clean-clone CI run of this release (``bash .ci/run``, that is ``make test``, with both ``signoff run`` configurations ending SIGNOFF OPEN). The divider and mixer switches are simulated from the C-only extraction of the drawn lo_core, and the bias, LNTA and TIAs from their schematics. The Source column says whether a figure comes from the model, whose parameters come from block simulations of the same run, or from transistors (schematic blocks with the extracted lo_core). A blank limit marks a figure that the specification does not bound, and a blank corner one where it does not ask for the figure. "No division" marks the ss corners, where the divider does not divide at 1.62 V (see Divider envelope), so every figure that needs the LO running is missing there.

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
     - 38.6 dB
     - no division
     - no division
     - 40.6 dB
     - model
   * - Conversion gain, 2.44 GHz to 1 MHz
     - 28 dB min
     - 38.4 dB
     - no division
     - no division
     - 40.2 dB
     - transistors, transient
   * - Conversion gain, 2.44 GHz to 20 MHz
     -
     - 18.7 dB
     - no division
     - no division
     - 23.9 dB
     - transistors, transient
   * - Model against transistors at 20 MHz
     - 1.5 dB max
     - 0.20 dB
     - no division
     - no division
     - 0.37 dB
     - model and transistors
   * - DSB noise figure, 290 K source, estimate
     - 8 dB max
     - 5.38 dB
     - no division
     - no division
     - 3.77 dB
     - model
   * - S11, worst over 2.400 to 2.4835 GHz
     - -10 dB max
     - -14.0 dB
     - -16.4 dB
     - -15.2 dB
     - -12.8 dB
     - transistors, .ac, held phase
   * - Duty at half supply, 4.80 and 4.97 GHz
     - 20 to 25 %
     - 21.8 to 22.3 %
     - no division
     - no division
     - 23.4 to 23.9 %
     - transistors, extracted lo_core
   * - Least gap between phases
     - 0 ps min
     - 10.1 ps
     - no division
     - no division
     - 4.5 ps
     - transistors, extracted lo_core
   * - Least gap at 1.98 V, ss silicon, 85 C
     - 0 ps min
     -
     -
     - 13.3 ps
     -
     - transistors, extracted lo_core
   * - I/Q phase error sigma, 25 mismatch samples
     - 1.5 deg max
     - 0.53 deg
     -
     -
     -
     - transistors, extracted lo_core
   * - I/Q phase error, no mismatch
     -
     - -1.16 deg
     - no division
     - no division
     - -0.53 deg
     - model (phase waveforms)
   * - Ripple ratio, worst mismatch sample
     - 45 dB min
     - 60.2 dB
     - no division
     - no division
     - 65.3 dB (19 of 20 samples)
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
     - 19.0 mW
     - no division
     - no division
     - 24.2 mW
     - transistors, transient
   * - Out-of-band IIP3, tones at 10 and 19 MHz offset, -24 dBm each (stretch)
     - -12 dBm min
     - -9.7 dBm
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
     - 78.3 deg
     - 77.7 deg
     - 77.4 deg
     - 79.1 deg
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

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model combines .noise runs of the LNTA and one TIA with the switches' thermal noise through the commutation, and refers the source to 290 K at every temperature.

.. list-table::
   :header-rows: 1

   * - Share of the noise factor
     - tt
     - ff_cold
   * - LNTA
     - 0.724
     - 0.567
   * - LNTA noise folded from 3 and 5 times the LO
     - 0.083
     - 0.045
   * - Mixer switches
     - 0.167
     - 0.059
   * - TIA OTA, through its noise gain (5.20 and 4.89)
     - 1.227
     - 0.546
   * - TIA feedback resistors
     - 0.054
     - 0.026
   * - Other TIA, through rfmix
     - 0.194
     - 0.136
   * - DSB noise figure, estimate
     - 5.38 dB
     - 3.77 dB

The OTA's first-stage loads and input pair dominate. A first estimate with ideal 0.20 windows, made before the drawn core, read 6.38 dB at ss_hot, where the model has no figure yet.

The I/Q error of the drawn core without mismatch is about -1 deg at tt (the model's -1.16 deg, and a mean of -0.95 deg over the iq bench's 25 samples), against 0 to 0.5 deg on the lo_core schematic. It comes from the layout: the buffered lon line carries 1.4 fF more wiring than the lop line, which alone gives about -0.7 deg. The iq row judges the sigma, not this error, and it is listed for the next drawing.

Conversion gain against baseband frequency
------------------------------------------

.. image:: gain_curve.png

The model's conversion gain at tt against the baseband offset, with the LNTA, switch windows and transimpedance of one model run at 1 MHz (``make plots``). The TIA's feedback pole near 3 MHz sets the fall, which prefilters the FIR filter's alias at 16 MHz.

S11
---

.. image:: s11.png

S11 over the band at each corner, mixer held in one phase (s11 bench, ``make plots``). The worst value sits at the bottom of the band at every corner.

Divider
-------

.. image:: phases.png

The four phases at tt, 4.88 GHz LO, extracted lo_core under its switch and TIA load (duty bench, ``make plots``). Each phase rises more slowly than it falls, so that no two phases overlap.

Divider envelope
~~~~~~~~~~~~~~~~

.. image:: envelope.png

The highest LO that divides and the duty at both LO ends against supply at each corner, extracted lo_core (``make envelope``, duty bench). The divider divides up to 5.00 GHz from 1.80 V at tt and from 1.62 V at ff_cold. On ss silicon it divides at 4.80 GHz only from 1.89 V and at 4.97 GHz only at 1.98 V, and at 1.62 V only up to 3.50 GHz (ss_cold, the bottom of the sweep) and 3.75 GHz (ss_hot). Where it divides at 4.80 or 4.97 GHz, the duty lies between 20.6 and 23.9 %, except 19.7 % at ss_hot, 1.89 V and 4.80 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest dividing LO at 1.62 V
     - Lowest supply dividing at 4.97 GHz
   * - tt
     - 4.25 GHz
     - 1.80 V
   * - ss_cold
     - 3.50 GHz
     - 1.98 V
   * - ss_hot
     - 3.75 GHz
     - 1.98 V
   * - ff_cold
     - 5.00 GHz
     - 1.62 V

LO input
~~~~~~~~

Each LO pin drives one inverting input stage (11.5 um nfet_01v8_lvt and 22.5 um pfet_01v8). The figures below come from the duty bench on the extracted lo_core (``signoff sim``), with 50 ohm sources and 25 ps ramps. The capacitance is the charge into a pin on each rising edge over the supply, so it includes the Miller charge of the stage, and the drive power is what a CMOS buffer needs to swing both pins (c vdd^2 f each).

.. list-table::
   :header-rows: 1

   * - Corner, LO
     - Capacitance per pin
     - Edge at the pin, 10 to 90 %
     - Drive power, both pins
   * - tt, 4.80 GHz
     - 42.3 fF
     - 20.5 ps
     - 1.31 mW
   * - tt, 4.97 GHz
     - 42.0 fF
     - 20.5 ps
     - 1.35 mW
   * - ff_cold, 4.80 GHz
     - 45.0 fF
     - 20.5 ps
     - 1.69 mW
   * - ff_cold, 4.97 GHz
     - 44.7 fF
     - 20.5 ps
     - 1.74 mW

The phases depend on the LO edges. With 50 ps ramps (40 ps at the pins) at tt and 4.88 GHz the duty rises to 24.3 to 25.2 % and two phases overlap by 2.2 ps, so the LO must reach the pins with edges of 20 ps or less.

Layout
------

.. image:: lo_core_layout.png

lo_core, drawn by one Magic script with the kit's device generators (``make gds``, plot by ``make layout-plot``). It is clean in the kit's KLayout deck and Magic's full DRC, matches its schematic in LVS and covers 2884 um2, with 503 fF of wiring in its C-only extraction. The four phase slices are mirrored, the latches, shared PFETs and input stages are mirror pairs, and the switches sit in common centroid with dummies at the row ends.

Porting from 22 nm FDSOI
------------------------

**1.8 V instead of 0.7 V.** SKY130's 1.8 V devices have thresholds of about 0.4 to 0.7 V (the mixer switch's is 0.67 V at tt with its channel at vcm), so a 0.7 V supply leaves no overdrive for a switch, a stack or a divider gate. At 1.8 V the LNTA stacks its NMOS and PMOS between the rails, the TIA keeps at least 182 mV of margin on every signal-path device at ss_hot, and the switches have about 0.5 V of overdrive at the top of their phase. The price is power. The article's front end draws 370 uW and its divider 41 uW (Section VI-D). Here the divider and its LO input stages draw 8.35 mA at tt, 4.88 GHz (design notes, Slow corners), and the front end 19.0 mW.

**PFETs far weaker than NFETs.** The Windmill's NOR gate makes each rising edge through two series PFETs, which the article chose because NFETs and PFETs of modern processes are nearly equal in strength (Section IV-B). SKY130's pfet_01v8 gives about a third of the current of an nfet_01v8_lvt per micron at ss_hot, which undoes that case. The cost here has three parts. Each NOR drives its switch through two inverters, because a NOR driving its switch directly could not form the phase at ss_hot, and each LO line needs its own input stage, so the phase path has three stages where the article has one. The divider draws 8.35 mA at 4.88 GHz against a budget of 8.0 mA, most of the front end's power. And the divider does not divide at 1.62 V on ss silicon, where the enable loop with its two series-PFET rises takes 170 to 240 ps against the 100.6 ps of half an LO period at 4.97 GHz, and no sizing brings it under about 110 ps (design notes, Slow corners).

**Larger mismatch.** A 40-sample mismatch run of single devices at tt (W 1 um, L 0.15 um, design notes, Mismatch of the kit) gives a threshold sigma of 16.1 mV for nfet_01v8_lvt and 17.8 mV for pfet_01v8, that is about 6.2 and 6.9 mV um. The divider's devices and the switches are sized for speed and drive, several microns wide, and the I/Q phase error sigma over 25 mismatch samples is 0.53 deg at tt, within the 1.5 deg limit. The article reports a simulated I/Q mismatch sigma of 0.60 % for its divider (Section IV-C, Table I).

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
   * - Divider at the crossed corners (tt below 1.80 V, sf and fs at 1.62 V, ss transistors with low passives below 1.98 V)
     - open: no division there; 19.98 % duty on fs transistors at 85 C, 1.80 V and 4.97 GHz, and 19.66 % at ss_hot, 1.89 V and 4.80 GHz
   * - .ac benches at three cold crossed corners
     - open: the held phase is not reached, so S11 and stability were not measured there
   * - Ripple ratio at ff_cold
     - one of 20 mismatch samples misses the held phase at its operating point and gives no value
   * - Divider budgets of the plan
     - not met: enable loop slack, wrong pulse, enable and phase levels, and 8.35 mA against 8.0 mA (see the design notes, Slow corners)
   * - I/Q error of the drawn core without mismatch
     - about -1 deg at tt (mean of the 25 iq samples -0.95 deg), against 0 to 0.5 deg on the schematic; the unequal wiring of the two buffered LO lines explains most of it
   * - IIP3 over input level
     - the level sweep finds no linear region at tt, so it gives no intercept (see the design notes)

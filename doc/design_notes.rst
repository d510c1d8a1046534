Design notes
============

These notes record how each block was sized, which runs decided it, and every design failure met on the way with its cause and fix. Unless a line says otherwise, a figure comes from the schematic (xschem netlists of the leaf cells, estimated wire loads, kit models) through ``signoff sim`` of the named bench at the named corner.

Divider
-------

DIVIDER_NOTES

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
     - about 2 pF, as the plan sets for Cc
   * - Gate resistors
     - res_high_po 0.35 um: 21.9 kohm (NMOS, from vbn), 43.7 kohm (PMOS, from the drains)
     - above the 10 kohm and 20 kohm floors

The search predicts a worst S11 of -12.15 dB at tt and 46.8 mS of RF current through Cc per available input volt (43.2 mS into the mixer with the layout estimate). The s11 bench measures the Cc branch current at 2.44 GHz in the held phase:

.. list-table::
   :header-rows: 1

   * - Corner
     - s11_db
     - gm_ms
   * - tt
     - -15.46
     - 43.7
   * - ss_cold
     - -18.51
     - 35.3
   * - ss_hot
     - -17.24
     - 36.0
   * - ff_cold
     - -14.00
     - 54.8

The predicted and measured Gm at tt differ by 0.6 dB. The LNTA draws 0.93 mA at tt. The NMOS runs at 11.7 uA/um where its 4 um diode runs at 10 uA/um, because its drain sits higher (DIBL).

TIA
---

Each TIA is a fully differential two-stage Miller OTA with RF and CF feedback and a 20 pF differential input capacitor.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Input pair
     - pfet_01v8_lvt, W 60 um, L 0.5 um, 6 fingers, bulk at its tail
     - weak inversion for gm; L 0.5 um keeps 167 mV of margin at ss_hot
   * - PMOS sources
     - pfet_01v8_lvt units of W 20 um, L 1 um from vbp; tail 10 units (200 uA), second stage 11 units each, CMFB tail 4 units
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

The reference half of the CMFB pair feeds its current into the two first-stage outputs. In the latched state (outputs at vdd, input pair and loads off) that current alone lifts the first-stage outputs and turns the second stage on, so the outputs settle in about 120 ns. The startup bench starts one run in exactly that state.

The 0 V sources vprobe_p and vprobe_n between the second-stage drains and the outputs are loop-gain probes for the stability bench (Tian's method, run once in antiphase for the differential loop and once in phase for the common-mode loop). They are plain wires in normal operation.

Bias
----

The reference is a beta multiplier with K = 4 (nfet_01v8 W 20 um, L 4 um, pfet_01v8_lvt mirrors W 40 um, L 4 um, res_high_po W 1 um, L 11 um), about 20.8 uA at tt, 14.9 uA at ss_cold and 23.1 uA at ff_cold. Its start-up has a weak pull-up under 1 uA, a pull-down that holds it off once current flows, and an injection device that is off in operation. vcm is a diode-connected nfet_01v8 W 160 um, L 1 um carrying one reference copy (0.552 V at tt, 0.52 to 0.59 V over the corners). vbn is a diode-connected nfet_01v8 W 4 um, L 0.15 um carrying two copies (40 uA at tt, 27 uA at ss_cold). vbp is a separate pfet_01v8_lvt W 20 um, L 1 um diode fed by an NMOS copy, matching the TIA source unit. The bias draws 0.126 mA at tt.

Headroom
--------

The tran bench prints headroom_mv, the least VDS minus VDSsat over the LNTA and TIA signal-path devices and the overdrive of the on mixer switch, from the held-phase operating point, and names the device in its log.

HEADROOM_NOTES

Verification cost
-----------------

COST_NOTES

Design failures
---------------

FAILURE_NOTES

Slow corners: single large input stage
=======================================

This is the first of three recorded attempts to make the Windmill divider divide at 1.62 V on ss silicon (ss_cold and ss_hot) at 4.80 and 4.97 GHz with its NOR form kept. The design notes, Slow corners, give the analysis that the three attempts share.

Stand-in
--------

Every trial ran the duty bench through ``signoff sim`` on a divider netlist written from a set of widths, with the xschem netlists of the other cells and wire loads to ground taken from the extraction of the first drawn lo_core: buffered lines 22 fF, shared nodes 29 fF, phases 17 fF, NOR outputs and enables 12 fF, driver nodes 6 fF, latch stack nodes 5 fF. On the sizes of the first drawing the stand-in read 23.6 % duty, 5.7 ps of gap and 7.94 mA at tt and 4.97 GHz, where the extraction read 22.65 to 22.93 %, 6.75 ps and 8.67 mA. All devices have L = 0.15 um.

Starting point
--------------

With the sizes of the first drawing, no phase crosses half supply at ss_hot or ss_cold at 4.97 GHz. The input stage's 23.5 um PMOS lifts the buffered lines only to 1.47 V (ss_hot) and 1.35 V (ss_cold) within half an LO period, with 79 ps rises at ss_hot, so the NOR outputs never fall below 0.61 and 0.78 V. Every latch's set NMOS stays on, all four enables sit at ground, and all four NOR gates follow the LO every half period.

Sizes
-----

The architecture's single-stage trial, one large inverting stage per LO line:

.. list-table::
   :header-rows: 1

   * - Device
     - W um
   * - LO input stage, NMOS lvt / PMOS
     - 40 / 80
   * - Shared PFET
     - 72
   * - NOR enable PFET
     - 24
   * - NOR NMOS
     - 14
   * - First driver, NMOS / PMOS
     - 8 / 14
   * - Second driver, NMOS / PMOS
     - 26 / 32
   * - Latch phase NMOS, phase-gated PFET, enable-gated PFET
     - 7.8 / 9.9 / 11 (present), then 10 / 13 / 15 to 20 / 26 / 28
   * - Latch grid
     - 24 latch and enable NMOS sizings; the first-cut latch 3.65 / 4.44 / 3 with enable NMOS of 3.3 to 14

Runs
----

The duty bench at ss_hot and ss_cold, 1.62 V, 4.97 GHz, on the stand-in: the trial sizes with the present latches, with the larger latches, over the latch grid, and over the first-cut latch with the enable NMOS swept, each also without the wire loads. One run at tt and 4.97 GHz for the current.

Results
-------

The buffered lines now swing rail to rail, with 44 ps rises and 25 ps falls at ss_hot, so the input stage no longer limits. No sizing divided at ss_hot or ss_cold. With the present latches and with the larger ones, the enables swing only from 0.1 to 1.1 V and take about 300 ps to rise, and the phase order breaks. Wider latch PFETs load the NOR outputs and flatten the NOR pulses. The latch grid and the enable NMOS sweep divided in no case, with or without wire loads. The trial sizes drew 11.97 mA at tt and 4.97 GHz, against 7.94 mA for the sizes of the first drawing.

Best figure
-----------

No division at 1.62 V on ss silicon at either LO end. The enable loop, not the input stage, is the limit once the lines swing rail to rail.

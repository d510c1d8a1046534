Slow corners: NOR pairs driven from the pins
============================================

This is the second of three recorded attempts to make the Windmill divider divide at 1.62 V on ss silicon (ss_cold and ss_hot) at 4.80 and 4.97 GHz with its NOR form kept. The design notes, Slow corners, give the analysis that the three attempts share.

Stand-in
--------

As in the first attempt (Slow corners: single large input stage): the duty bench through ``signoff sim`` on a divider netlist written from a set of widths, with the xschem netlists of the other cells and wire loads to ground from the extraction of the first drawn lo_core. All devices have L = 0.15 um.

Sizes
-----

The LO input stages are taken out. The shared PFET and the LO NMOS of each NOR pair take their gates straight from the pins, which the bench drives rail to rail from 50 ohm sources with 25 ps ramps, so the NOR gates see the fastest LO edge that the part's input allows. The latches are the real ones, as drawn in the first drawing (phase NMOS 7.8 um, phase-gated PFET 9.9 um, enable-gated PFET 11 um), and eight latch sizings were tried.

Runs
----

The duty bench at ss_hot, 1.62 V and 4.97 GHz, on the stand-in, once for each latch sizing.

Results
-------

No latch sizing divided at ss_hot. With the input stage's delay and its slow rise gone, what remains is the enable loop: a NOR output rising through two series PFETs, the other enable falling through the latch's phase NMOS, and the enable rising through two series PFETs into its load. Even its enabling half, a NOR rise and an NMOS fall, takes about 120 ps at ss_hot against 100.6 ps of half an LO period (design notes, Slow corners), so the next NOR gate's pulse waits for its enable rather than for the LO.

Best figure
-----------

No division at 1.62 V on ss silicon at 4.97 GHz, even with the NOR gates driven from the pins. The input stage is not what stops the divider there.

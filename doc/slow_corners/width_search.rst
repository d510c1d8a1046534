Slow corners: searches over all thirteen widths
===============================================

This is the third of three recorded attempts to make the Windmill divider divide at 1.62 V on ss silicon (ss_cold and ss_hot) at 4.80 and 4.97 GHz with its NOR form kept. The design notes, Slow corners, give the analysis that the three attempts share.

Stand-in
--------

As in the first attempt (Slow corners: single large input stage): the duty bench through ``signoff sim`` on a divider netlist written from a set of widths, with the xschem netlists of the other cells and wire loads to ground from the extraction of the first drawn lo_core. All devices have L = 0.15 um.

Sizes
-----

The thirteen widths of the divider, each searched: LO input stage NMOS and PMOS, shared PFET, NOR enable PFET, NOR LO NMOS, NOR enable NMOS, latch phase NMOS, phase-gated PFET and enable-gated PFET, first driver NMOS and PMOS, second driver NMOS and PMOS. The searches started from the sizes of the first drawing (input stage 13 / 23.5 um, shared PFET 67 um, NOR 14.3 / 7.5 / 7 um, latch 7.8 / 9.9 / 11 um, first driver 2.8 / 9 um).

Runs
----

#. A random sample of 54 sizings over wide ranges, the duty bench at ss_hot, 1.62 V and 4.97 GHz.
#. A local search for the highest LO that divides at ss_hot and 1.62 V.
#. A local search on the enable loop's slack at half supply at 3.5 GHz, where the sizes of the first drawing divide, at ss_hot and ss_cold, 45 rounds.
#. Each width halved and doubled alone, at ss_hot and 3.5 GHz, for the length of the enable loop.

Results
-------

None of the 54 random sizings divided. The local search for the highest dividing LO did not move. The slack search raised the half-supply loop slack from -96 to -80 ps at ss_hot and from -123 to -95 ps at ss_cold, and then stalled. With the sizes of the first drawing the loop's three transitions take 82, 40 and 117 ps at ss_hot and 3.5 GHz, 239 ps in all. Halving or doubling any one width alone gave 229 to 256 ps. The latch rise has a floor that width does not move, since the rising enable carries the other latch's enable-gated PFET, as wide as its own pull-up, besides its own drains and the NOR's enable devices. With the pfet_01v8 at ss and 1.62 V (about 65 uA/um of drive against 2.9 fF/um of load) that floor is about 50 ps, and with the NOR rise and the NMOS fall the loop cannot come under about 110 ps against the 100.6 ps of half an LO period at 4.97 GHz.

Best figure
-----------

With the sizes of the first drawing, the highest LO that divides at 1.62 V is 3.8 GHz at ss_hot and 3.6 GHz at ss_cold (the stand-in, 0.1 GHz steps). The envelope of the present sizes on the extracted lo_core gives 3.75 GHz at ss_hot and 3.50 GHz, the bottom of its sweep, at ss_cold (0.25 GHz steps). On ss silicon the divider divides at 4.80 GHz from 1.89 V and at 4.97 GHz at 1.98 V.

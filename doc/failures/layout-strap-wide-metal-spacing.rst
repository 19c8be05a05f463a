Wide-metal spacing of the drain and source straps
=================================================

1 Failure
---------

A check of Mn.e outside this project (the space beside a Metal2 line wider than 0.39 um, over a run of more than 1.0 um, is at least 0.24 um) found 125 gaps in the bias generator and one in the core, on the layout of commit e27d84a. The kit's DRC deck, run by ``signoff run``, and the project's own measure of the wide-metal rules (``vanlin.layout_rules``) had passed both blocks.

2 Cause
-------

Under 2.5 um of finger width, the drain and source straps of a device ran from 0.11 um off the device centre to 0.07 um inside the diffusion edge. On the 2 um fingers of the trim DAC, the switches, the clamps and the hold detector, and on one 2 um device of the core, each strap is 0.82 um wide, so the two straps faced each other 0.22 um apart over the whole device, under the 0.24 um of Mn.e.

Both checks missed it because they run the separation between the metal and its wide parts with KLayout's shielding on. A wide part lies on its own line's edge, and that edge shields the line from a second wide line beside it, so only a gap between a wide line and a narrow one was seen. On the layout of e27d84a, the kit's Metal1 and Metaln tables (``run_drc.py --table=metal1 --table=metaln``) report no violation.

3 Fix
-----

Straps wider than 0.39 um on devices under 2.5 um now start 0.12 um off the centre, 0.24 um apart, which narrows each strap by 0.01 um and moves its Via1 cut with it. A first fix moved every strap under 2.5 um so; on the 1 um fingers that left 0.19 um of Via1 between the strap's edges, under the 0.2 um in which Magic's GDS output places a cut (``squares-grid 5 190 220``), the cuts were dropped and LVS of both blocks failed. Straps of 0.39 um or less, to which Mn.e does not apply, keep 0.11 um. ``vanlin.layout_rules`` runs the separation unshielded and counts each gap once; on the old GDS it reads the 125 and the one gaps, and on the new one none. Two 0.82 um Metal2 lines 0.22 um and 0.24 um apart are among its test cases.

Drain and source straps of narrow devices
=========================================

1 Failure
---------

The first drawn bias generator failed the kit's DRC deck with 1,092 errors (V1.c, V1.c1, M1.b, M2.b and one V1.b), all in devices under 2.5 um of finger width: the trim DAC units and cascodes (2 um), the hold detector, the switches and the start-up pull-up (1 um and 2 um). The devices of 4 um and more passed.

2 Cause
-------

The row procedures drew the Metal2 drain and source straps and their Via1 cuts at fixed heights, 0.25 um to 1.05 um either side of the device centre, which fit the 4.7 um and wider fingers of the core. The contacts' Metal1 of a 2 um finger ends 0.93 um from the centre, so the cuts stood outside it, and the drain strap came within 0.09 um of the gate bar's Metal2 pad.

3 Fix
-----

Under 2.5 um of finger width, the straps now run from 0.11 um off the centre to 0.07 um inside the diffusion edge, which is where the contacts' Metal1 ends, and the cuts and riser vias follow them. Wider devices keep the old straps, so the core's GDS did not change (no layer differs). The bias generator then passed DRC with no errors, and LVS matched. Straps wider than 0.39 um now start 0.12 um off the centre instead, as the failure note on the wide-metal spacing of the drain and source straps explains.

Wiring resistance of the feedback array
=======================================

1 Failure
---------

The first drawn feedback network passed DRC, LVS and the gain row at the five corners, but that gain came from an extraction of capacitance only. An estimate of its wiring, made by hand from the drawn lengths, widths and cut counts at Magic's typical values for the kit (88 mOhm/sq for Metal2 to Metal5, 9 Ohm a Via2 to Via4 cut), put 73 Ohm in series with R1 and 101 Ohm with R2 on each side. That moves the gain by +0.22 dB at those values and by +0.30 dB at 103 mOhm/sq and 20 Ohm a cut, beyond the specification's 0.2 dB. Magic's resistance extraction could not check it, because it extracts no net in a cell with no transistor.

2 Cause
-------

Every head that left the array did so through a single Via2 cut, and R2 has more of them in its path than R1. The nets of R2 also had the highest tracks of the bundle, so their Metal3 risers were the longest.

3 Fix
-----

Each head that leaves the array now has its Metal2 carried 1 um outward under a Metal3 pad of 12 Via2 cuts (bottom head) or 6 (top head, beside the other riser). The tracks were ordered so that the risers of R1 and R2 add up to about the same resistance, with the internal nets of R2 lowest and VOP, VON, INP and INN highest. The same estimate then gives 38.6 Ohm of wiring with R1 and 38.2 Ohm with R2, and a gain change of -0.005 dB (+0.009 dB at 103 mOhm/sq and 20 Ohm a cut). DRC and LVS passed again, and the gain row was run again at the five corners on the new layout.

Offset bench too slow on the split netlist
==========================================

1 Failure
---------

The first offset bench, which included the production trim as every whole-circuit bench does, took 6.5 minutes of CPU time for one sample at tt on the split netlist of the core (1064 transistors), against 34 s on the merged netlist. Thirty samples at four corners and the device-group shares would not fit in a working day.

2 Cause
-------

Every operating point of the whole circuit fails its first Newton iterations with "singular matrix" at nodes between the series segments of the long rppd resistors, and then converges by dynamic gmin stepping, about 1700 iterations. The trim runs sixteen such operating points. A nodeset from a converged solution cut one operating point from 25 s to 1.4 s, but only at the trim code that it came from; at any other code the operating point fell back to gmin stepping.

3 Fix
-----

The bench runs the production trim (``benches/lib/trim.inc``) on the same circuit with the core's fingers merged, then applies the picked code to the split netlist, seeded with the node voltages of the trim run at the corner. The bias block was moved to the first place of the top level, so that its mismatch draws come before the core's and are the same whatever view of the core follows. The bench checks that IBTEST agrees between the two runs to 1e-4. A sample then takes about 35 s, and the main run converges without gmin stepping. The nominal figures at tt and ss_cold agree with those of the first bench to the last printed digit.

Common-mode loop phase margin
=============================

1 Failure
---------

The first loop_cm run at tt read a phase margin of 24 degrees at 85 MHz (schematic, ideal bias sources). Lowering the crossover to 39 MHz by more degeneration made it worse, 13 degrees.

2 Cause
-------

The gates of M3, the top sources and M5 share one node, held only by a 50 uA PMOS diode. The output common mode reaches that node through the Cgd of M5, and the top sources and the tail feed it back into the first stage. The pole at VCMC (diode against the gates of 36 sink fingers) added the rest.

3 Fix
-----

A 3 pF MIM cap decouples the shared PMOS gate to VDD, and a MIM cap across the CMFB degeneration resistor gives a lead near the crossover. loop_cm then read 74.6 degrees at tt before the later changes to the CMFB, and 62.2 degrees at 72 MHz in the final first cut.

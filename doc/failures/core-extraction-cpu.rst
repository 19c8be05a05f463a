Extracted core twenty times slower than the schematic
=====================================================

1 Failure
---------

loop_dm at tt on the core as Magic extracts it took 376 s, against about 20 s on the schematic. The extracted netlist holds 997 transistors, one for each finger, against 40 in the schematic, and every operating point and AC point costs accordingly. The whole-circuit transients, with eight mismatch samples at five corners, would not fit in CI.

2 Cause
-------

Magic extracts each gate stripe as its own device. With capacitance only extracted, the fingers of one schematic device lie between the same nets.

3 Fix
-----

``make layout`` merges the fingers that share drain, source, gate, bulk and length into m copies of their average finger, keeps every extracted capacitor and resistor, and names each merged device after the schematic device between the same nets (``vanlin/merge_fingers.py``). The sign-off configurations simulate that netlist, which signoff matches against the schematic and checks against Magic's capacitance.

loop_dm at tt then took 26 s and read 73.75 deg, 8.11 dB and 310.7 MHz, against 73.66 deg, 8.06 dB and 310.9 MHz on Magic's netlist. A merge into one device of ng fingers with summed junctions was tried first and read 74.32 deg and 7.48 dB, so it was not kept.

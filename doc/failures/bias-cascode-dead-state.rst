Operating point of the bias core not found
==========================================

1 Failure
---------

In the first attempt at the fix for the supply rejection, the gate of the cascode on M2 was the shared NMOS cascode bias ncasc, which is made from a PMOS copy of the core. The operating point then landed in a dead state, with IBTEST near 0.1 nA at 3.0 V and 3.3 V (schematic, tt, bias block alone). In the trim bench every operating point failed dynamic gmin stepping, true gmin stepping and source stepping, and was found only by the transient fallback, so one corner took 77 s instead of 13 s.

2 Cause
-------

The cascode gate depended on the core current through a second loop. At low current ncasc is low, the cascode pinches M2, and the core current stays low, which is a second stable state that the DC solver runs into.

3 Fix
-----

The cascode gate was taken from a diode stacked on M1 (M1C), which needs no bias path of its own. Every operating point of the trim bench now converges by dynamic gmin stepping alone, and the bench still checks that the core has started in each of them (IBTEST above 10 uA, kick below 0.3 V).

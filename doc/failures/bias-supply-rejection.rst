Bias current follows the supply
===============================

1 Failure
---------

The first cut of the bias block moved IBTEST at code 8 from 46.65 uA at 3.0 V to 47.68 uA at 3.6 V (schematic, tt, 27 C, bias block alone with drive.inc, a sweep of codes and supply in a scratch deck). That is 2.2% across the supply range, about as much as the rounding of the trim itself, so the residual after trim would have reached 2.5% at the supply corners.

2 Cause
-------

The drain of M2 sat at pcore, about 1 V under VDD, while M1 was diode-connected at 0.56 V. With L = 2 um in weak inversion the drain-induced barrier lowering of M2 is large, and in a beta multiplier it changes the effective K, so the core current followed VDD.

3 Fix
-----

M2 got a cascode whose gate comes from a diode stacked on M1 (M1C, M2C), so the drains of M1 and M2 sit within 10 mV of each other. The same sweep then gave 49.88 uA at 3.0 V and 49.93 uA at 3.6 V, 0.11% across the range.

M4 away from its K3gm null at ss_hot
====================================

1 Failure
---------

With M4 at 50 fingers (235 um by 0.45 um) the op bench put the operating Vgs of M4 36 mV above its K3gm null at tt and 58 mV above it at ss_hot (schematic). The design rule is 50 mV.

2 Cause
-------

M4 was sized from the null found on a single 10 um device at 1.3 V drain voltage, 0.88 V. The null of the 64-finger device at its own drain voltage lies at 0.83 V at tt, and M4 runs at a higher current density at 85 C, where the bias current rises by about 27%.

3 Fix
-----

M4 was widened to 64 fingers (300.8 um). The offset is now between -14 mV and +23 mV at the five corners.

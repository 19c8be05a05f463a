CMFB sinks pushed to the knee
=============================

1 Failure
---------

The first closed loop settled with both outputs at 0.94 V against a VOCM of 1.3 V at tt (schematic, scratch closed-loop deck with ideal 50 uA bias sources). The CMFB error amplifier sat 360 mV out of balance and still could not move the output common mode.

2 Cause
-------

The folding node sat at 0.375 V, so the CMFB-controlled sinks ran 90 mV above their saturation voltage at a current density near that of M4. Their current then depended on the folding-node voltage more than on VCMC, and the fixed sinks lost 11% of their ratio to the same Vds difference. The CMFB had to supply the missing current and ran out of range.

3 Fix
-----

The cascode gate offset above the M4 replica was raised, which put the folding node near 0.45 V, and the CMFB diodes were doubled so that the controlled sinks run at half the density. Both sink groups were then sized from the measured ratios rather than from the nominal ones. A later change replaced both measures in part by cascoded replicas (see the note on mirror drift).

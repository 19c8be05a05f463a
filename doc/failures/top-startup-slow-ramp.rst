Transient aborts on a 1 ms supply ramp
======================================

1 Failure
---------

The startup bench with its ramp stretched to 1 ms, run once outside CI at ss_cold with the production trim code (schematic, scratch copy of the startup bench), stops with "Timestep too small ... trouble with node vocm". It stopped at 675 us with the bench's own options, at 596 us with reltol = 1e-3, at 650 us with trapezoidal integration, and at 672 us with maxord = 2 and rshunt = 1e12. The same ramp at ss_hot had not finished after 14 CPU-minutes and was stopped.

2 Cause
-------

Up to the abort the tail current is zero and both outputs sit about 12 mV below the ramping supply, which is the state with the bias off and the outputs at VDD. Every abort comes as the outputs start to leave the supply, at a supply of 1.79 V to 2.02 V, so the step is lost while the bias core starts. Whether the circuit then settles, or the abort hides a fault, is not known.

3 Fix
-----

Open. A 300 us ramp stops the same way at 197 us (1.97 V), with reltol 1e-3, abstol 1e-10, vntol 1e-5 and gmin 1e-11 the 1 ms ramp still stops at 596 us, and a 100 us ramp completes with the common mode settled at 76 us and the tail current at 83 us. The only device on node vocm is the VOCM-side transistor of the CMFB pair (XMPB), whose bias changes fastest at that supply, so its model is the first place to look. The 10 us ramp of the startup row and the 1 us ramp (settle_us = 2.6 us at ss_cold, 2.3 us at ss_hot) complete, and so do starts from OUTP = OUTN = VDD at full supply (0.33 us at ss_cold, 0.37 us at ss_hot, 0.21 us at ff_hot). The slow ramp needs a deck that gets through the start of the bias core before that case can be closed.

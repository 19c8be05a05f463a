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

Below about 2.5 V of supply the tail M3 has no headroom and falls into triode. The input pair then passes the output common mode back in phase through the feedback network, and the output common mode runs in a limit cycle, which the simulator has to follow in small steps. The bias now holds its output currents off until a replica of M3 and M1, with its gate on VOCM, shows that the supply gives the tail headroom (XMHT to XMHD in the bias block).

With the hold, on the extracted core (``make ramps``), the 1 ms ramp settles at 846 us (2.54 V of supply) at ss_cold and at 873 us (2.62 V) at ss_hot, and the 300 us ramp at 254 us (2.54 V) at ss_cold. The output common mode enters its 20 mV band 6 times or fewer in each. In a scratch copy with XMHD left out, the same 300 us ramp at ss_cold now runs to its end on the extracted core, but the common mode enters its band 2278 times before it settles at 251 us, and the run takes 5.8 CPU-minutes against 2.1 with the hold.

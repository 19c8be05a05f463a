Trim bench time-out on the extracted bias generator
===================================================

1 Failure
---------

The first ``signoff run signoff/bias.toml`` on the extracted bias generator passed DRC, LVS and extraction, but the trim bench gave no value at tt and ss_hot. Its ngspice run was stopped by the bench's own 600 s time-out after 72 and 64 of its 81 operating points. At ss_cold it finished with an error of 0.83 % at code 13.

2 Cause
-------

Magic's netlist holds every finger as its own device (323 transistors and 2,455 circuit equations, against 470 equations for the schematic). Its operating point also converges far less readily: on the schematic the first one converges within dynamic gmin stepping in 1,079 iterations and 0.45 s, while on the extraction dynamic gmin stepping, true gmin stepping and source stepping all fail, and ngspice reaches the solution through its transient operating point after 4,942 iterations and 7.6 s. Neither a shunt resistance of 1 TOhm on every node, a larger gmin, more gmin or source steps, nor a higher iteration limit made it converge directly. The parallel fingers are not merged because every finger takes its own mismatch draw in the trim under mismatch.

3 Fix
-----

The trim bench's ngspice run now has 30 minutes, which is the time that signoff itself gives a bench. The bench still checks in every operating point that the core has started, so a transient operating point that left the core off would fail it.

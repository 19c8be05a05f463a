Trim bench time-out on the extracted bias generator
===================================================

1 Failure
---------

The first ``signoff run signoff/bias.toml`` on the extracted bias generator passed DRC, LVS and extraction, but the trim bench gave no value at tt and ss_hot. Its ngspice run was stopped by the bench's own 600 s time-out after 72 and 64 of its 81 operating points. At ss_cold it finished with an error of 0.83 % at code 13.

2 Cause
-------

Magic's netlist holds every finger as its own device (323 transistors and 2,455 circuit equations, against 470 equations for the schematic). Its operating point also converges far less readily: on the schematic the first one converges within dynamic gmin stepping in 1,079 iterations and 0.45 s, while on the extraction dynamic gmin stepping, true gmin stepping and source stepping all fail, and ngspice reaches the solution through its transient operating point after 4,942 iterations and 7.6 s. Neither a shunt resistance of 1 TOhm on every node, a larger gmin, more gmin or source steps, nor a higher iteration limit made it converge directly. The same extraction with its parallel fingers merged (61 transistors, every capacitor kept) converges within dynamic gmin stepping, so the number of finger instances, not the wiring, is what the solver cannot follow.

3 Fix
-----

The bias generator's extraction is simulated with its parallel fingers merged, as the core's is (``make layout`` writes build/layout/bias_merged.spice). The trim bench then takes 76 s for the five corners on 4 cores, with the errors of Magic's own netlist to 0.002 % at tt, ss and ff, and no operating point of that run fell back to a transient. The bench keeps its 600 s time-out. The trim DAC units are 6 um long and the mirror units 4 um, so the length and width offsets that the merge draws once for a whole device (3 nm each) move a unit's current by under 0.1 %, small beside its threshold mismatch (about 1.6 % for one unit at 7 mV / sqrt(12 um2)), which both netlists draw alike.

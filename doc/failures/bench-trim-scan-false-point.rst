Trim scan takes a false operating point
=======================================

1 Failure
---------

The supply-step run at ff_hot of ``make disturb`` on commit 782c8e2 (folder ``build/signoff/disturb/supply_step_ff_hot``) ran at code 3, where every other whole-circuit run at ff_hot runs at code 4. A copy of its deck that printed IBTEST at each code of the scan (ngspice run directly in ``build/check/ss_ffhot``) read 48.6 uA at code 3, 66.7 uA at code 4 and 51.4 uA at code 5, with every other code on a line of 1.39 uA a code, so the production rule passed code 4 over. The start-up nodes kick and hold read as at every other code.

2 Cause
-------

The operating point that ngspice found at code 4 in this deck is not the circuit's working point at that code: the same code in the supply-rejection deck at ff_hot, which has the same supply resistance and start, reads within the line, and the supply-step run with the code fixed at 4 (``--at trim_fixed=4``) came up at a tail of 1.454 mA, that of the other benches at code 4. Whether ngspice stopped on a second solution of the netlist or on a false convergence was not found. The scan of ``benches/lib/trim.inc`` accepts whatever operating point each code returns.

3 Fix
-----

Not fixed yet. The supply-step figures at ff_hot are taken from the run at code 4, and differ from those of the code-3 run by 0.1 mV or less (vanlin runs outside CI, section 17.6). A scan that checks each code's current against its neighbours, and stops with an error where one is out of line, would turn a false point into a failed run rather than a changed code.

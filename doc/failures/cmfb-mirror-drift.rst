Common-mode error from sink mirror drift
========================================

1 Failure
---------

With the real bias block, the output common mode missed VOCM by -116 mV at ss_cold and by +120 mV at ff_hot (schematic, loop_dm and loop_cm operating state), so both benches printed state_ok = 0 there. The limit of the state check is 50 mV.

2 Cause
-------

The fixed sinks mirrored an uncascoded diode at Vds = Vgs, and the CMFB-controlled sinks another one, while the sinks themselves sat at the folding-node voltage. That voltage follows the bias current times the cascode-offset resistor and moves by about 0.2 V from ss_cold to ff_hot. With L = 0.45 um the mirror ratios moved by -6% and +4%, about 70 uA of sink current, which the CMFB with about 0.9 mS per side could not correct within 50 mV.

3 Fix
-----

The replica of M4 that feeds the fixed sinks got a cascode at the density of the main cascode, so its drain sits at the folding-node voltage. The CMFB output diodes got the same treatment from a copy of that branch inside the cmfb. The remaining error was -19 mV at every corner.

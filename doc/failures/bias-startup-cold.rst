Bias start-up too slow at ss_cold
=================================

1 Failure
---------

With a 10 us supply ramp at ss_cold (3.0 V, -40 C), IBTEST of the bias block alone settled within 1% only at 27.1 us (schematic, scratch start-up deck with the OTA and CMFB diodes as loads and IBTEST tied to VSS). The core crawled up for about 15 us after the ramp had ended. Widening the injector MS4 from 2 um to 20 um made it worse, and the core did not start at all within 60 us.

2 Cause
-------

The start-up pulled kick up through two stacked PMOS diodes, so kick reached only about 2.0 V at 3.0 V and -40 C. MS4 injected into the top of the M1 stack, near 1.2 V, where body effect raised its threshold, so it carried only a few nanoamperes. A wider MS4 added gate capacitance on kick, which the weak pull-up charged even more slowly.

3 Fix
-----

The gate of MS2 was tied to VSS (its source sits one diode drop under VDD, so its gate-source voltage stays near 2.1 V at 3.6 V), and MS4 (W 10 um) now injects into ncore, the gate of M1. MS3 was halved so that it releases kick only near the operating point. The same deck then settles at 9.9 us at ss_cold with the 10 us ramp, 2.5 us with a 1 us ramp, and within the ramp at every corner with a 1 ms ramp.

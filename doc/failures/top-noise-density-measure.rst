Noise density measure refused by ngspice
========================================

1 Failure
---------

The first noise bench voided its run at tt, because ``meas`` on the noise spectrum stopped with "measure limited to tran, dc, sp, or ac analysis" and density_nv rested on it.

2 Cause
-------

ngspice 45 measures no noise plot, whichever analysis name is given.

3 Fix
-----

The sweep runs at 50 points per decade from 1 kHz, so 1 MHz is point 150. The bench reads that point, and voids the run with an error unless its frequency is 1 MHz within 1 ppb.

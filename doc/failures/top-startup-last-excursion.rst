Start-up time read from an early crossing
=========================================

1 Failure
---------

The first startup bench printed settle_us = 9.0 us at ss_hot while the output common mode was still 32 mV from VOCM at the end of the run (schematic, ``signoff sim signoff/vanlin.toml startup --corner ss_hot``). The 50 mV state check let the run through.

2 Cause
-------

The bench took the last downward crossing of the 20 mV band as the settling time. A crossing only tells when the error last entered the band, so an error that ends outside the band has its last excursion after that crossing.

3 Fix
-----

Where the last sample is still outside the band (20 mV for the common mode, 5% of the final value for the tail current), the time of that sample is taken. The same run now prints 40 us, the end of the transient, and fails the row as it should.

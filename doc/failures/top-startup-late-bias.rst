Bias starts late at ss_cold
===========================

1 Failure
---------

With the 10 us supply ramp at ss_cold (3.0 V, -40 C), the startup bench prints settle_us = 27.2 us against the specification's limit of 20 us (schematic, ``signoff sim signoff/vanlin.toml startup --corner ss_cold``). The tail current of the input pair stays at zero until 27 us and then settles at 0.86 mA within 0.1 us.

2 Cause
-------

The bias core starts about 17 us after the supply has reached 3.0 V, so its start-up circuit is too weak at the slow and cold corner. The outputs sit at 1.39 V during that time, pulled to the input common mode through the feedback network and so within 10 mV of VOCM (1.4 V). A dead bias is therefore hard to see from the common mode, and the tail-current criterion is what shows it here.

3 Fix
-----

The start-up of the bias block was made stronger (the gate of MS2 tied to VSS, MS4 widened). The same bench then prints settle_us = 9.99 us at ss_cold with code 8, and 9.96 us with the production trim code of that corner (code 12).

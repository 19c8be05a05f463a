Folding sink short of headroom at ff_cold
=========================================

1 Failure
---------

Once every bench ran at the production trim code, the op bench at ff_cold (code 4) put both folding sinks 86 mV above saturation, below the 0.1 V that the low-swing devices must keep (schematic, ``signoff sim signoff/vanlin.toml op --corner ff_cold``).

2 Cause
-------

The lower trimmed current at the fast corners shifts the replica Vgs, and the cascode-gate offset of 0.33 V left most of the room below the gate of M4 to the cascodes (282 mV at ff_cold).

3 Fix
-----

XRCAS in the ota and its copy XRCR in the cmfb were lengthened from 25.8 um to 28.0 um, which raises the cascode gate by about 20 mV. The op bench now reads at least 102 mV on the sinks (ff_cold) and 104 mV on the cascodes (ff_hot) at the five corners. Both margins are thin and are watched on the drawn core.

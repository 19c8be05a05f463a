Fixed sinks mirrored across two lengths
=======================================

1 Failure
---------

The first trial of longer folding sinks (fixed sinks 263.2 um / 0.9 um in place of 131.6 um / 0.45 um, CMFB sinks 263.2 um / 0.7 um in place of 169.2 um / 0.45 um, each at its old W/L) left the replica XMR at 0.45 um. On the schematic the op bench then read a fixed-sink current of 0.51 mA at tt against 0.70 mA, 0.26 mA at ff_cold and 0.80 mA at ss_hot, and the CMFB sinks, which made up the rest, fell to 86 mV above saturation at ff_cold (the op bench of ``signoff/vanlin.toml`` on a copy of the block netlists with the trial's sizes, ``--schematic``, folder ``build/trials/d1_op``).

2 Cause
-------

The threshold voltage of the hv NMOS depends on the channel length, and its temperature coefficient too. A mirror between 0.45 um and 0.9 um at equal W/L is therefore neither at its ratio nor stable over the corners.

3 Fix
-----

XMR and the two other devices on its gate, XMSN and XMN5, are drawn at 0.9 um as well (18.8 um / 0.9 um each). The fixed sinks then carry 0.652 to 0.658 of the top-source current at the five corners, as before. The longer replica sits about 35 mV higher, which moved the room below the gate of M4 from the cascodes to the sinks (89 mV on the cascodes at ff_hot), so XRCAS was shortened from 33.5 um to 29.5 um. The extracted core reads 130 mV on the sinks at ff_cold and 135 mV on the cascodes at ff_hot (folder ``build/att/a2_loops``).

Output-stack margins under mismatch
===================================

1 Failure
---------

The op bench with 8 mismatch samples on the extracted core (``signoff sim signoff/vanlin.toml op --corner ff_cold --samples 8``, and the same at ff_hot) put the fixed folding sinks 98.4 mV and the CMFB sinks 88.4 mV above saturation at ff_cold in the worst sample, and the NMOS cascodes 90.3 mV at ff_hot, against the 0.1 V that the low-swing devices must keep. The nominal circuit had read 102 mV and 104 mV.

2 Cause
-------

The room below the gate of M4 is fixed by M4's Vgs and is shared by one sink and one cascode. The sinks ran at 0.64 times M4's current density only by width and were left with a thin saturation margin, and XRCAS puts a PTAT drop between the replica and the cascode gate, so the split tilts towards the cascodes when cold and towards the sinks when hot. The CMFB sinks carry the common-mode correction of every sample's offset, which spreads their Vgs further than the fixed sinks'.

3 Fix
-----

The fixed sinks, the CMFB sinks, XMR, XMSN and XMN5 were doubled in width at the same current, which lowers their saturation voltage by about 30 mV, and XRCAS was lengthened from 28.0 um to 33.5 um to hand most of the gain to the cascodes at ff_hot. The doubled CMFB sinks load VCMC with twice the gate capacitance, which took loop_cm at ff_hot from 76.4 to 61.0 degrees; the CMFB degeneration was doubled (XRDEG 155.4 um) and its bypass cap cut to 7.07 um square, which restores 71.3 degrees at ff_hot (schematic).

Attempts, schematic, nominal margins cascode/sink at ff_cold and ff_hot:

* sinks and replica line doubled, XRCAS 28.0 um: 336/86 mV and 188/132 mV, the sink short when cold;
* XRCAS 31.5 um: 311/112 mV and 149/170 mV, mismatch minimum of the CMFB sinks at ff_cold just above the rule;
* CMFB sinks widened 1.5 times only, XRCAS 33.5 um: mismatch minimum 95.5 mV at ff_cold, rejected;
* all sinks doubled, XRCAS 33.5 um, degeneration doubled (kept): 296/127 mV and 127/191 mV; with 8 mismatch samples the smallest margins were 109.1 mV (CMFB sink, ff_cold) and 114.5 mV (cascode, ff_hot). The extracted figures stand in vanlin runs outside CI, section 2.

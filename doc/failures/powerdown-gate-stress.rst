Gates of the powered-down circuit above 3.3 V
=============================================

1 Failure
---------

The first power-down circuit (commit 9d6b5f6) clamped every source gate to its own rail and let the other nodes fall where their leakage took them. With PD and VDD at 3.6 V and all three blocks as schematics, a transient that starts powered down (``signoff sim`` at ff_cold and ff_hot with codes 0 and 15) put 3.6 V across the trim switches XSW3 to XSW0 (pin low, psum clamped to VDD) and across XMN5C (IREFN at VSS, biasp5 at VDD). It put 3.5 V across XPD3 to XPD0 (pin high, ncore clamped) and across XMSN, XMCP and XMCN (biaspc at VDD), 3.4 V across XMS4, XMHU and XMTR, and 3.3 V across the pcasc cascodes. The divider's PDH read 0.9 PD instead of 0.85 PD, 3.25 V on every NMOS clamp, because the heads of a short rhigh piece add a large share of its resistance.

2 Cause
-------

With every current off, the diode lines of the PMOS devices rise to within 0.1 V to 0.3 V of VDD and the NMOS side falls to VSS. Every device that joins the two sides then has its gate at one rail and its drain at the other. The circuit had been checked against 3.3 V only while running.

3 Fix
-----

The divider's lengths were set to give PDH at 0.8 PD as simulated (2.9 V at 3.6 V). NMOS trickle sinks on pcore and pcasc, gated from pdlo, and PMOS diode stacks on biaspc and cref keep those lines 0.3 V or more off their rail while powered down. A shared cascode on pcore sits above the trim switches, and each open-pin pull-down has its own pin-side cascode on pcore. XMN5P puts a cascode above XMN5C, and NMOS clamps hold the folding nodes, which the tail's leakage had lifted to VDD. In the powered-down state the largest gate voltage then fell to 3.23 V (schematic, ff_cold and ff_hot, codes 0 and 15). The supply current while down rose from 0.05 uA to 0.31 uA at tt. These runs used copies of the netlists under ``build/scratch`` that were not kept.

4 Still open
------------

During a wake-up at 3.6 V the tail and top sources come up before the sinks, and for some tens of nanoseconds the outputs fall to near VSS with M5's gate still near VDD. M5 then sees up to 3.5 V, and the CMFB sinks and the folding-node clamps see up to 3.6 V. Three designs were tried on the schematic.

1. The rail clamps alone (the first cut above) held the turn-off and wake-up times, but left 3.6 V in the powered-down state.
2. The trickles and cascodes of section 3 leave the powered-down state under 3.3 V. The wake-up transient still reaches 3.5 V to 3.6 V. This is the present design.
3. M3, the top sources and M5 were released about 0.5 us after the CMFB tails (a third line, PDLB), the core's NMOS clamps were removed so that the sinks decay with their lines, and a switched diode held biaspc. That took the wake-up transient under 2.7 V, but the turn-off time rose to 1.0 us to 1.4 us (limit 1 us) and the outputs rose towards VDD at turn-off (3.5 V on the CMFB pair). A cap on pdlo, added to speed up PDL's fall, then pulled PDL low enough to put 3.48 V on the PMOS clamps.

The transient stays listed in ``signoff/pending``.

Filtered gate line follows its wiring
=====================================

1 Failure
---------

The first drawn gate filters of the bias generator left the output common mode at 28.6 dB of supply rejection at 1 MHz and ss_hot, under the 30 dB of the supply-rejection rows (``signoff sim signoff/vanlin.toml psrr --corner ss_hot``, core with its three line caps added to its earlier extraction, bias generator extracted). The same RC elements added to the bias generator's earlier extraction, without their wiring, had given 37.5 dB.

2 Cause
-------

Above its 300 kHz corner the filtered gate psumf of the PMOS output mirrors is held to VDD only by its 7 pF, so every femtofarad of its wiring to another net divides the supply onto it. The first draw ran the psumf spine 3 um from that of noutf, which is held to VSS, and gave psumf 15 fF to noutf and 34 fF to VSS. psumf then moved 6.5 mV per volt of VDD at 1 MHz, and IREFN's current 3.8 % per volt. Holding psumf to VDD with 10 nF in a copy of the netlist brought IREFN's current to 0.7 % per volt, so the rest of the generator was not at fault.

3 Fix
-----

The spine of psumf now runs between those of IREFC and IREFP, which are held to VDD, and noutf beside IREFN and VOCM. The current ripple that remains reached the output common mode mostly through the OTA's folding sinks, whose gate is a VSS-referenced copy of IREFN, so the sinks and the other copies of the replica now take their gate through an RC of their own (XRFR, XCFR, about 300 kHz). On the first draw of the bias generator that filter alone gave 34.7 dB at ss_hot (an ideal 100 kOhm and 5 pF in a copy of the core's netlist), and with the moved spines and the drawn values 36.5 dB. With the filter and the line caps drawn in the core the rejection is 32.0 dB at 1 MHz and 25.4 dB at 10 MHz at ss_hot, the worst corner, and 35.8 dB to 39.2 dB at 1 MHz at the other corners (extracted).

4 Later
-------

The third attempt of the supply-rejection cure (vanlin runs outside CI, section 17.4) took the filters psumf and noutf out of the bias generator again. The gates of M3 and the top sources (irefpf), of the CMFB's split tails and replica (irefcf) and of the sinks (replicaf) are now filtered in the core, each held to the rail of its own sources, so no filtered line of the bias generator runs beside another line, and the supply ripple that the reference currents carry reaches the PMOS and NMOS sides of the core alike.

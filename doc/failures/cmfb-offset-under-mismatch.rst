Common-mode offset under mismatch
=================================

1 Failure
---------

The hd3 bench at tt under mismatch (8 fixed-seed samples, schematic) reported an output common-mode error of -100 mV to +126 mV, and 5 of the 8 samples failed the operating-state check, so hd3_mismatch was not measured.

2 Cause
-------

The CMFB output was a plain diode, which gives the common-mode loop only about 20 dB of gain at DC. Every mismatch between the top sources, the fixed sinks, the sink mirrors and the three bias lines therefore turned into output offset at about 1 mV per microampere.

3 Fix
-----

The output diode is now a diode above 3 MHz only. Its gate is AC-coupled to VCMC by a 1 pF MIM cap and held at DC through 50 kOhm by the VOCM-side diode, so VCMC is a high-impedance node at DC. The tails and diodes of the error amplifier were made larger for matching. loop_dm at tt under 8 mismatch samples then read an output common mode of 1.276 V to 1.321 V (sigma 12.8 mV), against 1.253 V to 1.339 V before the tail and diode sizes were raised.

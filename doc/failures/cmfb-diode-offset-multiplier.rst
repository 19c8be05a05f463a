Common-mode error of the CMFB output diodes
===========================================

1 Failure
---------

The offset bench with 30 mismatch samples at tt on the split netlist of the extracted core gave an output common-mode sigma of 20.8 mV, against the 5 mV of the DC accuracy budget. A first redesign of the CMFB brought it to 8.1 mV at tt, and a second to 4.5 mV (4.7 mV at ss_cold), within the budget.

2 Cause
-------

The error amplifier compares the sensed common mode with VOCM through a PMOS pair whose sources are joined by the degeneration resistor, and its two output diodes match at DC only through the VOCM-side diode. A relative current mismatch e of the diodes or the split tails reaches the output common mode as e times the pair current over the pair's degenerated transconductance, about 1 V in the first cut (50 uA and 40 kOhm). With every other group's mismatch turned off, the diodes alone gave 18.1 mV of the 20.8 mV (10 samples at tt), the CMFB pair 2.3 mV and the split tails 2.1 mV.

The multiplier cannot be cut by the degeneration alone, because the degeneration sets the common-mode loop gain. Halving it moved the common-mode crossover at ff_cold from 57 MHz to 71 MHz and cut pm_cm from 69.9 deg to 49.3 deg on the schematic. Diodes of nine times the area at the same W/L cut pm_cm to 49.9 deg, because their gate capacitance, in series with the AC-coupling cap, loads VCMC and lowers its pole. At a given loop gain the error is set by the diodes' relative mismatch alone, and that improves only with the square root of an area that the pole at VCMC limits.

3 Fix
-----

A first redesign ran the split tails, the pair and the output diodes at 100 uA each, twice the current, with half the degeneration (20 kOhm) and twice the degeneration cap. The loop gain stayed, the diode's gm doubled and the pole at VCMC rose, which left room for diodes of four times the former area (W 53.2 um, L 2.55 um). The common-mode sigma over 30 samples came to 7.1 mV to 8.2 mV at tt, ff_cold, ff_hot and ss_cold, still short of the budget.

The second redesign took the same step again, to 200 uA in each tail, with 10 kOhm of degeneration and a 14.14 um square cap across it. At a given current a diode's current mismatch from its threshold offset falls with its length alone, so the diodes grew to 3.6 um long at 106.4 um wide, and the AC-coupling cap XCDA to 45 um square, so that the longer diodes' gate does not divide their gm down at the crossover. pm_cm now reads 66.9 deg at ff_cold and gm_cm 15.8 dB or more on the extracted core, and the VOCM step overshoots 0.44 % or less. Over 30 samples the common-mode sigma is 4.5 mV at tt, 3.9 mV at ff_cold, 4.0 mV at ff_hot and 4.7 mV at ss_cold, and the differential sigma 4.2 mV to 4.6 mV (split netlist, extracted). The CMFB draws 0.5 mW more at tt.

The differential offset, within its budget by a small margin, is led by the fixed and the CMFB-driven folding sinks (3.4 mV and 3.0 mV with every other group off on the first cut), whose length is bounded by their headroom at the folding node. More margin there needs wider and longer sinks together with a rebalanced folding node.

Common-mode error of the CMFB output diodes
===========================================

1 Failure
---------

The offset bench with 30 mismatch samples at tt on the split netlist of the extracted core gave an output common-mode sigma of 20.8 mV, against the 5 mV of the DC accuracy budget. The first redesign of the CMFB brought it to 8.1 mV at tt, still short of the budget, and the differential output offset stayed at 4.1 mV.

2 Cause
-------

The error amplifier compares the sensed common mode with VOCM through a PMOS pair whose sources are joined by the degeneration resistor, and its two output diodes match at DC only through the VOCM-side diode. A relative current mismatch e of the diodes or the split tails reaches the output common mode as e times the pair current over the pair's degenerated transconductance, about 1 V in the first cut (50 uA and 40 kOhm). With every other group's mismatch turned off, the diodes alone gave 18.1 mV of the 20.8 mV (10 samples at tt), the CMFB pair 2.3 mV and the split tails 2.1 mV.

The multiplier cannot be cut by the degeneration alone, because the degeneration sets the common-mode loop gain. Halving it moved the common-mode crossover at ff_cold from 57 MHz to 71 MHz and cut pm_cm from 69.9 deg to 49.3 deg on the schematic. Diodes of nine times the area at the same W/L cut pm_cm to 49.9 deg, because their gate capacitance, in series with the AC-coupling cap, loads VCMC and lowers its pole. At a given loop gain the error is set by the diodes' relative mismatch alone, and that improves only with the square root of an area that the pole at VCMC limits.

3 Fix
-----

The CMFB now runs the split tails, the pair and the output diodes at 100 uA each, twice the current, with half the degeneration (20 kOhm) and twice the degeneration cap. The loop gain stays, the diode's gm doubles, and the pole at VCMC rises, which leaves room for diodes of four times the former area (W 53.2 um, L 2.55 um). pm_cm reads 65.0 deg at ff_cold on the extracted core and the VOCM step overshoots 2.9 % or less. The common-mode sigma over 30 samples is now 7.1 mV to 8.2 mV at tt, ff_cold, ff_hot and ss_cold, and the differential sigma 3.9 mV to 4.3 mV (split netlist, extracted).

Reaching the budget needs a lower multiplier at the same loop gain, for example a common-mode loop whose gain is divided after the error amplifier rather than by its degeneration, or a DC path that sets VCMC from a matched reference of its own. The differential offset, within its budget by a small margin, is led by the fixed and the CMFB-driven folding sinks (3.4 mV and 3.0 mV with every other group off), whose length is bounded by their headroom at the folding node. More margin there needs wider and longer sinks together with a rebalanced folding node.

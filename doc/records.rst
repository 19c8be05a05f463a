.. ------------------------------------------------------------------------------
.. records.rst    runs made once outside CI
.. ------------------------------------------------------------------------------

=========================
vanlin runs outside CI
=========================

Sections 1 to 8, 10 and 11 come from the whole circuit with the extracted core
(ota and cmfb, capacitance only, parallel fingers merged) and the bias and
feedback schematics, run with ``signoff sim signoff/vanlin.toml BENCH --corner
CORNER`` unless a section names another configuration, make target or run.
They were made before the core's resistors became single devices, before the
two redesigns of the CMFB (section 13) and before the bias generator and the
feedback network were drawn, and have not been rerun since, except where
section 14 gives a run of the present design. Section 9 keeps the records of
the first cut, which are schematic with estimated wire loads and predate the
changes of DR14 to DR20. Section 11 compares the phasor model with the
transistors, and its model figures are marked as such. Sections 12 to 20 name
their design and views. Section 16 redrew the core for the offsets' margin
after sections 13 to 15 were made, and gives the rows of the specification on
the redrawn core. Section 17 records the supply-rejection cure, which added
gate filters to the core, and section 18 the offsets of that design. The
rows of the specification on the present design are those of the last CI run
that the README names. Each whole-circuit run applies the production trim code of
its corner first.

1 Operating point over the corners
==================================

The op bench was run at the five corners on the extracted core after the
output-stack change of DR16 (``signoff sim signoff/vanlin.toml op --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``). Margins are the distance
above saturation in mV, the minimum over a full-scale 10 MHz tone, so the
signal peaks are included. The rule is 300 mV for the signal current sources
(M3, M5, top sources) and 100 mV for the folding sinks and NMOS cascodes. The
sink column is the smaller of the fixed and the CMFB sinks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - M3
     - M5
     - Top
     - Top cascode
     - Sink
     - Cascode
     - CMFB tail
     - Largest Vgs (V)
     - M4 current (mA)
     - M4 from K3gm null (mV)
   * - tt
     - 8
     - 1038
     - 1361
     - 719
     - 1190
     - 198
     - 241
     - 639
     - 1.93
     - 2.61
     - +4.3
   * - ss_cold
     - 12
     - 580
     - 1002
     - 802
     - 842
     - 180
     - 379
     - 322
     - 1.76
     - 2.03
     - -1.0
   * - ss_hot
     - 12
     - 569
     - 920
     - 682
     - 752
     - 270
     - 184
     - 245
     - 1.77
     - 2.98
     - +33.0
   * - ff_cold
     - 4
     - 1515
     - 1805
     - 755
     - 1634
     - 129
     - 293
     - 1056
     - 2.10
     - 2.16
     - -22.4
   * - ff_hot
     - 4
     - 1504
     - 1725
     - 636
     - 1549
     - 194
     - 124
     - 972
     - 2.10
     - 3.13
     - +8.8

The thinnest margins are the sinks at ff_cold (129 mV) and the cascodes at
ff_hot (124 mV). M4 stays within 33 mV of its K3gm null at every corner.

2 Headroom under mismatch
=========================

The op bench was run with 8 mismatch samples at ff_cold and ff_hot on the
extracted core (``signoff sim signoff/vanlin.toml op --corner ff_cold,ff_hot
--samples 8``). The first such run, before DR16, read 98.4 mV on the fixed
sinks and 88.4 mV on the CMFB sinks at ff_cold and 90.3 mV on the cascodes at
ff_hot, below the rule. The stack was then changed as the failure note on the
output-stack margins under mismatch describes, and the run below was made on
the changed core. The table gives the range over the 8 samples, with the
production code of each sample applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ff_hot
   * - Code
     - 3 to 4
     - 3 to 4
   * - Fixed sinks (mV)
     - 122.8 to 135.0
     - 186.2 to 201.0
   * - CMFB sinks (mV)
     - 116.3 to 140.0
     - 176.9 to 204.4
   * - NMOS cascodes (mV)
     - 287.7 to 302.0
     - 117.3 to 137.3
   * - Top sources (mV)
     - 715.6 to 776.0
     - 597.9 to 654.1
   * - M3 (mV)
     - 1497.6 to 1531.1
     - 1484.6 to 1519.4
   * - Output common mode at VOCM = 1.2 V (V)
     - 1.1819 to 1.2205
     - 1.1801 to 1.2242
   * - Tail current (mA)
     - 0.945 to 1.037
     - 1.405 to 1.508

Every margin keeps the rule in every sample, the smallest being 116.3 mV on a
CMFB sink at ff_cold and 117.3 mV on a cascode at ff_hot. The worst output
common-mode offset is +24.2 mV (ff_hot), with a sigma of 14.8 mV. The halved
common-mode loop gain of DR16 raised that sigma from about 9.5 mV, and it
stays well inside the 50 mV that every bench allows before it prints a
figure.

3 Loop margins and the VOCM step
================================

loop_dm and loop_cm were run at the five corners on the extracted core
(``signoff sim signoff/vanlin.toml loop_cm loop_dm --samples 0``). The gain
margin is the smallest over every crossing of -180 deg, and each loop now
crosses -180 deg once, above its crossover.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_dm (deg)
     - Crossover dm (MHz)
     - gm_dm (dB)
     - pm_cm (deg)
     - Crossover cm (MHz)
     - gm_cm (dB)
   * - tt
     - 73.5
     - 312
     - 7.87
     - 76.0
     - 58.8
     - 20.57
   * - ss_cold
     - 77.7
     - 272
     - 7.97
     - 79.3
     - 56.4
     - 20.43
   * - ss_hot
     - 76.0
     - 290
     - 7.70
     - 80.4
     - 52.4
     - 20.87
   * - ff_cold
     - 70.3
     - 330
     - 8.06
     - 68.8
     - 65.7
     - 20.14
   * - ff_hot
     - 68.2
     - 347
     - 7.83
     - 70.9
     - 60.4
     - 20.78

A 20 mV step with a 1 ns edge was put on VOCM after 2 us of settling
(``signoff sim signoff/vanlin.toml vocm_step --samples 0`` at the five
corners, extracted core). Overshoot is taken against the final common-mode
step, and settling is the last time the output common mode leaves a band of
1 % of the step around its final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Step (mV)
     - Overshoot (%)
     - Settling 1 % (ns)
   * - tt
     - 8
     - 19.99
     - 5.2
     - 84.9
   * - ss_cold
     - 12
     - 19.99
     - 4.7
     - 95.6
   * - ss_hot
     - 12
     - 19.99
     - 3.5
     - 92.1
   * - ff_cold
     - 4
     - 19.99
     - 5.9
     - 71.7
   * - ff_hot
     - 4
     - 19.99
     - 5.8
     - 73.8

The first cut overshot by 45 % to 62 % and rang at 18 MHz (DR14).

4 Start-up and slow ramps
=========================

The slow ramps of DR15 were run from 0 V to the corner's 3.0 V on the
extracted core (``make ramps``). Settling is the later of the last time the
output common mode enters its 20 mV band and the last time the tail current
enters its 5 % band, and the supply at that time is given beside it.

.. list-table::
   :header-rows: 1

   * - Ramp
     - Settling (us)
     - Supply then (V)
     - Entries into the common-mode band
     - Final common-mode error (mV)
     - CPU time of the transient (s)
   * - ss_cold, 1 ms
     - 846.3
     - 2.54
     - 6
     - 1.3
     - 249
   * - ss_hot, 1 ms
     - 873.3
     - 2.62
     - 4
     - 1.6
     - 162
   * - ss_cold, 300 us
     - 254.2
     - 2.54
     - 6
     - 1.3
     - 103

Every ramp runs to its end and settles once the supply passes about 2.5 V, so
the case of DR15 is closed. The 10 us ramp of the startup row is judged in CI
at every corner.

5 Overload and gate voltages
============================

The stress bench drives two periods of full scale at 10 MHz, then five periods
at +14 dB over full scale (4.0 V peak differential at the source), then
nothing, and prints the M4 gate swing, the largest absolute Vgs and Vgd of
each of the 96 transistors and the recovery time until the differential output
stays within 8 mV of zero and the common mode within 20 mV of VOCM. The
stress_vocm0 bench holds VOCM at 0 V for 2 us with the source at its common
mode. Both ran on the extracted core (``make stress``).

.. list-table::
   :header-rows: 1

   * - Run
     - M4 gate (V)
     - Largest Vgs (V)
     - Largest Vgd (V)
     - Recovery (ns)
     - Transient CPU (s)
   * - stress, ff_cold
     - 0.07 to 2.48
     - 2.48 (M4P)
     - 3.01 (bias XPD2)
     - 65.9
     - 63.5
   * - stress, ff_hot
     - 0.12 to 2.92
     - 2.92 (M4P)
     - 3.28 (M4N)
     - 87.4
     - 51.2
   * - stress_vocm0, ff_cold
     - 1.22 (end)
     - 2.10 (bias XMS2)
     - 3.01 (bias XPD2)
     - n/a
     - 5.3
   * - stress_vocm0, ff_hot
     - 1.53 (end)
     - 2.10 (bias XMS2)
     - 3.11 (bias XPD2)
     - n/a
     - 4.5

The first cut put both M4 gates at 3.58 V with VOCM at 0 V and swung them
from 0.07 V to 3.54 V under overload. The common-mode gate load of DR14
(the small copy of M4 on the mid-point of the two 50 kOhm resistors across
the M4 gates) now holds the gates, so no clamp was added to the signal path.
Every gate stays below the 3.3 V rating. The largest, 3.28 V from gate to
drain of M4N under overload at ff_hot, leaves 20 mV, and the M4 gates swing
2.80 V at most, below the 3.0 V above which the longer channel would be
needed. XPD2 is the static pull-down of a trim pin, with L = 2 um, whose gate
sits at the bias line and whose drain is the pin.

6 Trim pins and back-power
==========================

The pins bench opens each trim pin in turn on the bias block (schematic) at
3.0 V and 3.6 V, with its driver left at VDD behind 1 TOhm, and compares the
IBTEST current with that of the pin driven low (``make pins``). The table
gives the worst of the four pins. The pin current is that of a pin driven to
VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Open pin (mV)
     - IBTEST, open against low (%)
     - Pin current (uA)
   * - tt
     - 3.0, 3.6
     - 0.0001
     - 0
     - 1.18, 1.25
   * - ss_cold
     - 3.0, 3.6
     - 0.0001
     - 0
     - 0.88, 0.94
   * - ff_hot
     - 3.0, 3.6
     - 0.0001
     - 0
     - 1.51, 1.60

The backpower bench holds VDD at 0 V (then leaves it open into 10 kOhm) with
the source at a 1.4 V common mode through 50 Ohm a side, VOCM at 1.4 V
through 1 kOhm, IBTEST held at 1.0 V by the tester and the trim pins low
(``make backpower``, extracted core). Currents flow into the circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source, VDD at 0 V (uA)
     - IBTEST, VDD at 0 V (uA)
     - Into the rail, VDD at 0 V (uA)
     - VDD when open (V)
     - Source, VDD open (uA)
   * - tt
     - 931
     - 125
     - 1057
     - 0.94
     - 94
   * - ff_hot
     - 1098
     - 168
     - 1266
     - 1.04
     - 112
   * - ss_cold
     - 789
     - 102
     - 891
     - 0.84
     - 84

VOCM draws less than 1 nA in every case. The 2 kOhm in series with IBTEST cut
the tester's current from 2.88 mA in the first cut to 168 uA at most.

7 Crossings
===========

The crossings of the specification's ranges that the five sign-off corners
leave out were run once on the extracted core (``make crossings``, 38 runs of
``benches/crossings.toml``). The 34 runs other than stress took 1305
CPU-seconds. The four stress runs first stopped on a deck error, because the
deck used overload_db only inside an expression, and were run again once the
deck used it in braces. The tables below are those that ``python3 -m
vanlin.crossings table`` writes from these runs, with their headings numbered
here. Every run printed its operating state within range.

7.1 Distortion, gain and power (hd3)
------------------------------------

The table below gives distortion, gain and power at each crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tail (mA)
     - CM error (mV)
     - HD3 (dBc)
     - HD2 (dBc)
     - Gain (dB)
     - Power (mW)
     - Result
   * - ff_hot_3v0_vocm1v2
     - 4
     - 1.436
     - +2.6
     - -100.9
     - -103.4
     - -0.0592
     - 32.31
     - all rows met
   * - ff_hot_3v0_vocm1v4
     - 4
     - 1.427
     - +2.5
     - -104.9
     - -103.3
     - -0.0591
     - 32.19
     - all rows met
   * - ss_cold_3v6_vocm1v2
     - 12
     - 0.969
     - +1.6
     - -98.3
     - -98.3
     - +0.0134
     - 26.31
     - all rows met
   * - ss_cold_3v6_vocm1v4
     - 12
     - 0.963
     - +1.5
     - -97.4
     - -98.3
     - +0.0135
     - 26.20
     - all rows met
   * - ss_rbcs_3v0
     - 4
     - 1.213
     - +1.5
     - -111.9
     - -101.8
     - -0.0637
     - 27.51
     - all rows met
   * - ss_rbcs_3v6
     - 4
     - 1.238
     - +1.7
     - -113.0
     - -102.0
     - -0.0635
     - 33.55
     - power missed on the schematic
   * - ff_rwcs_3v0
     - 13
     - 1.218
     - +2.2
     - -107.5
     - -100.7
     - +0.0181
     - 27.50
     - all rows met
   * - ff_rwcs_3v6
     - 13
     - 1.243
     - +2.5
     - -107.5
     - -100.9
     - +0.0184
     - 33.55
     - power missed on the schematic
   * - ff_cold cload=2.2p
     - 4
     - 0.998
     - +2.5
     - -110.0
     - -100.1
     - -0.0670
     - 27.07
     - all rows met

7.2 Differential loop (loop_dm)
-------------------------------

The table below gives the differential loop's margins at each crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tail (mA)
     - Output CM (V)
     - PM (deg)
     - Crossover (MHz)
     - GM (dB)
     - GM at (MHz)
     - -180 crossings
     - Result
   * - ff_hot_3v0_vocm1v2
     - 4
     - 1.436
     - 1.203
     - 68.2
     - 343
     - 7.90
     - 1132
     - 1
     - all rows met
   * - ff_hot_3v0_vocm1v4
     - 4
     - 1.427
     - 1.402
     - 68.3
     - 342
     - 7.93
     - 1134
     - 1
     - all rows met
   * - ss_cold_3v6_vocm1v2
     - 12
     - 0.969
     - 1.202
     - 77.5
     - 277
     - 7.83
     - 1179
     - 1
     - all rows met
   * - ss_cold_3v6_vocm1v4
     - 12
     - 0.963
     - 1.401
     - 77.6
     - 277
     - 7.86
     - 1182
     - 1
     - all rows met
   * - ss_rbcs_3v0
     - 4
     - 1.213
     - 1.301
     - 70.5
     - 329
     - 7.97
     - 1146
     - 1
     - all rows met
   * - ss_rbcs_3v6
     - 4
     - 1.238
     - 1.302
     - 70.4
     - 334
     - 7.88
     - 1157
     - 1
     - all rows met
   * - ff_rwcs_3v0
     - 13
     - 1.218
     - 1.302
     - 75.7
     - 298
     - 7.88
     - 1204
     - 1
     - all rows met
   * - ff_rwcs_3v6
     - 13
     - 1.243
     - 1.303
     - 75.7
     - 302
     - 7.80
     - 1215
     - 1
     - all rows met
   * - ff_cold
     - 4
     - 0.998
     - 1.202
     - 70.3
     - 330
     - 8.06
     - 1191
     - 1
     - all rows met
   * - ss_hot
     - 12
     - 1.390
     - 1.402
     - 76.0
     - 290
     - 7.70
     - 1133
     - 1
     - all rows met
   * - ff_cold cload=2.2p
     - 4
     - 0.998
     - 1.202
     - 69.7
     - 330
     - 8.06
     - 1159
     - 1
     - all rows met

7.3 Common-mode loop (loop_cm)
------------------------------

The table below gives the common-mode loop's margins at each crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tail (mA)
     - Output CM (V)
     - PM (deg)
     - Crossover (MHz)
     - GM (dB)
     - GM at (MHz)
     - -180 crossings
     - Result
   * - ff_hot_3v0_vocm1v2
     - 4
     - 1.436
     - 1.203
     - 70.7
     - 59
     - 20.95
     - 457
     - 1
     - all rows met
   * - ff_hot_3v0_vocm1v4
     - 4
     - 1.427
     - 1.402
     - 70.2
     - 59
     - 21.00
     - 458
     - 1
     - all rows met
   * - ss_cold_3v6_vocm1v2
     - 12
     - 0.969
     - 1.202
     - 79.6
     - 58
     - 20.24
     - 439
     - 1
     - all rows met
   * - ss_cold_3v6_vocm1v4
     - 12
     - 0.963
     - 1.401
     - 79.4
     - 58
     - 20.26
     - 440
     - 1
     - all rows met
   * - ss_rbcs_3v0
     - 4
     - 1.213
     - 1.301
     - 70.4
     - 61
     - 20.53
     - 455
     - 1
     - all rows met
   * - ss_rbcs_3v6
     - 4
     - 1.238
     - 1.302
     - 70.8
     - 63
     - 20.37
     - 456
     - 1
     - all rows met
   * - ff_rwcs_3v0
     - 13
     - 1.218
     - 1.302
     - 80.9
     - 56
     - 20.75
     - 458
     - 1
     - all rows met
   * - ff_rwcs_3v6
     - 13
     - 1.243
     - 1.303
     - 80.9
     - 57
     - 20.58
     - 458
     - 1
     - all rows met

7.4 Operating point at the trim codes (op)
------------------------------------------

The table below gives the headroom margins in mV at the fixed trim codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tail (mA)
     - M3 (mV)
     - M5 (mV)
     - Top (mV)
     - Top cascode (mV)
     - Cascode (mV)
     - Sink (mV)
     - CMFB tail (mV)
     - Fixed to top
     - Largest Vgs (V)
     - M4 (mA)
     - M4 from null (mV)
     - Result
   * - tt_code0_3v6
     - 0
     - 0.983
     - 1374
     - 1678
     - 737
     - 1536
     - 295
     - 135
     - 908
     - 0.655
     - 2.11
     - 2.12
     - -20.7
     - ran, no rows
   * - tt_code15_3v6
     - 15
     - 1.437
     - 1306
     - 1646
     - 741
     - 1414
     - 193
     - 253
     - 837
     - 0.656
     - 2.11
     - 3.08
     - +26.4
     - ran, no rows
   * - tt_code0_3v0
     - 0
     - 0.962
     - 777
     - 1080
     - 695
     - 980
     - 293
     - 136
     - 452
     - 0.656
     - 1.76
     - 2.07
     - -23.4
     - ran, no rows
   * - tt_code15_3v0
     - 15
     - 1.408
     - 710
     - 1047
     - 697
     - 860
     - 191
     - 253
     - 381
     - 0.657
     - 1.76
     - 3.02
     - +23.7
     - ran, no rows

7.5 Gate voltages at full scale and the trim codes (stress)
-----------------------------------------------------------

The table below gives the gate voltages over a full-scale tone at the fixed trim codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tail (mA)
     - M4 gate max (V)
     - M4 gate min (V)
     - Largest Vgs (V)
     - Largest Vgd (V)
     - Result
   * - tt_code0_3v6 overload_db=0
     - 0
     - 0.983
     - 0.84
     - 0.78
     - 2.11
     - 2.65
     - ran, no rows
   * - tt_code15_3v6 overload_db=0
     - 15
     - 1.437
     - 0.89
     - 0.83
     - 2.11
     - 3.02
     - ran, no rows
   * - tt_code0_3v0 overload_db=0
     - 0
     - 0.962
     - 0.84
     - 0.77
     - 1.76
     - 2.05
     - ran, no rows
   * - tt_code15_3v0 overload_db=0
     - 15
     - 1.408
     - 0.89
     - 0.82
     - 1.76
     - 2.42
     - ran, no rows

7.6 Differential 20 mV step (step_dm)
-------------------------------------

The table below gives the response to a 20 mV differential input step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tail (mA)
     - Step (mV)
     - Overshoot (%)
     - Settling 1 % (ns)
     - PM, loop_dm (deg)
     - Result
   * - ff_cold
     - 4
     - 0.998
     - -19.86
     - 0.00
     - 3.6
     - 70.3
     - ran, no rows
   * - ss_hot
     - 12
     - 1.390
     - -20.08
     - 0.00
     - 5.3
     - 76.0
     - ran, no rows

7.7 Findings
------------

Every row is met at every crossing except power at 3.6 V (33.55 mW with MOS
ss and rppd bcs, and with MOS ff and rppd wcs). The power row of the
specification holds at the typical corner only, where it reads 30.12 mW, so
these figures are reported and gate nothing. HD3 is worst at ss, -40 C and
3.6 V with VOCM at 1.4 V (-97.4 dBc), and the 2.2 pF load costs little
(-110.0 dBc and 69.7 deg at ff_cold, against -110.5 dBc and 70.3 deg with
2 pF from ``signoff sim signoff/vanlin.toml hd3 --corner ff_cold`` and
section 3).

The trim-code runs set the code by hand, at tt and 27 C. Code 0 moves the
sinks down to 135 mV and M4 up to 23 mV below its K3gm null, and code 15 the
cascodes down to 191 mV and M4 up to 26 mV above it. The stress bench at full
scale (overload_db = 0) reads the largest absolute Vgs and Vgd of every
transistor at those codes, 3.02 V at most (XPD0 at code 15 and 3.6 V).

The 20 mV differential step shows no overshoot at ff_cold or ss_hot (its
peak is within 0.001 % of the final value) and settles within 1 % in 3.6 ns
and 5.3 ns, so the 70.3 deg and 76.0 deg of loop_dm show no ringing in the
closed loop with its 1 ns input edge.

8 CPU time
==========

One hd3 run at tt on the extracted core (``signoff sim signoff/vanlin.toml
hd3 --corner tt --samples 0``) took 50.1 CPU-seconds, of which the transient
took 20.6 s, and read -111.89 dBc. The remainder is the trim scan, the model
loading and the FFT.

9 First cut on the schematic
============================

The runs below were made on the first cut, before the changes of DR14 to
DR20, and are kept as they were read then.

9.1 Operating point over the corners
------------------------------------

The op bench was run at each corner after the cascode-gate change of the
ota (XRCAS at 28.0 um). Margins are the distance above saturation in mV, the
minimum over a full-scale 10 MHz tone, so the signal peaks are included. The
rule is 300 mV for the signal current sources (M3, M5, top sources) and
100 mV for the folding sinks and NMOS cascodes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - M3
     - M5
     - Top
     - Sink
     - Cascode
     - Largest Vgs (V)
     - M4 current (mA)
     - M4 from K3gm null (mV)
   * - tt
     - 8
     - 1039
     - 1363
     - 720
     - 160
     - 231
     - 1.93
     - 2.58
     - +3.1
   * - ss_cold
     - 12
     - 581
     - 1002
     - 806
     - 147
     - 375
     - 1.76
     - 2.02
     - -1.8
   * - ss_hot
     - 12
     - 570
     - 922
     - 691
     - 221
     - 175
     - 1.77
     - 2.96
     - +32.1
   * - ff_cold
     - 4
     - 1516
     - 1807
     - 746
     - 102
     - 282
     - 2.10
     - 2.12
     - -24.0
   * - ff_hot
     - 4
     - 1505
     - 1728
     - 634
     - 155
     - 104
     - 2.10
     - 3.09
     - +7.0

The sink margin at ff_cold and the cascode margin at ff_hot are the thinnest
and have not been run under mismatch.

9.2 Distortion and CPU time at ss_cold
--------------------------------------

The hd3 bench at ss_cold, the corner with the least output-stage current,
read -98.9 dBc with M4 at 2.02 mA (code 12). Under its 8 mismatch samples it
read -99.7 dBc to -98.5 dBc. One hd3 run took about 23 CPU-seconds of which
15 s were the transient, from 211 CPU-seconds for the nine runs. This is the
schematic, not the extracted netlist, which will be slower.

At tt the hd3 deck was run once more with reltol cut from 1e-4 to 1e-5 and
the largest step from 0.1 ns to 0.025 ns, on the first cut before the
cascode-gate change. HD3 moved from -110.88 dBc to -110.89 dBc, so the figure
is not set by the time step. The FFT floor on a linear RC network with the
transient settings of hd3 is -119.8 dBc, shown by the Python tests in CI.

9.3 Trim at the resistor crossings
----------------------------------

The trim bench was run on the bias block at the crossings that set the trim
range, at 3.0 V and 3.6 V, from a configuration outside the project.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Error at 3.0 V, 3.6 V (%)
     - Step (%)
   * - ss MOS, rppd bcs
     - 4
     - 1.34, 1.44
     - 2.82
   * - ff MOS, rppd wcs
     - 13
     - 0.71, 0.85
     - 2.24

The untrimmed current at code 8 spans 0.896 to 1.127 of 50 uA over the
corners, so codes 4 to 13 are used. The law spans 0.800 to 1.175 of the code-8
current in steps of 2.2 % to 2.8 %.

9.4 Start-up
------------

The bias block alone, loaded by the diodes of the ota and the cmfb, settled
to within 1 % in 6.4 us to 9.9 us after a 10 us ramp, in 1.7 us to 2.5 us
after a 1 us ramp and in 420 us to 595 us after a 1 ms ramp, at the five
corners. Its start-up node ends at 2 mV to 6 mV every time, so the start-up
device is off.

The whole circuit settled in 2.6 us (ss_cold) and 2.3 us (ss_hot) after a
1 us ramp. Started from OUTP = OUTN = VDD at full supply, it recovered in
0.33 us (ss_cold), 0.37 us (ss_hot) and 0.21 us (ff_hot).

A 1 ms ramp at ss_cold stops with "timestep too small" at node vocm at
1.8 V to 2.0 V of supply, with the tail current still zero and both outputs
about 12 mV under the supply. Loosened tolerances (reltol 1e-3, abstol 1e-10,
vntol 1e-5, gmin 1e-11) stop at the same place (596 us). A 300 us ramp stops
the same way at 197 us (1.97 V of supply). A 100 us ramp at ss_cold completes,
and the outputs leave VDD as the bias starts: the common mode is within 20 mV
of VOCM from 76 us and the tail current within 5 % from 83 us, at 2.3 V to
2.5 V of supply. The same 1 ms ramp at ss_hot had not finished after 14
CPU-minutes and was stopped. Whether the circuit leaves the state on ramps
slower than 100 us is not shown, and the case is open in the pending list.

9.5 Gate voltages
-----------------

The largest gate-source voltage of any device in the whole circuit is 2.10 V
at the ff corners, from the op bench at the trimmed code. The bias block alone
was also run at 3.6 V with codes 0 and 15 and IBTEST at 0 V and 1.0 V, where
the largest gate-source voltage was 2.10 V and the largest gate-drain voltage
2.69 V. The whole circuit at codes 0 and 15 has not been run.

9.6 Other checks
----------------

The table below lists the remaining single checks.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - rppd noise against 4kTR
     - one 1000.3 Ohm rppd gives 4.072 nV/rtHz, equal to 4kTR
   * - Loop margins under 8 mismatch samples at tt, at code 8, before the
       cascode-gate change
     - pm_dm 70.9 deg to 71.2 deg, pm_cm 61.7 deg to 62.6 deg
   * - IBTEST at 0 V against 1.0 V
     - IREFP, IREFN and IREFC unchanged to five digits at tt, ss_cold and
       ff_hot

The small-step transient at ff_cold, the 2.2 pF load at ff_cold and hd3 at the
resistor crossings have not been run.

10 Output noise by device group
===============================

The noise_parts bench repeats the noise bench (same source, load, production
trim, operating-state check and extracted core) and keeps the output noise of
every generator of every device. The points-per-summary argument of the
analysis (``noise v(outp, outn) VSP dec 50 1k 20meg 1``) makes ngspice keep
each generator in the density plot and in the integrated plot, and both plots
are written whole as ASCII raw files. ``vanlin.noise_parts`` then reads them,
names each extracted rppd segment of the core after its schematic resistor
(by the end nets of its chain of segments) and sums the devices of each group
in power. The runs were ``signoff sim benches/noise_parts.toml noise_parts
--corner tt`` and ``--corner ss_hot``, about 31 CPU-seconds each. The run
stops with an error when the generators of a device differ from the device,
or the parts from the total, by more than 1 %, and when R1P does not give
4kTR times its gain at 1 MHz. The gain of R1P is that of VSP alone, taken from
an AC run after the noise plots are written. The checks read as follows.

.. list-table::
   :header-rows: 1

   * - Check
     - tt
     - ss_hot
   * - Sum of the parts (uVrms)
     - 68.05
     - 76.78
   * - ``onoise_uv`` of the noise bench (uVrms)
     - 68.05
     - 76.78
   * - R1P at 1 MHz, simulated (nV/rtHz)
     - 3.9646
     - 4.5781
   * - R1P, 4kTR times its gain (nV/rtHz)
     - 3.9646 (949.9 Ohm, 27 C, gain 0.9991)
     - 4.5781 (1050.8 Ohm, 85 C, gain 1.0042)

ngspice's integrated total of a PSP or r3_cmc device is not the sum of its
generators (24.80 uVrms against 17.68 uVrms for R1P at tt), while the
integrals of the generators agree with their densities. Every figure here is
therefore summed from the generators. The thermal and flicker parts are those
of the models' own generators (flicker in PSP, 1/f in r3_cmc and in the bench
resistors, the rest thermal, with the few shot generators counted as
thermal). A white level read at 20 MHz would still carry flicker, because the
sinks cross over at 3.3 MHz and their flicker adds 17 % to their thermal power
at 20 MHz.

10.1 Groups at tt and ss_hot
----------------------------

The groups at tt, from the whole circuit with the extracted core, are given
below. The density and the 1/f corner are those of the output, and the corner
is where the group's flicker density falls to its thermal density.

.. list-table::
   :header-rows: 1

   * - Group
     - uVrms
     - Share of power (%)
     - nV/rtHz at 1 MHz
     - Thermal (uVrms)
     - Flicker (uVrms)
     - 1/f corner (kHz)
   * - Input pair XM1, XM2
     - 20.83
     - 9.4
     - 4.79
     - 19.21
     - 8.06
     - 289
   * - Tail XM3
     - 0.01
     - 0.0
     - 0.00
     - 0.01
     - 0.00
     - 491
   * - Top sources XMTP, XMTN
     - 23.94
     - 12.4
     - 5.59
     - 20.86
     - 11.76
     - 484
   * - Top cascodes XMCP, XMCN
     - 0.16
     - 0.0
     - 0.03
     - 0.12
     - 0.10
     - 1128
   * - NMOS cascodes XMCASP, XMCASN
     - 1.59
     - 0.1
     - 0.43
     - 1.09
     - 1.16
     - 2486
   * - Fixed sinks XMSFP, XMSFN
     - 30.93
     - 20.7
     - 8.85
     - 18.99
     - 24.41
     - 3327
   * - CMFB sinks XMSCP, XMSCN
     - 35.07
     - 26.6
     - 10.03
     - 21.53
     - 27.68
     - 3327
   * - Output M4
     - 0.19
     - 0.0
     - 0.05
     - 0.12
     - 0.15
     - 4982
   * - Output M5
     - 0.13
     - 0.0
     - 0.02
     - 0.12
     - 0.05
     - 506
   * - OTA bias branches
     - 0.19
     - 0.0
     - 0.00
     - 0.18
     - 0.05
     - 955
   * - Common-mode load on the M4 gates
     - 10.85
     - 2.5
     - 3.16
     - 6.10
     - 8.98
     - 4363
   * - CMFB sense resistors
     - 0.02
     - 0.0
     - 0.00
     - 0.02
     - 0.00
     - below 1
   * - CMFB amplifier
     - 0.31
     - 0.0
     - 0.01
     - 0.31
     - 0.03
     - 33
   * - Bias block
     - 0.21
     - 0.0
     - 0.01
     - 0.21
     - 0.01
     - 6
   * - R1, R2 and the source
     - 36.29
     - 28.4
     - 8.14
     - 36.29
     - 0.02
     - below 1
   * - Everything else
     - 0.01
     - 0.0
     - 0.00
     - 0.01
     - 0.00
     - below 1
   * - Whole output
     - 68.05
     - 100
     - 17.59
     - 54.63
     - 40.58
     - 1065

The OTA bias branches are the ota's own mirror diodes and replica (XMBP, XMB5,
XMN5C, XMN5, XMSA, XMSB, XMSN, XMRC, XMR and XRCAS). The common-mode load is
XMLP, XMLN, XRLP and XRLN. Everything else holds the extracted dummies, the
series resistors of the MIM models and the bench's VOCM and trim drivers. The
bias block reaches the output through IREFP, IREFN and IREFC. The groups at
ss_hot are given below.

.. list-table::
   :header-rows: 1

   * - Group
     - uVrms
     - Share of power (%)
     - nV/rtHz at 1 MHz
     - Thermal (uVrms)
     - Flicker (uVrms)
     - 1/f corner (kHz)
   * - Input pair XM1, XM2
     - 23.50
     - 9.4
     - 5.42
     - 21.52
     - 9.42
     - 311
   * - Tail XM3
     - 0.02
     - 0.0
     - 0.00
     - 0.02
     - 0.00
     - 534
   * - Top sources XMTP, XMTN
     - 27.19
     - 12.5
     - 6.38
     - 23.31
     - 13.99
     - 539
   * - Top cascodes XMCP, XMCN
     - 0.21
     - 0.0
     - 0.05
     - 0.16
     - 0.13
     - 1261
   * - NMOS cascodes XMCASP, XMCASN
     - 1.68
     - 0.0
     - 0.46
     - 1.15
     - 1.23
     - 2583
   * - Fixed sinks XMSFP, XMSFN
     - 34.60
     - 20.3
     - 9.94
     - 20.92
     - 27.57
     - 3495
   * - CMFB sinks XMSCP, XMSCN
     - 38.97
     - 25.8
     - 11.19
     - 23.61
     - 31.00
     - 3470
   * - Output M4
     - 0.22
     - 0.0
     - 0.05
     - 0.15
     - 0.17
     - 5130
   * - Output M5
     - 0.16
     - 0.0
     - 0.03
     - 0.14
     - 0.06
     - 558
   * - OTA bias branches
     - 0.24
     - 0.0
     - 0.00
     - 0.23
     - 0.07
     - 998
   * - Common-mode load on the M4 gates
     - 12.02
     - 2.5
     - 3.51
     - 6.68
     - 10.00
     - 4515
   * - CMFB sense resistors
     - 0.02
     - 0.0
     - 0.00
     - 0.02
     - 0.00
     - below 1
   * - CMFB amplifier
     - 0.37
     - 0.0
     - 0.01
     - 0.37
     - 0.03
     - 35
   * - Bias block
     - 0.27
     - 0.0
     - 0.01
     - 0.27
     - 0.02
     - 6
   * - R1, R2 and the source
     - 41.72
     - 29.5
     - 9.36
     - 41.72
     - 0.02
     - below 1
   * - Everything else
     - 0.02
     - 0.0
     - 0.00
     - 0.02
     - 0.00
     - below 1
   * - Whole output
     - 76.78
     - 100
     - 19.85
     - 61.55
     - 45.91
     - 1068

10.2 Devices that set the flicker
---------------------------------

The NMOS folding sinks set the flicker part. The fixed and CMFB sinks hold
83 % of the flicker power at tt (82 % at ss_hot), the top sources 8 %, the
common-mode load 5 % and the input pair 4 %. Each sink runs at L = 0.45 um and
gm/Id 9.5 at tt, where the kit's model puts the flicker corner of its drain
current (sfl/sid) at 3.4 MHz. The top sources read 3.6 MHz on the same
measure, but PMOS flicker falls faster in the kit's model (exponent 1.152), so
they cross over at 0.48 MHz. Flicker carries 36 % of the output noise power at
both corners, and the whole output crosses over at 1.07 MHz.

Without R1, R2 and the source, the OTA gives 57.6 uVrms at tt and 64.5 uVrms at
ss_hot. Referred to its input (noise gain 2), it reads 7.8 nV/rtHz (tt) and
8.8 nV/rtHz (ss_hot) at 1 MHz, of which 4.6 and 5.1 nV/rtHz are thermal, and
its own 1/f corner lies at 1.9 MHz and 2.0 MHz. The noise budget of vanlin
architecture (section 5) gives the OTA 47 uVrms at the worst corner with a 1/f
corner below 200 kHz. Its thermal part alone is 40.8 uVrms (tt) and 45.3 uVrms
(ss_hot), so removing the flicker of the sinks can bring the OTA near its
budget but not well inside it.

10.3 Cost of a remedy, estimated
--------------------------------

The three largest flicker groups (CMFB sinks, fixed sinks, top sources) were
sized again from single-device runs with the kit's models. Each device ran
alone at its tt operating point (drain current, drain-source voltage, source
on bulk, 27 C), with its gate voltage found by a DC sweep. L was stepped from
1 to 6 times its drawn value, and at each step W was set to give the drawn
gm/Id at the same current, so the thermal noise of the device stays as it is.
The finger counts were kept. The flicker part of a group then scales as the
square root of sfl, and its corner as sfl/sid to the power 1/1.152 (PMOS) or 1
(NMOS), because the path from the device to the output does not change. The
sizes that halve each group's flicker part, and those that bring its corner
to 200 kHz, are given below. Areas are gate areas (W times L) of one device.

.. list-table::
   :header-rows: 1

   * - Group
     - Target
     - L (um)
     - W (um)
     - Area (um2)
     - Added, both sides (um2)
     - Vdsat (mV)
     - Flicker at tt (uVrms)
     - Corner at tt (kHz)
   * - Fixed sinks
     - as drawn
     - 0.45
     - 131.6
     - 59.2
     - 0
     - 189.0
     - 24.41
     - 3327
   * - Fixed sinks
     - flicker halved
     - 0.78
     - 304.6
     - 238.4
     - 358
     - 187.2
     - 12.20
     - 837
   * - Fixed sinks
     - corner 200 kHz
     - 1.57
     - 700.2
     - 1096.9
     - 2075
     - 186.1
     - 5.93
     - 200
   * - CMFB sinks
     - as drawn
     - 0.45
     - 169.2
     - 76.1
     - 0
     - 189.0
     - 27.68
     - 3327
   * - CMFB sinks
     - flicker halved
     - 0.78
     - 391.6
     - 306.5
     - 461
     - 187.2
     - 13.84
     - 837
   * - CMFB sinks
     - corner 200 kHz
     - 1.57
     - 900.3
     - 1410.3
     - 2668
     - 186.1
     - 6.73
     - 200
   * - Top sources
     - as drawn
     - 0.50
     - 352.0
     - 176.0
     - 0
     - 235.3
     - 11.76
     - 484
   * - Top sources
     - flicker halved
     - 0.89
     - 672.0
     - 599.9
     - 848
     - 229.3
     - 5.88
     - 142
   * - Top sources
     - corner 200 kHz
     - 0.76
     - 558.4
     - 421.4
     - 491
     - 230.2
     - 7.14
     - 200

At L = 0.45 um the sinks are short enough that W/L must rise by a third
(flicker halved) to a half (200 kHz corner) to hold gm/Id at the longer
length, and sfl falls about as the gate area grows. Vdsat,
read from the model at the operating point, falls by 2 mV to 6 mV, so neither
target takes headroom from the resized devices themselves. Their masters must
take the same length to keep their ratios: XMR with XMN5 and XMSN at the
replica gate, and XMBP with the tail XM3 at IREFP. The masters add 535 um2
for the halved flicker and 510 um2 for the 200 kHz corner, most of it in
XM3, which a diode of its own for the top sources would avoid. Halving the
flicker of the three groups adds about 2200 um2 of gate area, and a 200 kHz
corner about 5700 um2, to the 2894 um2 of the ota as drawn. The drain
capacitance of the sinks (junction and overlap) grows from 134 fF to 310 fF
on each folding node for the halved flicker, and to 712 fF for the 200 kHz
corner.

10.4 Check of the remedy on a copy of the whole circuit
-------------------------------------------------------

The estimates were then simulated on copies of the generated decks, outside
the project, in which the resized devices and their masters replace those of
the extracted core with their junctions scaled with W (no layout was drawn
for them). Every corner used the tt sizes above. noise_parts ran at tt and
ss_hot, the operating point at four corners, and loop_dm and loop_cm at
ff_cold and ff_hot. The margins are those above Vdsat at rest, not the op
bench's minimum over a full-scale tone. The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - As drawn
     - Flicker halved
     - Corner 200 kHz
     - Flicker halved, CMFB sinks as drawn
   * - Output noise, tt (uVrms)
     - 68.05
     - 59.20
     - 56.87
     - 64.01
   * - Output noise, ss_hot (uVrms)
     - 76.78
     - 66.82
     - 64.25
     - 71.92
   * - Flicker part, tt (uVrms)
     - 40.58
     - 22.72
     - 16.48
     - 33.14
   * - 1/f corner of the output, tt (kHz)
     - 1065
     - 334
     - 175
     - 718
   * - Fixed-sink margin at rest, ff_cold (mV)
     - 131.2
     - 160.7
     - 141.2
     - 160.7
   * - NMOS cascode margin at rest, ff_hot (mV)
     - 158.2
     - 147.3
     - 179.8
     - 147.2
   * - pm_cm, ff_cold and ff_hot (deg)
     - 68.8, 70.9
     - 53.7, 55.3
     - 25.4, 27.0
     - 74.0, 76.5
   * - gm_dm, ff_cold and ff_hot (dB)
     - 8.06, 7.83
     - 7.56, 7.36
     - 6.63, 6.40
     - 7.86, 7.65
   * - Gate area added (um2)
     - 0
     - 2201
     - 5744
     - 1741

The estimates hold. With the halving sizes the groups read 12.18, 13.76 and
5.83 uVrms at tt against 12.20, 13.84 and 5.88 uVrms estimated, and the
200 kHz sizes put the three corners at 200 kHz to 201 kHz. The sum of the
sink and cascode margins moves by 9 mV at most at any corner, as the model's
Vdsat predicts. The split between them moves with the
gate voltage of the sinks, because the cascode gate sits one XRCAS drop above
the replica, so XRCAS would be set again with the change (the cascodes lose
11 mV at ff_hot when the flicker is halved).

The cost that decides is the common-mode loop. The gate area of the CMFB sinks
loads VCMC, and pm_cm falls to 53.7 deg when their flicker is halved and to
25.4 deg, below the specification's 45 deg, at the 200 kHz corner. Halving
the fixed sinks and the top sources alone keeps both loops (pm_cm rises by
5 deg, gm_dm falls by 0.2 dB), lowers the output noise by 4.0 uVrms (tt) and 4.9 uVrms (ss_hot) and adds
1741 um2. A larger cut needs the CMFB sinks lengthened with the common-mode
loop compensated again for their gate load, or a smaller CMFB share of the
sink current, neither of which was tried. HD3, the VOCM step and mismatch
were not run on the resized copies.

11 Phasor model against the transistors
=======================================

The model bench (``signoff sim signoff/vanlin.toml model --corner CORNER``)
makes its inputs from three ngspice runs of its own, then evaluates the
phasor method of Design Criteria for Low Distortion in Feedback Opamp
Circuits (sections 2.3, 3.2 and 4.2, Appendices A to C) in ``vanlin.phasor``.
The first run holds the operating point, the AC responses to the source and
the transistor transient of the whole circuit. The second injects a unit AC
current in place of each of the 126 nonlinear elements of the core and the
feedback network (40 channels, 52 drain and source junctions, 34 rppd
segments) and of the 61 further noise sources, one at a time. The third
sweeps a copy of each of those transistors and resistors about its operating
point with the mismatch values drawn for it, and the coefficients of
Appendix A are fitted to the sweeps. Gate charges are taken as linear, and
the phasor method stops at the third order, as in the book. At tt the bench
took 76 CPU-seconds, about 42 s of them the first run with its trim scan and
transient.

11.1 Agreement at 10 MHz and 1.6 Vppd
-------------------------------------

The table below compares the model's figures with the bench's own transient
and with the noise bench at the same corner. Every figure is from the whole
circuit with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - HD3 model (dBc)
     - HD3 transistors (dBc)
     - Error (dB)
     - HD2 model (dBc)
     - HD2 transistors (dBc)
     - Noise model (uVrms)
     - Noise, ``.noise`` (uVrms)
     - Density model, ``.noise`` (nV/rtHz at 1 MHz)
   * - tt
     - -110.59
     - -111.89
     - 1.30
     - -101.01
     - -101.16
     - 68.18
     - 68.05
     - 17.61, 17.60
   * - ss_cold
     - -97.18
     - -96.95
     - 0.23
     - -98.07
     - -98.07
     - 63.64
     - not run
     - 16.54, not run
   * - ss_hot
     - -111.88
     - -114.89
     - 3.01
     - -101.65
     - -101.73
     - 76.90
     - 76.78
     - 19.86, 19.85

The specification holds the model to 3 dB at tt, which it meets with 1.30 dB.
At ss_hot the model reads 3.01 dB high; no row applies there. The noise of
the model groups as ``.noise`` does in section 10, each group within 2 %
(tt: R1 and R2 with the source 36.99 against 36.29 uVrms, CMFB sinks 34.91
against 35.07, fixed sinks 30.78 against 30.93, top sources 23.80 against
23.94, input pair 20.69 against 20.83, common-mode load 10.73 against 10.85).

11.2 Terms that set HD3 at tt
-----------------------------

M4 sits at its K3gm null, so its own K3gm term is only -146.2 dBc and the
terms that usually hide come forward. The largest terms at the output are
listed below, each summed over the two halves, from ``model_report.txt`` of
the tt run. A term named "K2 x 2w from X" is the mixing of the fundamental
through the element's second-order coefficients with the second-order
voltages that group X causes. In the balanced circuit those voltages are
common mode, so these terms are the common-mode path of the two-input view
of section 3.2.1.

.. list-table::
   :header-rows: 1

   * - Group
     - Term
     - dBc
   * - Input pair M1, M2
     - K2 x 2w from the pair
     - -100.49
   * - M4
     - K2 x 2w from M4
     - -111.66
   * - M4
     - K3gm_2gd
     - -115.06
   * - M4
     - K3gd
     - -117.37
   * - Input pair M1, M2
     - K3gm
     - -120.76
   * - M4
     - K3_2gm_gd
     - -124.13
   * - Common-mode load on the M4 gates
     - K2 x 2w from M4
     - -127.67
   * - M5
     - K3gd
     - -134.28
   * - NMOS cascodes
     - K3gd
     - -138.12
   * - R1, R2 (rppd)
     - K3g
     - -139.66
   * - M4
     - K3gm
     - -146.24
   * - M5 drain junction
     - K3jdC
     - -154.08

The first stage sets the figure. The second-order currents of M1 and M2 move
the tail node at 2w, and its mixing with the differential input is the pair's
own third-order term, -100.49 dBc, which grows at 60 dB a decade as (4-27)
and (4-31) of the book give it. The output stage's drain-voltage terms (M4's
K3gm_2gd and K3gd, and its K2 mixing) lie 135 to 180 deg away from it in
phase and cancel part of it, which leaves -110.59 dBc. The direct third-order terms sum to
-105.82 dBc and the mixing terms to -102.23 dBc. M5's drain nonlinearity
(-134.3 dBc) and the rppd coefficients (-139.7 dBc for R1 and R2) are far
below. The output common mode at 2w is -61.5 dBc of the fundamental and the
OTA input common mode at 2w -67.5 dBc, and the input common mode at w is
-62.9 dB of the output, so the common-mode input of the two-input view adds
little at 10 MHz. The cancellation explains the
notch near 8 MHz at tt and 6 MHz at ss_cold in the datasheet's curve. At
ss_cold the pair's term is -93.53 dBc and M4's mixing term -107.60 dBc, and
the total follows the pair.

The resistor copy of R2 at -40 C, 27 C and 85 C gives tc1 = 1.308e-4 /K and
tc2 = 3.862e-7 /K^2 for the whole device, against 1.7e-4 /K and 4e-7 /K^2 for
the body in the kit's card, because the heads carry their own tc1 of
-9.5e-4 /K.

11.3 Amplitude and frequency
----------------------------

The datasheet's curves (``make datasheet``) put the model beside the hd3
bench of the whole circuit at 5, 10, 15 and 20 MHz (1.6 Vppd) and at 0.4,
0.8, 1.6 and 2 Vppd (10 MHz). The model and the transistors read as follows
(model first, then transistors, in dBc).

.. list-table::
   :header-rows: 1

   * - Point
     - HD3, tt
     - HD3, ss_cold
     - HD2, tt
     - HD2, ss_cold
   * - 5 MHz
     - -111.97, -110.95
     - -119.46, -120.62
     - -112.10, -112.47
     - -108.98, -109.18
   * - 15 MHz
     - -93.32, -93.69
     - -84.66, -84.55
     - -95.00, -95.05
     - -92.14, -92.06
   * - 20 MHz
     - -84.44, -84.60
     - -76.75, -76.59
     - -91.10, -91.09
     - -88.30, -88.14
   * - 0.4 Vppd
     - -134.68, -134.56
     - -121.27, -120.90
     - -113.06, -113.25
     - -110.11, -110.20
   * - 0.8 Vppd
     - -122.63, -122.79
     - -109.22, -108.89
     - -107.03, -107.22
     - -104.09, -104.16
   * - 2 Vppd
     - -106.72, -109.03
     - -93.31, -93.17
     - -99.08, -99.20
     - -96.13, -96.09

No point parts from the model by more than 3 dB. The error of HD3 at tt grows
with the amplitude, from 0.1 dB at 0.4 Vppd to 1.30 dB at 1.6 Vppd and
2.31 dB at 2 Vppd, while the transistors' HD3 rises by 10.9 dB from 0.8 to
1.6 Vppd instead of the 12.0 dB of a pure third-order term. The missing term
is therefore of fifth order (the pair's K2 and K3 mixed again at the tail
node, and the fifth-order coefficients), which the phasor method to third
order leaves out and which matters here only because the third-order terms
cancel. At ss_cold, away from the cancellation, every point agrees to 0.4 dB
but the one at 5 MHz, which lies near the notch.

11.4 HD2 under mismatch
-----------------------

The model bench was run with the 8 fixed mismatch samples at tt (``signoff
sim signoff/vanlin.toml model --corner tt --samples 8``). Each sample's device
copies carry the delvto, factuo, w and l that the whole circuit drew, and the
bench's transient runs the same sample.

.. list-table::
   :header-rows: 1

   * - Sample
     - HD2 model (dBc)
     - HD2 transistors (dBc)
     - HD3 model (dBc)
     - HD3 transistors (dBc)
   * - 1
     - -99.68
     - -99.87
     - -112.58
     - -113.89
   * - 2
     - -102.46
     - -101.76
     - -111.31
     - -112.77
   * - 3
     - -95.80
     - -96.12
     - -110.04
     - -111.84
   * - 4
     - -93.43
     - -93.50
     - -109.91
     - -111.32
   * - 5
     - -90.30
     - -90.27
     - -112.46
     - -113.94
   * - 6
     - -95.59
     - -95.70
     - -111.53
     - -113.27
   * - 7
     - -94.66
     - -94.61
     - -109.48
     - -110.31
   * - 8
     - -89.28
     - -89.14
     - -109.37
     - -111.16

HD2 follows the transistors to 0.7 dB in every sample, and the worst sample
reads -89.28 dBc. HD3's error stays between 0.83 dB and 1.80 dB.

11.5 Planted fault
------------------

The fault feedback_narrow_rppd draws R1 and R2 0.5 um wide at their lengths
for 2 um, four times their value. Run on a patched copy, the model's output
noise moves from 68.18 to 93.39 uVrms at tt and its HD3 from -110.59 to
-105.43 dBc (transistors -105.80 dBc), and the noise bench reads 92.48 uVrms
at tt and 104.52 uVrms at ss_hot, so the noise row (90 uVrms) fails.

12 Operating points without a transient fallback
================================================

The trim code search of the hd3 bench (16 operating points from zero, then
the corner's own) was run alone on 30 mismatch samples at tt (seeds 1 to 30,
scratch decks cut from the hd3 bench after its trim block, one run of ngspice
each). The first three rows were run on views of the core with the bias and
feedback schematics, before the CMFB redesign of section 13, and the last on
the final design. The table below counts the samples in which ngspice fell back to a transient
operating point, and the "singular matrix" warnings.

.. list-table::
   :header-rows: 1

   * - View of the core
     - Samples with a fallback
     - Singular warnings a sample
     - Nodes named in the warnings
   * - schematic
     - 0 of 30
     - 0 to 3
     - gatecm, gatea
   * - extracted, resistors in series pieces (before)
     - 5 of 30 (seeds 8, 9, 11, 18 and 19)
     - 3 to 13
     - the nodes between the pieces of XRLP, XRLN, XRDA, XRDEG, XRCAS, XRCR
   * - extracted, every resistor one device
     - 0 of 30
     - 0 to 8
     - gatecm, gatea
   * - final design, every block extracted as in the vanlin configuration
     - 0 of 30
     - 0 to 15
     - gatecm, the nodes between the pieces of XRTEST and XR1 of the bias
       generator, and between feedback units

The cause and the fix are in the failure note on operating points that fall
back to a transient. With 1 TOhm from only the nodes between the pieces to
VSS (a scratch copy), the old extraction also ran without a fallback in
seed 8, which had failed. Every remaining warning comes from the first Newton
attempt of an operating point, which dynamic gmin stepping then completes.

In the first sign-off run with every block extracted, loop_cm reached one
operating point through a transient at ss_cold and ss_hot, because XRHT of
the drawn bias generator was drawn in 10 series pieces. It is now one device
(failure note on operating points that fall back to a transient). The last
row of the table above was run before that change. In the sign-off run of
every configuration after it (``.ci/run`` of commit 184d13b) no operating
point of any bench fell back to a transient.

The bias generator's extraction, every finger its own device, failed dynamic
gmin, true gmin and source stepping in every operating point of the trim
bench and reached each through a transient. With its parallel fingers
merged it converges within dynamic gmin stepping (failure note on the trim
bench time-out), and the configurations simulate that netlist.

13 Output offsets under mismatch
================================

The output common mode against VOCM and the differential output offset are
budgeted at a sigma of 5 mV or less over 30 mismatch samples at tt, ff_cold,
ff_hot and ss_cold. Every figure here comes from the whole circuit with the
extracted core (ota and cmfb, capacitance only) and the bias and feedback
schematics, at the production trim code of each sample, and names the netlist
of the core that was simulated.

13.1 Netlists of the extracted core
-----------------------------------

The kit's mismatch model scales the threshold and mobility offsets of a MOS
instance with 1/sqrt(m w l), but draws its length and width offsets (3 nm each)
once per instance without scaling. Magic extracts every finger of the core as
its own instance, so the fingers' length offsets average. The three netlists
of the core are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Written by
     - Transistors
     - Use
   * - ``build/extracted/core.spice``
     - Magic, through ``signoff extract``
     - 1118, named by Magic
     - reference for the mismatch statistics
   * - ``build/layout/core_split.spice``
     - ``vanlin.merge_fingers --split``
     - 1118, each named after its schematic transistor with a finger index
       (``xota.xm3.1`` to ``xota.xm3.72``), in Magic's order
     - sampled runs of ``signoff/offsets.toml``
   * - ``build/layout/core_merged.spice``
     - ``vanlin.merge_fingers``
     - 43, parallel fingers merged into one instance with m fingers
     - nominal runs of ``signoff/vanlin.toml``

The split netlist turns each finger so that its drain is the schematic's
drain, keeps every capacitor and resistor as Magic wrote them, and keeps the
dummies under Magic's names. Instance order is kept, so a seed draws the same
numbers as on Magic's own netlist. ``make layout`` writes both generated
netlists.

13.2 Offset bench
-----------------

The offset bench (``vanlin/offset_bench.py``, a command bench) simulates the
whole circuit with the source at VOCM and no tone. It prints the figures
below from the average over 200 ns to 400 ns of a transient with a 2 ns step
and a 4 ns largest step. The two halves of that window must agree within
0.2 mV, the output common mode must lie within 50 mV of VOCM, and the tail
current (the sum of every transistor of ``xota.xm3`` found in the netlist,
one on the merged netlist and 72 on the split one) within 30 % of 1.2 mA.
Otherwise the bench exits non-zero and prints no figure. On Magic's own
netlist, which names no device after the schematic, the tail is every
transistor between the tail node and VDD with its gate on IREFP.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``vcm_error_mv``
     - output common mode minus VOCM
   * - ``offset_mv``
     - OUTP minus OUTN
   * - ``tail_ma``, ``tail_fingers``, ``code``
     - tail current, number of tail transistors, production trim code

Each operating point of the split netlist takes about 25 s of gmin stepping
from zero, and the production trim (``benches/lib/trim.inc``) needs sixteen.
The bench therefore runs the trim on the same circuit with the core's fingers
merged, then applies the picked code to the netlist under test, seeded with
the trim run's node voltages at the corner. The bias block is the first block
of the top level, so its mismatch draws do not depend on the view of the core;
the bench checks that IBTEST agrees between the two runs to 1e-4. A sample of
the split netlist then takes about 35 s of CPU time in place of 6.5 minutes.

The configuration ``signoff/offsets.toml`` holds the two rows (sigma of
``vcm_error_mv`` and of ``offset_mv``, 5 mV or less, 30 samples) at the corner
where each is worst, with the core's extracted netlist set to the split one.

13.3 Agreement of the netlists
------------------------------

The table below compares the three netlists of attempt 1 (section 13.5) at tt, each
through ``signoff/offsets.toml`` with ``-D core_netlist=...`` (the split
netlist is the configuration's own). All are extracted; the nominal runs have
no mismatch, the sampled ones use seeds 1 to 30.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run
     - Nominal vcm_error_mv
     - Nominal offset_mv
     - Nominal tail_ma
     - vcm_error_mv sigma, 30 samples
     - offset_mv sigma, 30 samples
   * - split (``build/layout/core_split.spice``)
     - ``build/off/a1_tt_split_nom``, ``build/off/a1_tt_split30``
     - 1.70
     - 0.00
     - 1.2133
     - 8.12
     - 4.09
   * - Magic's own (``build/extracted/core.spice``)
     - ``build/off/a1_tt_magic_nom``, ``build/off/a1_tt_magic30``
     - 1.70
     - 0.00
     - 1.2133
     - 8.12
     - 4.09
   * - merged (``build/layout/core_merged.spice``)
     - ``build/off/a1_tt_merged_nom``, ``build/off/a1_tt_merged30``
     - 1.70
     - 0.00
     - 1.2133
     - 9.51
     - 12.58

The nominal figures agree to the bench's last digit on all three netlists
(code 8 in each), and so did the first cut at tt (1.92 mV, 0.00 mV, 1.2133 mA)
and at ss_cold (1.27 mV, 0.00 mV, 0.9395 mA, code 12). The split netlist and
Magic's own give the same figures in every one of the 30 samples, to the
printed digit, because the same seed draws the same numbers for the same
instances. The merged netlist draws one length and width offset for each
device of up to 150 fingers, and overstates the differential sigma by a
factor of 3.1 and the common-mode sigma by 1.17.

13.4 Shares by device group
---------------------------

The share of each device group was found at tt on the first cut of the
CMFB (the design before section 13.5), with ``make offset-shares`` or
``python3 -m vanlin.offset_shares``: for each group a copy of the split
netlist and of the bias and feedback schematics sets ``mm_ok=0`` on every
device outside the group, and the offset bench runs on it with the seeds of
the whole circuit. Only 10 samples a group were run (folder
``build/shares/runs/GROUP``), because of the CPU time, so each sigma carries
a sampling error of about 25 %. The whole circuit on the same design gave
20.8 mV and 4.48 mV over 30 samples (run ``build/off/base_tt_split30``,
extracted, split netlist). The table below gives each group's sigma in mV,
extracted, split netlist.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Common mode
     - Differential
   * - CMFB pair (XMPA, XMPB)
     - 8 fingers
     - 2.34
     - 0.00
   * - CMFB split tails (XMTA, XMTB)
     - 16 fingers
     - 2.13
     - 0.00
   * - CMFB output diodes (XMDA, XMDB)
     - 8 fingers
     - 18.09
     - 0.00
   * - their cascodes (XMDAC, XMDBC)
     - 2 fingers
     - 0.61
     - 0.00
   * - sense and degeneration rppd
     - 14 segments
     - 0.00
     - 0.00
   * - input pair (M1, M2)
     - 120 fingers
     - 0.00
     - 1.13
   * - tail (M3)
     - 72 fingers
     - 0.00
     - 0.00
   * - top sources (XMTP, XMTN)
     - 128 fingers
     - 0.01
     - 1.47
   * - top cascodes (XMCP, XMCN)
     - 40 fingers
     - 0.00
     - 0.02
   * - NMOS cascodes (XMCASP, XMCASN)
     - 60 fingers
     - 0.00
     - 0.16
   * - fixed folding sinks (XMSFP, XMSFN)
     - 56 fingers
     - 0.01
     - 3.35
   * - CMFB-driven sinks (XMSCP, XMSCN)
     - 72 fingers
     - 0.01
     - 3.05
   * - M4
     - 128 fingers
     - 0.00
     - 0.02
   * - M5
     - 300 fingers
     - 0.00
     - 0.01
   * - other core devices (bias and replicas of ota and cmfb, M4 gate CM load, dummies)
     - 70
     - 0.04
     - 0.90
   * - bias block outputs (IREFP, IREFN, IREFC and IBTEST mirrors)
     - 10
     - 0.01
     - 0.00
   * - rest of the bias block (core, start-up, trim DAC)
     - 49
     - 0.01
     - 0.00
   * - feedback resistors (R1, R2)
     - 4
     - 0.00
     - 0.01
   * - root sum of squares of the groups
     - 
     - 18.37
     - 4.98

A sigma of 0.00 means that the group moves the figure by less than the
bench's resolution (0.01 mV for the common mode). The output diodes of the
CMFB carry 97 % of the common-mode variance, and the two kinds of folding
sink 83 % of the differential one, the fixed sinks 45 % and the CMFB-driven
sinks 38 %, ahead of the top sources (9 %) and the input pair (5 %). The
resistors move neither figure, because the input and output common modes
both sit at VOCM and the outputs carry no differential voltage, so no
current flows in the feedback network and the sense divider is balanced.

13.5 Redesign of the CMFB
-------------------------

A relative current mismatch of the CMFB output diodes or split tails
reaches the output common mode multiplied by the pair current over the
degenerated transconductance of the error amplifier, about 1 V in the first
cut (50 uA, 40 kOhm), so the output diodes dominate (section 13.4). The
degeneration also sets the common-mode loop gain, and the diode area loads
VCMC through the AC-coupling cap, so both levers cost phase. The schematic
trials below were loop_cm runs at ff_cold (``signoff sim signoff/vanlin.toml
loop_cm --corner ff_cold --schematic``, folders ``build/att/``); the first
cut gave 69.9 deg at 56.8 MHz there.

.. list-table::
   :header-rows: 1

   * - Trial, schematic
     - pm_cm at ff_cold (deg)
     - Crossover (MHz)
   * - degeneration halved
     - 49.3
     - 71.0
   * - degeneration halved, its cap doubled
     - 58.6
     - 88.4
   * - degeneration halved, CM load of the M4 gates doubled
     - 55.1
     - 67.9
   * - output diodes of nine times the area, same W/L
     - 49.9
     - 59.3
   * - CMFB pair of twice the width
     - 64.6
     - 53.7
   * - tails, pair, diodes and diode cascodes at twice the current and width,
       degeneration halved, its cap doubled
     - 75.1
     - 74.1
   * - as above, with diodes of twice that area (L 2.55 um)
     - 67.7
     - 79.3
   * - as above, with diodes of four times that area (L 3.6 um)
     - 57.9
     - 82.4
   * - twice the current with a quarter of the degeneration
     - 45.8 to 59.5
     - 83 to 127

Twice the current into twice the devices at half the degeneration keeps the
loop gain at the crossover and doubles the diode's gm, so the pole at VCMC
rises and the diodes can grow. That design was drawn as attempt 1. The
common-mode sigma fell from 20.8 mV to 8.1 mV at tt and stayed above the 5 mV
budget at every corner (failure note "Common-mode error of the CMFB output
diodes"), with the differential sigma between 3.9 mV and 4.3 mV.

Attempt 2 took the same step once more from attempt 1 (200 uA in each split
tail from a 1:4 mirror of XMBC, twice the pair, diodes and diode cascodes,
half the degeneration, twice its cap). At a given current the diodes' current
mismatch from their threshold offset falls with their length alone, whatever
their width, while their gate loads VCMC through XCDA. Longer diodes therefore
need a larger XCDA, so that the diode's gm is not divided down at the
crossover. The schematic trials of attempt 2 are listed below (loop_cm at
ff_cold on the schematic, folders ``build/att2/``; diode widths are the
totals of 8 fingers).

.. list-table::
   :header-rows: 1

   * - Trial from attempt 1, schematic
     - pm_cm at ff_cold (deg)
     - Crossover (MHz)
   * - twice the current and widths, half the degeneration, twice its cap,
       diodes 106.4u / 2.55u, XCDA 26 um square
     - 65.6
     - 108.8
   * - as above, degeneration cap kept at 10 um square
     - 55.9
     - 82.3
   * - as above, diodes 150.4u / 3.6u
     - 52.8
     - 114.8
   * - as above, diodes 212.8u / 5.1u
     - 42.3
     - 115.2
   * - diodes 106.4u / 2.55u, XCDA 36.8 um square
     - 74.5
     - 88.9
   * - diodes 150.4u / 3.6u, XCDA 36.8 um square
     - 62.0
     - 94.7
   * - diodes 150.4u / 3.6u, XCDA 45 um square
     - 66.2
     - 84.7
   * - diodes 106.4u / 3.6u, XCDA 45 um square (drawn)
     - 67.5
     - 89.8
   * - diodes 53.2u / 3.6u, XCDA 45 um square
     - 65.1
     - 106.1
   * - diodes 106.4u / 5.1u, 150.4u / 5.1u, 75.2u / 5.1u, 53.2u / 5.1u,
       XCDA 45 um square
     - 56.5, 55.1, 56.3, 54.7
     - 89 to 109
   * - diodes 212.8u / 5.1u, XCDA 45 um square
     - 52.6
     - 84.5

A quick look at the common mode on the schematic (offset bench at tt, 10
samples, folders ``build/att2/off_NAME_tt10``) gave a sigma of 12.44 mV for
attempt 1, 9.30 mV for the first trial of the table, 7.07 mV with diodes of
150.4u / 3.6u and 7.22 mV with the drawn diodes of 106.4u / 3.6u, both with
XCDA at 45 um square. The two last agree, as the length alone predicts.

XCDA at 45 um square does not fit between the Metal5 spines that cross the
CMFB caps' row (biasp5 and sense rise from the row of Cc). The cascode-gate
resistors now sit at the left of that row, under the spines, and both CMFB
caps in the gap. The core grew from 195.0 um by 386.2 um to 195.0 um by
435.8 um (84981 um2). The device changes are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Attempt 1
     - Attempt 2, final
   * - XMTA, XMTB (split tails)
     - 44u / 2u, 8 fingers, 50 uA
     - 88u / 2u, 16 fingers, 100 uA
     - 176u / 2u, 16 fingers, 200 uA
   * - XMPA, XMPB (CMFB pair)
     - 40u / 0.4u, 4 fingers
     - 80u / 0.4u, 8 fingers
     - 160u / 0.4u, 16 fingers
   * - XMDA, XMDB (output diodes)
     - 18.8u / 1.8u, 4 fingers
     - 53.2u / 2.55u, 8 fingers, a row of their own
     - 106.4u / 3.6u, 8 fingers
   * - XMDAC, XMDBC (diode cascodes)
     - 15u / 0.45u, 1 finger
     - 30u / 0.45u, 2 fingers
     - 60u / 0.45u, 4 fingers
   * - XRDEG (degeneration)
     - 155.4 um, 6 segments, about 40 kOhm
     - 77.7 um, 4 segments, about 20 kOhm
     - 38.85 um, one device, about 10 kOhm
   * - XCDEG
     - 7.07 um square
     - 10 um square
     - 14.14 um square
   * - XCDA
     - 26 um square
     - 26 um square
     - 45 um square

The common-mode sigma of attempt 2 is 4.5 mV at tt and 4.7 mV at ss_cold,
within the 5 mV budget (section 13.6).

13.6 Figures of the final design
--------------------------------

The offset bench was run with 30 samples on the final design, attempt 2
(``signoff sim signoff/offsets.toml offset --corner CORNER --samples 30 -j 4``,
folders ``build/off/a2_CORNER_split30``, extracted, split netlist). The table
below gives the mean, the sigma and the range of each figure in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - vcm_error_mv mean
     - sigma
     - range
     - offset_mv mean
     - sigma
     - range
   * - tt
     - 7 to 9
     - 1.79
     - 4.46
     - -7.16 to 8.81
     - -0.68
     - 4.25
     - -9.36 to 7.78
   * - ff_cold
     - 3 to 5
     - 2.24
     - 3.90
     - -5.34 to 8.49
     - -0.68
     - 4.55
     - -9.74 to 8.11
   * - ff_hot
     - 3 to 5
     - 2.99
     - 4.02
     - -5.01 to 9.67
     - -0.62
     - 4.23
     - -9.03 to 7.41
   * - ss_cold
     - 12 to 13
     - 1.03
     - 4.73
     - -8.28 to 8.46
     - -0.77
     - 4.34
     - -9.79 to 8.22

The split netlist of attempt 2 has 1118 transistors against 1098, so the
same seeds draw other numbers than on attempt 1, and the differential sigma
(4.09 mV against 4.25 mV at tt) differs within the sampling error of a sigma
from 30 samples (about 13 %). The common-mode sigma is largest at ss_cold and
the differential one at ff_cold, where the two rows of ``signoff/offsets.toml``
now stand.

The same runs on attempt 1 (folders ``build/off/a1_CORNER_split30``,
``-j 3``, extracted, split netlist) gave the figures in the table below, in
mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - vcm_error_mv mean
     - sigma
     - range
     - offset_mv mean
     - sigma
     - range
   * - tt
     - 7 to 9
     - 4.82
     - 8.12
     - -10.41 to 17.32
     - -0.06
     - 4.09
     - -11.40 to 7.22
   * - ff_cold
     - 3 to 5
     - 5.04
     - 7.07
     - -8.72 to 15.93
     - 0.05
     - 4.29
     - -11.98 to 7.50
   * - ff_hot
     - 3 to 5
     - 5.40
     - 7.69
     - -9.44 to 17.10
     - 0.05
     - 3.93
     - -11.07 to 6.46
   * - ss_cold
     - 12 to 13
     - 4.41
     - 8.21
     - -10.67 to 17.27
     - -0.20
     - 4.32
     - -11.88 to 8.11

The first cut gave 6.08 mV mean, 20.77 mV sigma and -34.36 mV to 39.01 mV
for the common mode and 0.42 mV, 4.48 mV and -7.88 mV to 9.53 mV for the
differential offset at tt (run ``build/off/base_tt_split30``). The nominal
common-mode error was 1.70 mV at tt on attempt 1.

The rows of the specification were rerun on attempt 2, one bench at a time
at the corners where they are tightest, with the extracted core (merged
fingers) and the bias and feedback schematics (``signoff sim
signoff/vanlin.toml BENCH --corner ... --samples 0 -j 4``, folders
``build/att/a2_BENCH``). The table below gives the figures against those of
attempt 1 (folders ``build/att/a1_BENCH``) and of the first cut in the
README's results.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Corner
     - First cut
     - Attempt 1
     - Attempt 2, final
   * - HD3 (dBc)
     - ss_cold, ff_hot, tt
     - -97.0, -101.4, -111.9
     - -96.9, -101.5, -111.4
     - -97.3, -101.7, -110.7
   * - HD3 under mismatch, 8 samples, worst (dBc)
     - tt
     - -110.3
     - -109.5 (``build/att/a1_hd3_mismatch_tt``)
     - not run
   * - Gain at 10 MHz (dB)
     - ff_hot
     - -0.067 (ff_cold)
     - -0.059
     - -0.060
   * - Power at tt (mW)
     - tt
     - 30.1
     - 30.45
     - 30.94 (40.4 at ff_hot, ``build/att/a2_hd3_ff_hot``)
   * - pm_dm (deg), gm_dm (dB)
     - every corner, ss_hot
     - 68.2, 7.7
     - 68.24 (``signoff run signoff/core.toml``), 7.70
     - 66.97 at ff_hot (``signoff run signoff/core.toml``), 8.22 at ss_hot
   * - pm_cm (deg)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 76.0, 79.3, 80.4, 68.8, 70.9
     - 73.6, 77.3, 79.1, 65.0, 67.6
     - 76.2, 80.3, 82.1, 66.9, 69.6
   * - gm_cm (dB)
     - every corner
     - 20.1 or more
     - 17.2 to 17.9
     - 15.8 to 16.5
   * - VOCM step of 20 mV, overshoot (%)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 5.0 to 5.5
     - 2.69, 2.43, 1.38, 2.85, 2.78
     - 0.36, 0.43, 0.36, 0.44, 0.29
   * - Output noise (uVrms)
     - ss_hot
     - 76.8
     - 76.78
     - 76.40
   * - Start-up from a 10 us ramp (us)
     - ss_cold
     - 10.1
     - 10.16
     - 10.56
   * - Largest Vgs (V), at 3.6 V
     - ff_hot, ff_cold
     - 2.10
     - 2.10
     - 2.10
   * - CMFB tail margin (mV), fixed sink to top source
     - ss_cold, every corner
     - 322, below 1
     - 324, 0.657 or less
     - 322, 0.657 or less (ff_hot, ff_cold, ss_cold only)

``signoff run -j 4 signoff/offsets.toml`` ends in SIGNOFF PASS on attempt 2:
vcm_error_sigma reads 4.73 mV at ss_cold and offset_sigma 4.55 mV at ff_cold.
``signoff run -j 4 signoff/core.toml`` passes on the layout of attempt 2 (DRC,
LVS, extraction, pm_dm at the five corners, the planted layout fault caught),
and the LU.b and wide-metal rules of ``vanlin.layout_rules`` pass. Not run on
attempt 2: hd3_mismatch, the model row, the trim rows (the bias block is
unchanged) and the other runs outside CI. The figures at ff_hot of hd3 and of
the gain come from ``build/att/a2_hd3_ff_hot``. A 20 mV VOCM step settles in
36 ns to 270 ns (vocm_step, ``settle_ns``), which no row bounds.


14 Start-up, overload, pins and back-power of the present design
================================================================

The runs below were made with every block drawn and extracted (the vanlin
configuration through ``benches/power.toml`` and ``benches/stress.toml``), on
the second CMFB redesign, before XRHT of the bias generator became one device
(section 12). The ramps at ss_cold and ss_hot of 1 ms were run again after
that change.

14.1 Supply ramps
-----------------

``make ramps`` ramps the supply from 0 V to the corner's value with the
source at VOCM and no signal, three runs at a time. The slow corners take the
production code, and tt and the fast corners codes 0 and 15 (``--at
trim_fixed``). Start-up is the last time the output common mode is more than
20 mV from VOCM, and the supply at that time is given beside it. The table
below gives every run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp
     - Code
     - Start-up (us)
     - Supply then (V)
     - Tail current at the end (mA)
   * - tt
     - 10 us
     - 0
     - 9.01
     - 2.97
     - 0.968
   * - tt
     - 10 us
     - 15
     - 9.03
     - 2.98
     - 1.416
   * - tt
     - 1 ms
     - 0
     - 736
     - 2.43
     - 0.968
   * - tt
     - 1 ms
     - 15
     - 742
     - 2.45
     - 1.416
   * - ff_cold
     - 10 us
     - 0
     - 7.93
     - 2.85
     - 0.883
   * - ff_cold
     - 10 us
     - 15
     - 7.88
     - 2.84
     - 1.289
   * - ff_cold
     - 1 ms
     - 0
     - 676
     - 2.43
     - 0.883
   * - ff_cold
     - 1 ms
     - 15
     - 672
     - 2.42
     - 1.289
   * - ff_hot
     - 10 us
     - 0
     - 7.82
     - 2.82
     - 1.295
   * - ff_hot
     - 10 us
     - 15
     - none printed (7.85)
     - none printed
     - 1.892
   * - ff_hot
     - 1 ms
     - 0
     - 650
     - 2.34
     - 1.295
   * - ff_hot
     - 1 ms
     - 15
     - none printed (665)
     - none printed
     - 1.892
   * - ss_cold
     - 1 ms
     - 13
     - 847
     - 2.54
     - 0.956
   * - ss_cold
     - 300 us
     - 13
     - 256
     - 2.56
     - 0.956
   * - ss_hot
     - 1 ms
     - 13
     - 874
     - 2.62
     - 1.415

Every ramp starts the bias core and settles. At ff_hot with code 15 the tail
current ends at 1.89 mA, outside the window of 30 % about 1.2 mA that the
bench requires of its operating state, so the bench printed no start-up
figure for those two runs. The times in brackets are the later of its own
settling measures of the common mode and the tail, read from the run logs,
and are not figures of the bench. At tt and ff_cold, codes 0 and 15 settle
within 0.1 us of each other at 10 us and within 6 us at 1 ms. After XRHT became one device, the 1 ms ramp at ss_hot settled at
873.6 us (2.62 V) and at ss_cold at 846.7 us (2.54 V), as before.

14.2 Overload and gate voltages
-------------------------------

``make stress`` ran +14 dB over full scale at 10 MHz and VOCM at 0 V at
ff_cold and ff_hot, printing the largest gate-source and gate-drain voltage
of all 96 transistors. The largest is 3.27 V, from gate to drain of M4N under
overload at ff_hot, below the 3.3 V rating. The largest elsewhere are 3.11 V
(XPD2, gate to drain, VOCM at 0 V at ff_hot, its pin high at 3.6 V) and 3.01
V (the same device at ff_cold). After overload the output common mode
recovers in 225 ns (ff_cold) and 306 ns (ff_hot), and with VOCM at 0 V the
outputs rest at 27 mV to 42 mV with the M4 gates at 1.21 V to 1.53 V.

14.3 Trim pins and back-power
-----------------------------

``make pins`` opened each trim pin in turn at tt, ss_cold and ff_hot, at
3.0 V and 3.6 V, on the extracted bias generator. An open pin sat at 0.0001
mV at most and gave the IBTEST current of the pin driven low (0 % apart), and
a pin driven to VDD draws 1.59 uA at most (ff_hot, 3.6 V). ``make backpower`` held VDD at 0 V with the source at a common mode of
1.4 V, then left VDD open into 10 kOhm. The table below gives the currents.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source, VDD at 0 V (uA)
     - IBTEST at 1.0 V, VDD at 0 V (uA)
     - VDD open (mV)
     - Source, VDD open (uA)
   * - tt
     - 933
     - 127
     - 939
     - 94
   * - ff_hot
     - 1096
     - 180
     - 1035
     - 112
   * - ss_cold
     - 792
     - 101
     - 842
     - 84

VOCM draws less than 1 nA in every case.


15 Merged netlists against Magic's own under mismatch
=====================================================

The kit draws each MOS instance's length and width offsets once, without
scaling them by its size, so a netlist whose parallel fingers are merged into
one instance carries one such draw where Magic's own netlist carries one a
finger. The offsets run on the split netlist, which keeps Magic's instances
(section 13). The rows hd3_mismatch and bias_trim_mismatch stay on the merged
netlists, because Magic's own netlist takes about ten times as long, and each
was run once on both with the same 8 seeds. The two netlists order their
instances differently, so a seed draws other numbers on each, and the samples
compare as two sets, not one by one.

15.1 Trim under mismatch
------------------------

The trim bench was run at tt on the extracted bias generator (``signoff sim
signoff/vanlin.toml trim --corner tt``, with ``-D bias_netlist=`` for Magic's
own netlist), in a scratch copy in which the bench's time-out was raised to
3000 s, since each of Magic's runs takes about 10 minutes. The runs were made
before XRHT became one device (section 12), which reorders the instances, so
the row's sample figures on the present layout differ from these. The table
below gives the figures of the 8 samples.

.. list-table::
   :header-rows: 1

   * - Bias netlist
     - Worst error after trim (row)
     - Error range
     - Code 0 current, sigma
     - Code 15 current, sigma
     - Codes
   * - Magic's own, every finger
     - 0.872 %
     - 0.107 % to 0.872 %
     - 0.589 uA
     - 0.829 uA
     - 7 to 9
   * - merged (the row's netlist)
     - 0.899 %
     - 0.057 % to 0.899 %
     - 0.322 uA
     - 0.424 uA
     - 8 to 9

The merged netlist reads the row 0.03 % higher, so the row is judged on the
more pessimistic figure. The spread of the untrimmed current is smaller on
the merged netlist in this run, a ratio of 0.55 in sigma, which 8 samples on
each side do not separate from their sampling error (a ratio of 0.45 to 2.2
holds 95 % of such pairs). The trim takes up the spread in both, and the
nominal figures agree to 0.001 % (0.7082 % and 0.707 %).

15.2 HD3 and HD2 under mismatch
-------------------------------

The hd3 bench was run at tt with its 8 samples on the whole circuit with
every block extracted, once on the merged core (``signoff sim
signoff/vanlin.toml hd3 --corner tt``) and once on the split core, through a
scratch copy of the configuration and of the bench in which the tail current
is the sum of the 72 fingers of XM3. Both runs were made on the first
redesign of the CMFB (section 13.5, attempt 1), before the second. The table
below gives the figures.

.. list-table::
   :header-rows: 1

   * - Core netlist
     - HD3 nominal
     - HD3 over 8 samples
     - HD2 over 8 samples
     - Power nominal
   * - split, every finger
     - -110.85 dBc
     - -112.13 dBc to -110.80 dBc
     - -105.85 dBc to -91.13 dBc
     - 30.298 mW
   * - merged (the rows' netlist)
     - -110.85 dBc
     - -111.49 dBc to -108.40 dBc
     - -105.59 dBc to -88.40 dBc
     - 30.298 mW

The nominal figures agree to the printed digit. Under mismatch the merged
netlist gives the worse HD3 (2.4 dB) and the worse HD2 (2.7 dB), so the row
hd3_mismatch and the HD2 under mismatch of section 11.4 are read
pessimistically. One split run took about 11 CPU-minutes against about 1.2
for the merged one.


16 Offsets over 90 samples
==========================

A sigma from 30 samples scatters by about 13 % between draws, so the two
offset rows, at 5 mV over 30 samples, can fail on a new draw of a design that
has not changed (DR31). The design target is therefore a sigma of 4 mV or less
over 90 samples at tt, ss_cold, ff_cold and ff_hot, pooled from three draws of
30: the default draw and the draws of ``--seed 7`` and ``--seed 11``. Every
figure of this section comes from the offset bench on the offsets
configuration's netlists, that is the split netlist of the extracted core with
the bias and feedback schematics, unless a table says schematic. Each draw was
run as ``signoff sim signoff/offsets.toml offset --corner CORNER --samples 30
[--seed N] -j 3``, with ``-D core_netlist`` and ``-D blocks`` pointing at a
frozen copy of the design's split netlist and block netlists, so that later
edits could not reach a run in progress. A pooled sigma is the sample standard
deviation of the 90 figures about their common mean.

16.1 Before
-----------

The design of section 13.6 (commit 439c3ae) gave the figures below, in mV
(folders ``build/off90/before_CORNER_seedN``, N being ``default``, 7 or 11,
and the frozen copy in ``build/off90/before_design``). The default draw
reproduces section 13.6 to the printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Draw
     - Codes
     - vcm_error_mv mean
     - sigma
     - range
     - offset_mv mean
     - sigma
     - range
   * - tt
     - default
     - 7 to 9
     - 1.79
     - 4.46
     - -7.16 to 8.81
     - -0.68
     - 4.25
     - -9.36 to 7.78
   * - 
     - seed 7
     - 8 to 10
     - 2.81
     - 6.03
     - -9.18 to 13.54
     - 0.64
     - 5.09
     - -7.29 to 12.27
   * - 
     - seed 11
     - 7 to 9
     - 2.05
     - 4.08
     - -4.64 to 9.72
     - 1.45
     - 4.62
     - -6.82 to 10.41
   * - 
     - pooled, 90
     - 7 to 10
     - 2.22
     - 4.89
     - -9.18 to 13.54
     - 0.47
     - 4.70
     - -9.36 to 12.27
   * - ss_cold
     - default
     - 12 to 13
     - 1.03
     - 4.73
     - -8.28 to 8.46
     - -0.77
     - 4.34
     - -9.79 to 8.22
   * - 
     - seed 7
     - 12 to 14
     - 2.11
     - 6.25
     - -10.43 to 12.96
     - 0.75
     - 4.96
     - -7.24 to 11.82
   * - 
     - seed 11
     - 12 to 14
     - 1.29
     - 4.17
     - -5.58 to 8.98
     - 1.49
     - 4.66
     - -7.25 to 10.58
   * - 
     - pooled, 90
     - 12 to 14
     - 1.48
     - 5.09
     - -10.43 to 12.96
     - 0.49
     - 4.70
     - -9.79 to 11.82
   * - ff_cold
     - default
     - 3 to 5
     - 2.24
     - 3.90
     - -5.34 to 8.49
     - -0.68
     - 4.55
     - -9.74 to 8.11
   * - 
     - seed 7
     - 3 to 5
     - 3.16
     - 5.45
     - -7.82 to 12.44
     - 0.63
     - 5.75
     - -8.27 to 13.45
   * - 
     - seed 11
     - 3 to 5
     - 2.59
     - 3.70
     - -3.32 to 10.52
     - 1.65
     - 5.04
     - -6.88 to 11.67
   * - 
     - pooled, 90
     - 3 to 5
     - 2.66
     - 4.39
     - -7.82 to 12.44
     - 0.53
     - 5.17
     - -9.74 to 13.45
   * - ff_hot
     - default
     - 3 to 5
     - 2.99
     - 4.02
     - -5.01 to 9.67
     - -0.62
     - 4.23
     - -9.03 to 7.41
   * - 
     - seed 7
     - 3 to 5
     - 3.92
     - 5.62
     - -7.11 to 13.88
     - 0.55
     - 5.27
     - -7.74 to 12.69
   * - 
     - seed 11
     - 3 to 5
     - 3.30
     - 3.90
     - -2.92 to 10.97
     - 1.40
     - 4.63
     - -6.41 to 10.24
   * - 
     - pooled, 90
     - 3 to 5
     - 3.40
     - 4.55
     - -7.11 to 13.88
     - 0.44
     - 4.75
     - -9.03 to 12.69

Pooled over 90 samples, the common-mode sigma is 4.39 mV to 5.09 mV and the
differential one 4.70 mV to 5.17 mV. Every draw of seed 7 misses the 5 mV rows
in at least one figure, and the common mode is worst at ss_cold, the
differential offset at ff_cold, as in section 13.6.

16.2 Shares by device group
---------------------------

The shares were found at the corner where each figure is worst, with
``vanlin.offset_shares`` on copies of the same netlists (``python3 -m
vanlin.offset_shares write build/off90/shares_before``, then ``python3 -m
vanlin.offset_shares run build/off90/shares_before --samples 30 --corner
CORNER --jobs 3 --groups ...``, folders
``build/off90/shares_before/runs/GROUP``, extracted, split netlist, default
draw). Only the groups that carried a share in section 13.4 were run: the four
CMFB groups at ss_cold, and the input pair, top sources, both kinds of folding
sink and the other core devices at ff_cold. The table below gives each group's
sigma in mV and its share of the sum of the run groups' variances.

.. list-table::
   :header-rows: 1

   * - Group
     - Corner
     - Common mode
     - Share
     - Differential
     - Share
   * - CMFB output diodes (XMDA, XMDB)
     - ss_cold
     - 4.47
     - 70 %
     - 0.00
     - 
   * - CMFB split tails (XMTA, XMTB)
     - ss_cold
     - 2.81
     - 28 %
     - 0.00
     - 
   * - CMFB pair (XMPA, XMPB)
     - ss_cold
     - 0.83
     - 2 %
     - 0.00
     - 
   * - diode cascodes (XMDAC, XMDBC)
     - ss_cold
     - 0.24
     - 0.2 %
     - 0.00
     - 
   * - CMFB-driven sinks (XMSCP, XMSCN)
     - ff_cold
     - 0.01
     - 
     - 4.22
     - 51 %
   * - fixed folding sinks (XMSFP, XMSFN)
     - ff_cold
     - 0.01
     - 
     - 3.79
     - 41 %
   * - input pair (M1, M2)
     - ff_cold
     - 0.00
     - 
     - 1.09
     - 3 %
   * - other core devices (bias, replicas, M4 gate CM load, dummies)
     - ff_cold
     - 0.09
     - 
     - 1.05
     - 3 %
   * - top sources (XMTP, XMTN)
     - ff_cold
     - 0.01
     - 
     - 0.85
     - 2 %

The sum of the groups' variances exceeds the whole circuit's on the same
draw (5.35 mV against 4.73 mV for the common mode, 5.93 mV against 4.55 mV
for the differential offset), within what 30 samples a group allow. The
output diodes and the split tails set the common mode, and the two kinds of
folding sink set 91 % of the differential offset. The tails' share has grown
since section 13.4, because the degeneration of 10 kOhm multiplies their
current mismatch as it does the diodes'.

16.3 Redesign
-------------

A sink's current mismatch from its threshold offset falls with its gate
area at a given gm/Id. Each kind of folding sink was therefore lengthened at
its old W/L, which keeps its saturation voltage and so the room below the
gate of M4. The fixed sinks sit on a bias line and went to 0.9 um, twice the
length. The CMFB sinks load VCMC, and went only to 0.7 um. The replica XMR and
the two devices that share its gate followed the fixed sinks to 0.9 um, and
XRCAS was shortened (failure note on the fixed sinks mirrored across two
lengths).

The CMFB's own error is its input offset. A relative current mismatch of the
tails or the output diodes reaches it multiplied by the tail current over the
degenerated transconductance, about 1 V. At a given loop gain the diodes'
share falls only with their area, and their gate, through XCDA, loads VCMC,
whose pole the lead of XCDEG offsets. The tails load no loop node, so they
grew to 3 um at their old W/L. For the diodes the scaling of section 13.5 was
taken once more: twice the current into twice the pair, diodes and diode
cascodes, at half the degeneration, which keeps the loop gain and doubles the
diodes' gm. Longer diodes cost phase margin faster than the current does.

The schematic trials below were run on copies of the block netlists with the
trial's sizes, through the benches of ``signoff/vanlin.toml`` (loop_cm and
vocm_step at ff_cold, ``--schematic``, folders ``build/trials/TRIAL_*``). The
design before read 67.5 deg at 89.8 MHz with a 0.69 % overshoot there.

.. list-table::
   :header-rows: 1

   * - Trial, schematic, ff_cold
     - pm_cm (deg)
     - Crossover (MHz)
     - VOCM step overshoot (%)
   * - tails 352u / 4u at 200 uA (c1)
     - 70.6
     - 98.3
     - 0.70
   * - CMFB sinks 263.2u / 0.7u (d1b)
     - 55.6
     - 63.6
     - 7.74
   * - as d1b, XCDEG 17 um square (e1)
     - 60.8
     - 74.7
     - 6.32
   * - tails as c1, diodes 106.4u / 5.4u (e3)
     - 57.9
     - 102.1
     - not run
   * - tails at 4 um, 1.5 times the current, XCDEG 17.32 um square (e5)
     - 68.4
     - 109.3
     - 7.49
   * - both sinks longer, 1.5 times the current, XCDEG 20 um square (f2)
     - 61.2
     - 91.4
     - 13.96
   * - both sinks longer, twice the current, XCDEG 20 um square (g3)
     - 58.7
     - 85.1
     - not run
   * - as g3, XCDEG 24.5 um, XCDA 58 um square (i2)
     - 64.9
     - 94.8
     - 19.67
   * - attempt 1 (a1)
     - 64.7
     - 90.7
     - 20.82
   * - attempt 1, pair back to 160u (j5)
     - 64.7
     - 110.6
     - 5.65
   * - attempt 1, XCFP and XCFN 14.14 um square (j4)
     - 70.2
     - 107.3
     - 8.62
   * - attempt 1, XCFP and XCFN 14.14 um, XCDEG 20.6 um square (j7, attempt 2)
     - 71.4
     - 83.6
     - 3.90
   * - attempt 2, XCDA 45 um square (k1)
     - 65.5
     - 95.6
     - 10.06
   * - attempt 2, CMFB sinks 338.4u / 0.9u (k2)
     - 64.5
     - 70.1
     - 9.01
   * - attempt 2, diodes 212.8u / 4.5u (k3)
     - 64.3
     - 87.3
     - 10.70

The longer CMFB sinks cost 12 deg and longer diodes 13 deg, while 1.5 times
the current cost 2 deg. At twice the current XCDA had to grow with the
diodes. The lead of a larger XCDEG
buys the phase back but lets a VOCM step overshoot, because its zero then
lies below the crossover. The VOCM step also met the doubled pair's gate,
which the feed-forward caps of the sense had to follow (failure note on the
VOCM step overshoot after the third CMFB scaling).

16.4 Attempts
-------------

Two designs were drawn, and attempt 2 is the design of commit 8f4bae3. The
device changes are listed below, with the design before them. Widths are
totals, and the fingers are the drawn ones.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Attempt 1
     - Attempt 2, final
   * - XMSFP, XMSFN (fixed sinks)
     - 131.6u / 0.45u, 28 fingers
     - 264u / 0.9u, 24 fingers
     - as attempt 1
   * - XMR, XMSN, XMN5 (replica and its gate line)
     - 9.4u / 0.45u, 2 fingers
     - 18.8u / 0.9u, 2 fingers
     - as attempt 1
   * - XRCAS
     - 33.5 um
     - 29.5 um
     - as attempt 1
   * - XMSCP, XMSCN (CMFB sinks)
     - 169.2u / 0.45u, 36 fingers
     - 263.2u / 0.7u, 28 fingers
     - as attempt 1
   * - XMBC, XMTR
     - 44u / 2u, 8 fingers
     - 66u / 3u, 6 fingers
     - as attempt 1
   * - XMTA, XMTB (split tails)
     - 176u / 2u, 16 fingers, 200 uA
     - 528u / 3u, 24 fingers, 400 uA
     - as attempt 1
   * - XMPA, XMPB (CMFB pair)
     - 160u / 0.4u, 16 fingers
     - 320u / 0.4u, 32 fingers
     - as attempt 1
   * - XRDEG
     - 38.85 um, about 10 kOhm
     - 19.4 um, about 5 kOhm
     - as attempt 1
   * - XCDEG
     - 14.14 um square
     - 24.5 um square
     - 20.6 um square
   * - XMDA, XMDB (output diodes)
     - 106.4u / 3.6u, 8 fingers
     - 212.8u / 3.6u, 16 fingers
     - as attempt 1
   * - XMDAC, XMDBC
     - 60u / 0.45u, 4 fingers
     - 120u / 0.45u, 8 fingers
     - as attempt 1
   * - XCDA
     - 45 um square
     - 58 um square
     - as attempt 1
   * - XCFP, XCFN
     - 10 um square
     - 10 um square
     - 14.14 um square

In the drawn core the fixed sinks (12 units of 4 fingers) and the CMFB sinks
(28 units of 2 fingers) lie in common centroid, the split tails have a row of
their own in common centroid (12 units of 4 fingers of 22 um), and the CMFB
pair (16 units) and the output diodes (8 units of 4 fingers) keep their
common-centroid rows with their dummies. The common-mode loads XMLP and XMLN
moved next to the cascodes, mirrored about the centre line. The core grew from
195.0 um x 435.8 um to 195.0 um x 497.0 um (96915 um2).

Attempt 1 was drawn, passed DRC and LVS, and was run through loop_cm, loop_dm,
vocm_step and op at the five corners on its extraction (``signoff sim
signoff/vanlin.toml loop_cm loop_dm vocm_step op --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3``, folder
``build/att/a1_loops``, extracted core with merged fingers, every block
extracted). pm_cm read 62.9 deg at ff_cold and the loops held, but a 20 mV
VOCM step overshot by 19.1 % at ff_cold, 16.4 % at ff_hot and 9.7 % at tt,
against 10 %. It was not taken to the offset runs. The cause and the fix are
in the failure note on the VOCM step overshoot after the third CMFB scaling.

Attempt 2 changed XCFP, XCFN and XCDEG only. The same run on its extraction
(folder ``build/att/a2_loops``) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_cm (deg)
     - Crossover cm (MHz)
     - gm_cm (dB)
     - VOCM step overshoot (%)
     - Settling 1 % (ns)
     - pm_dm (deg)
     - gm_dm (dB)
   * - tt
     - 79.5
     - 89.7
     - 14.86
     - 0.36
     - 134
     - 71.6
     - 7.92
   * - ss_cold
     - 83.9
     - 85.0
     - 15.08
     - 0.39
     - 258
     - 75.8
     - 8.03
   * - ss_hot
     - 84.9
     - 84.3
     - 14.97
     - 0.34
     - 324
     - 74.1
     - 7.75
   * - ff_cold
     - 71.2
     - 95.5
     - 14.65
     - 0.51
     - 97
     - 68.2
     - 8.05
   * - ff_hot
     - 73.2
     - 92.5
     - 14.75
     - 0.33
     - 107
     - 66.0
     - 7.83

The op bench in the same run gave the headroom margins below, in mV, the
minimum over a full-scale 10 MHz tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - M3
     - M5
     - Top
     - Sink
     - Cascode
     - CMFB tail
     - Fixed sink to top source
     - M4 from K3gm null (mV)
   * - tt
     - 1039
     - 1362
     - 693
     - 163
     - 258
     - 638
     - 0.655
     - +3.2
   * - ss_cold
     - 577
     - 1000
     - 792
     - 143
     - 394
     - 319
     - 0.654
     - +0.4
   * - ss_hot
     - 565
     - 918
     - 680
     - 207
     - 232
     - 237
     - 0.658
     - +35.4
   * - ff_cold
     - 1516
     - 1806
     - 704
     - 130
     - 273
     - 1056
     - 0.652
     - -23.7
   * - ff_hot
     - 1505
     - 1726
     - 596
     - 168
     - 135
     - 970
     - 0.656
     - +7.2

The thinnest margins are again the sinks at ff_cold (130 mV) and the
cascodes at ff_hot (135 mV), against 129 mV and 124 mV in section 1. The CMFB
tails keep their W/L and so their margin (237 mV at ss_hot, 245 mV in
section 1).

16.5 After
----------

Attempt 2 gave the figures below over the same three draws, in mV (folders
``build/off90/a2_CORNER_seedN``, frozen copy in ``build/off90/a2_design``,
extracted, split netlist).

.. list-table::
   :header-rows: 1

   * - Corner
     - Draw
     - Codes
     - vcm_error_mv mean
     - sigma
     - range
     - offset_mv mean
     - sigma
     - range
   * - tt
     - default
     - 7 to 9
     - 1.70
     - 2.78
     - -5.05 to 6.63
     - 0.10
     - 2.59
     - -6.44 to 4.80
   * - 
     - seed 7
     - 8 to 10
     - 2.63
     - 2.48
     - -2.44 to 8.07
     - 0.51
     - 2.43
     - -4.84 to 4.70
   * - 
     - seed 11
     - 7 to 9
     - 1.88
     - 2.81
     - -5.25 to 9.86
     - -0.79
     - 2.92
     - -7.70 to 3.67
   * - 
     - pooled, 90
     - 7 to 10
     - 2.07
     - 2.70
     - -5.25 to 9.86
     - -0.06
     - 2.68
     - -7.70 to 4.80
   * - ss_cold
     - default
     - 12 to 13
     - 1.13
     - 2.89
     - -5.81 to 6.21
     - 0.04
     - 2.61
     - -6.35 to 4.93
   * - 
     - seed 7
     - 12 to 14
     - 2.02
     - 2.52
     - -3.13 to 7.39
     - 0.50
     - 2.48
     - -4.92 to 4.82
   * - 
     - seed 11
     - 12 to 14
     - 1.40
     - 2.88
     - -6.33 to 9.62
     - -0.77
     - 2.88
     - -7.59 to 3.22
   * - 
     - pooled, 90
     - 12 to 14
     - 1.52
     - 2.76
     - -6.33 to 9.62
     - -0.08
     - 2.69
     - -7.59 to 4.93
   * - ff_cold
     - default
     - 3 to 5
     - 1.62
     - 2.47
     - -4.80 to 6.02
     - 0.15
     - 2.63
     - -6.58 to 5.01
   * - 
     - seed 7
     - 3 to 5
     - 2.64
     - 2.33
     - -1.89 to 7.68
     - 0.61
     - 2.48
     - -4.65 to 4.88
   * - 
     - seed 11
     - 3 to 5
     - 1.84
     - 2.51
     - -3.83 to 8.99
     - -0.81
     - 2.99
     - -7.86 to 3.87
   * - 
     - pooled, 90
     - 3 to 5
     - 2.03
     - 2.45
     - -4.80 to 8.99
     - -0.02
     - 2.74
     - -7.86 to 5.01
   * - ff_hot
     - default
     - 3 to 5
     - 2.56
     - 2.60
     - -3.79 to 7.31
     - 0.17
     - 2.56
     - -6.47 to 4.68
   * - 
     - seed 7
     - 3 to 5
     - 3.52
     - 2.38
     - -1.26 to 8.86
     - 0.50
     - 2.38
     - -4.76 to 4.63
   * - 
     - seed 11
     - 3 to 5
     - 2.66
     - 2.67
     - -3.63 to 10.17
     - -0.80
     - 2.97
     - -7.76 to 4.08
   * - 
     - pooled, 90
     - 3 to 5
     - 2.91
     - 2.56
     - -3.79 to 10.17
     - -0.04
     - 2.68
     - -7.76 to 4.68

Pooled over 90 samples, the common-mode sigma is 2.45 mV to 2.76 mV and the
differential one 2.68 mV to 2.74 mV, against 4.39 mV to 5.17 mV before, and no
draw of 30 exceeds 2.99 mV. The common mode is still worst at ss_cold and the
differential offset at ff_cold, so the rows of ``signoff/offsets.toml`` stay
at those corners. The mean common-mode error of 1.5 mV to 2.9 mV is
systematic and has not changed.

``signoff run -j 3 signoff/offsets.toml`` (folder ``build/att/a2_offsets``)
ends in SIGNOFF PASS with vcm_error_sigma at 2.89 mV (ss_cold) and
offset_sigma at 2.63 mV (ff_cold), the default draws of the table above.

16.6 Rows of the specification
------------------------------

``signoff run -j 3 signoff/vanlin.toml`` on attempt 2 (folder
``build/att/a2_vanlin``, every block extracted, the core and the bias
generator with their fingers merged) ends in SIGNOFF PASS, with both planted
faults caught. The table below gives its figures at each corner, with the
production code of each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - HD3 (dBc)
     - Gain (dB)
     - pm_dm (deg)
     - gm_dm (dB)
     - pm_cm (deg)
     - gm_cm (dB)
     - f_u dm (MHz)
     - Noise (uVrms)
     - Start-up (us)
     - Power (mW)
   * - tt
     - 8
     - -109.9
     - -0.020
     - 71.6
     - 7.92
     - 79.5
     - 14.85
     - 298
     - 59.5
     - 9.5
     - 32.2
   * - ss_cold
     - 13
     - -97.1
     - +0.010
     - 75.8
     - 8.03
     - 83.9
     - 15.08
     - 264
     - 54.4
     - 11.2
     - 23.4
   * - ss_hot
     - 13
     - -113.3
     - +0.011
     - 74.1
     - 7.75
     - 84.9
     - 14.97
     - 280
     - 67.2
     - 11.2
     - 34.5
   * - ff_cold
     - 4
     - -108.3
     - -0.057
     - 68.2
     - 8.05
     - 71.2
     - 14.65
     - 316
     - 50.7
     - 8.4
     - 28.8
   * - ff_hot
     - 4
     - -102.0
     - -0.0585
     - 66.0
     - 7.83
     - 73.2
     - 14.75
     - 332
     - 62.7
     - 8.2
     - 42.0

HD3 under mismatch reads -108.7 dBc at worst (tt, sample 7, 8 samples), the
model agrees with the transistors to 1.14 dB at tt, and the trim rows, whose
bench runs the bias generator alone, read as before (0.84 %, 1.18 % under
mismatch). Power is a row at tt only and reads 32.2 mW against 33 mW, 1.2 mW
more than before, because the split tails of the CMFB now draw 0.4 mA more.
The output noise fell from 76.4 uVrms to 67.2 uVrms at ss_hot, because the
longer sinks make less flicker noise. Start-up at ss_cold rose from 10.6 us to
11.2 us.

``signoff run -j 3 signoff/core.toml`` (folder ``build/att/a2_core``) ends in
SIGNOFF PASS on the new layout: DRC clean, LVS matched, pm_dm 66.05 deg at
ff_hot, the planted layout fault caught, 4554 fF of extracted wiring.
``python3 -m vanlin.layout_rules build/layout/core.gds`` passes (LU.b and the
wide-metal rules). ``signoff run -j 3 signoff/feedback.toml`` (folder
``build/att/a2_feedback``) passes with a gain of -0.0585 dB at ff_hot.

The op bench with 8 mismatch samples at ff_cold and ff_hot (``signoff sim
signoff/vanlin.toml op --corner ff_cold,ff_hot --samples 8 -j 3``, folder
``build/att/a2_op8``, merged netlists, so the length mismatch is overstated)
gave the smallest margins below, in mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ff_hot
   * - Fixed sinks
     - 124.4 to 138.9
     - 161.7 to 177.6
   * - CMFB sinks
     - 125.0 to 146.2
     - 162.9 to 185.3
   * - NMOS cascodes
     - 260.2 to 276.9
     - 122.1 to 139.8
   * - Top sources
     - 695.0 to 715.3
     - 585.5 to 608.9
   * - Output common mode at VOCM = 1.2 V (V)
     - 1.1949 to 1.2060
     - 1.1939 to 1.2071
   * - Tail current (mA)
     - 0.965 to 1.011
     - 1.422 to 1.476

Every margin keeps the 0.1 V rule in every sample, the smallest being
122.1 mV on a cascode at ff_hot and 124.4 mV on a fixed sink at ff_cold,
against 116.3 mV and 117.3 mV in section 2. Not run on attempt 2: the runs of
sections 4 to 12, 14 and 15 and the datasheet's curves.

17 Supply rejection
===================

The review of the drawn blocks found that the output common mode followed
the supply above 100 kHz (DR27). This section records the supply-rejection
bench before and after the cure, where the supply enters, the three attempts,
a supply step under the full-scale tone, a trim code changed while the
circuit runs (DR28) and a VOCM pin left open (DR29). The build folders of
sections 13 to 16 and of the attempts below, named where their figures were
first recorded, were not kept: the machine's build trees were emptied by
restarts. Every figure given below with a folder under ``build/runs`` or
``build/signoff`` was rerun for this section on the commits named.

17.1 Bench
----------

``benches/psrr.sp`` runs the whole circuit with 1 V of AC on VDD behind the
supply's 0.1 Ohm, the source at VOCM and VOCM quiet, at the production trim
code of the corner, after the operating-state check of every whole-circuit
bench. It prints the rejection of the output common mode and of the
differential output, as positive dB per volt of VDD, at 100 kHz, 1 MHz and
10 MHz. Three rows of the project's own hold it in ``signoff/vanlin.toml``:
the output common mode at 1 MHz (30 dB or more) and at 10 MHz (20 dB or more)
at the five corners, and the differential output at 1 MHz (50 dB or more)
with 8 mismatch samples at each of the five corners. Every run of this
section was made as ``signoff sim signoff/vanlin.toml psrr -j J --out
FOLDER`` (the five corners and 8 samples at each), with every block
extracted and the core and the bias generator with their fingers merged.

17.2 Before and after
---------------------

Before is the design of commit 439c3ae, the drawn design of section 13.6 with
the bench added (folder ``build/runs/psrr_before``, run in a checkout of
that commit). After is the design of commit 782c8e2, attempt 3 below, with
the offsets' redesign of section 16 in it (folder ``build/runs/psrr_after``).
Figures are the rejection in dB at the nominal draw, and the range over the 8
mismatch samples in the lines below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Design
     - CM 100 kHz
     - CM 1 MHz
     - CM 10 MHz
     - DM 100 kHz
     - DM 1 MHz
     - DM 10 MHz
   * - tt
     - before
     - 52.4
     - 16.7
     - 10.9
     - 114.9
     - 94.4
     - 79.3
   * - 
     - after
     - 43.7
     - 32.3
     - 27.6
     - 116.1
     - 94.3
     - 75.7
   * - ss_cold
     - before
     - 48.1
     - 13.9
     - 9.7
     - 114.5
     - 94.2
     - 79.3
   * - 
     - after
     - 40.9
     - 34.9
     - 27.9
     - 115.8
     - 93.5
     - 75.5
   * - ss_hot
     - before
     - 48.0
     - 13.5
     - 9.3
     - 115.2
     - 94.7
     - 79.1
   * - 
     - after
     - 40.1
     - 34.5
     - 27.9
     - 116.5
     - 94.1
     - 76.2
   * - ff_cold
     - before
     - 57.1
     - 19.4
     - 11.7
     - 114.8
     - 94.5
     - 79.1
   * - 
     - after
     - 46.2
     - 33.1
     - 29.7
     - 115.9
     - 94.7
     - 75.7
   * - ff_hot
     - before
     - 57.8
     - 19.3
     - 11.8
     - 115.2
     - 94.7
     - 79.1
   * - 
     - after
     - 46.6
     - 31.2
     - 27.3
     - 116.3
     - 95.0
     - 76.0

Under mismatch, 8 samples at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Design
     - CM 100 kHz
     - CM 1 MHz
     - CM 10 MHz
     - DM 100 kHz
     - DM 1 MHz
     - DM 10 MHz
   * - tt
     - before
     - 48.1 to 66.8
     - 16.4 to 16.8
     - 10.7 to 11.0
     - 69.6 to 79.0
     - 54.5 to 72.7
     - 46.5 to 67.2
   * - 
     - after
     - 42.3 to 44.4
     - 31.7 to 32.9
     - 27.2 to 28.3
     - 73.6 to 87.5
     - 66.0 to 86.6
     - 62.8 to 79.7
   * - ss_cold
     - before
     - 44.9 to 56.0
     - 13.7 to 14.2
     - 9.6 to 10.0
     - 67.4 to 78.5
     - 51.8 to 73.1
     - 44.5 to 67.2
   * - 
     - after
     - 39.9 to 41.6
     - 34.1 to 35.9
     - 27.5 to 28.4
     - 71.1 to 85.9
     - 66.5 to 91.3
     - 63.1 to 77.3
   * - ss_hot
     - before
     - 43.9 to 53.1
     - 13.3 to 13.9
     - 9.2 to 9.7
     - 67.9 to 78.2
     - 52.9 to 68.7
     - 46.9 to 65.4
   * - 
     - after
     - 39.3 to 40.6
     - 33.8 to 35.0
     - 27.5 to 28.3
     - 70.1 to 88.6
     - 66.6 to 88.7
     - 63.2 to 79.8
   * - ff_cold
     - before
     - 51.0 to 68.1
     - 19.2 to 19.7
     - 11.5 to 12.0
     - 67.9 to 78.4
     - 54.6 to 76.0
     - 45.0 to 68.7
   * - 
     - after
     - 44.2 to 47.4
     - 32.4 to 33.9
     - 29.0 to 30.8
     - 73.4 to 86.5
     - 65.4 to 82.3
     - 62.6 to 76.3
   * - ff_hot
     - before
     - 51.4 to 66.8
     - 19.1 to 19.4
     - 11.7 to 12.0
     - 70.7 to 80.1
     - 56.6 to 72.2
     - 48.0 to 67.9
   * - 
     - after
     - 44.7 to 47.5
     - 30.7 to 31.7
     - 26.9 to 28.1
     - 74.8 to 88.6
     - 65.8 to 84.6
     - 62.5 to 81.8

Before, the output common mode missed both of its rows at every corner
(13.5 dB at 1 MHz and 9.3 dB at 10 MHz at ss_hot), and the differential row
held by 1.8 dB (51.8 dB, ss_cold, sample 2). After, the three rows are met at
every corner and in every sample: the common mode reads 31.2 dB at 1 MHz
(ff_hot, 30.7 dB in sample 4) and 27.3 dB at 10 MHz (ff_hot, 26.9 dB in
sample 4), and the differential output 65.4 dB at 1 MHz (ff_cold, sample 1).
The margin of the 1 MHz row is thin, 1.2 dB at ff_hot. The differential
output under mismatch rose from 51.8 dB to 65.4 dB at worst; its shares by
line were not computed.

The cure costs rejection at 100 kHz, which no row bounds: the common mode
reads 39.3 dB to 47.5 dB there against 43.9 dB to 68.1 dB before (section
17.3).

17.3 Where the supply enters
----------------------------

``vanlin.psrr_shares`` writes a copy of the extracted netlists for each bias
line of the core and the bias generator, in which that line alone is held to
the rail of its sources by 10 nF, runs the supply-rejection bench on each
copy and on the whole circuit, and tabulates, at each frequency, the line's
own ripple against its rail per volt of VDD (line), its share of the output
common mode, the complex difference between the whole circuit and the copy
(share, with its phase at 1 MHz), and the rejection with the line held
(held), all in dB. Where a design has a filtered gate, the filtered node is
taken. The runs were ``python3 -m vanlin.psrr_shares write FOLDER``, then
``run FOLDER --corner CORNER --jobs J`` and ``table FOLDER --corner CORNER``,
in folder ``build/runs/shares_after`` on commit 782c8e2 and in
``build/runs/shares_before`` in a checkout of commit 439c3ae, with every
block extracted and merged fingers. The labels are the module's: irefp feeds
M3 and the top sources, biasp5 the output sources M5, biaspc the top
cascodes, irefn the NMOS cascodes and the replica, sinks the folding sinks,
irefc the CMFB's split tails, cref its diode cascodes, and mirrors, outputs,
pcasc and ncasc are the bias generator's PMOS output mirrors, NMOS outputs
and output cascodes.

ss_cold, before (commit 439c3ae), whole circuit 48.1 dB, 13.9 dB and 9.7 dB at 100 kHz, 1 MHz and 10 MHz:

.. list-table::
   :header-rows: 1

   * - Line
     - Rail
     - Line 100k
     - Line 1M
     - Line 10M
     - Share 100k
     - Share 1M
     - Share 10M
     - Phase 1M (deg)
     - Held 100k
     - Held 1M
     - Held 10M
   * - irefp
     - VDD
     - -46.0
     - -30.6
     - -28.1
     - -45.4
     - -12.2
     - -6.4
     - -103
     - 40.7
     - 7.0
     - 2.6
   * - biasp5
     - VDD
     - -45.2
     - -30.0
     - -30.7
     - -71.3
     - -38.3
     - -34.6
     - 75
     - 48.7
     - 14.4
     - 10.1
   * - biaspc
     - VDD
     - -20.5
     - -16.9
     - -16.3
     - -71.8
     - -48.4
     - -29.5
     - -86
     - 48.0
     - 13.7
     - 9.7
   * - irefn
     - VSS
     - -35.9
     - -20.4
     - -20.0
     - -51.1
     - -17.8
     - -14.6
     - 74
     - 57.5
     - 22.7
     - 14.7
   * - sinks
     - VSS
     - -51.7
     - -36.3
     - -35.8
     - -53.4
     - -20.0
     - -16.9
     - 74
     - 54.7
     - 19.7
     - 14.0
   * - irefc
     - VDD
     - -44.2
     - -28.9
     - -27.8
     - -43.0
     - -9.8
     - -5.0
     - 74
     - 49.7
     - 18.4
     - 10.7
   * - cref
     - VSS
     - -35.8
     - -20.6
     - -19.4
     - -65.7
     - -32.6
     - -27.7
     - -106
     - 47.1
     - 12.9
     - 8.8
   * - mirrors
     - VDD
     - -45.9
     - -30.4
     - -30.4
     - -47.4
     - -14.0
     - -15.2
     - 67
     - 61.7
     - 33.5
     - 12.6
   * - outputs
     - VSS
     - -46.5
     - -31.0
     - -30.4
     - -56.0
     - -22.6
     - -15.5
     - 59
     - 52.4
     - 17.6
     - 9.4
   * - pcasc
     - VDD
     - -26.4
     - -18.1
     - -20.3
     - -86.9
     - -44.9
     - -43.6
     - 96
     - 48.2
     - 14.1
     - 9.9
   * - ncasc
     - VSS
     - -32.5
     - -16.5
     - -14.6
     - -84.3
     - -31.3
     - -25.2
     - 138
     - 48.1
     - 14.3
     - 10.6

ss_cold, after (commit 782c8e2), whole circuit 40.9 dB, 34.9 dB and 27.9 dB at 100 kHz, 1 MHz and 10 MHz:

.. list-table::
   :header-rows: 1

   * - Line
     - Rail
     - Line 100k
     - Line 1M
     - Line 10M
     - Share 100k
     - Share 1M
     - Share 10M
     - Phase 1M (deg)
     - Held 100k
     - Held 1M
     - Held 10M
   * - irefp
     - VDD
     - -40.9
     - -35.6
     - -37.8
     - -34.9
     - -14.5
     - -15.1
     - -155
     - 31.7
     - 14.9
     - 16.8
   * - biasp5
     - VDD
     - -43.7
     - -42.3
     - -31.0
     - -64.4
     - -47.6
     - -34.5
     - 33
     - 41.5
     - 33.8
     - 25.9
   * - biaspc
     - VDD
     - -26.0
     - -25.4
     - -24.6
     - -65.2
     - -41.7
     - -39.0
     - -140
     - 40.5
     - 37.0
     - 28.6
   * - irefn
     - VSS
     - -36.4
     - -22.5
     - -36.0
     - -47.0
     - -27.1
     - -40.1
     - 4
     - 45.3
     - 26.2
     - 26.0
   * - sinks
     - VSS
     - -47.8
     - -46.7
     - -51.8
     - -46.1
     - -30.1
     - -34.1
     - -2
     - 46.1
     - 29.0
     - 24.7
   * - irefc
     - VDD
     - -38.8
     - -37.8
     - -39.4
     - -33.0
     - -16.5
     - -16.3
     - 25
     - 37.1
     - 16.1
     - 14.4
   * - cref
     - VSS
     - -30.5
     - -29.7
     - -29.3
     - -55.3
     - -39.2
     - -37.1
     - -153
     - 39.5
     - 35.8
     - 29.1
   * - mirrors
     - VDD
     - -45.9
     - -30.4
     - -30.4
     - -46.5
     - -41.5
     - -46.5
     - 45
     - 47.2
     - 32.2
     - 27.0
   * - outputs
     - VSS
     - -46.5
     - -31.0
     - -30.4
     - -50.5
     - -28.6
     - -44.6
     - 175
     - 41.4
     - 27.4
     - 29.1
   * - pcasc
     - VDD
     - -26.4
     - -18.1
     - -20.2
     - -86.0
     - -73.2
     - -75.9
     - 76
     - 41.0
     - 34.8
     - 27.9
   * - ncasc
     - VSS
     - -32.5
     - -16.5
     - -14.6
     - -83.3
     - -61.3
     - -59.3
     - 120
     - 41.0
     - 34.6
     - 27.7

ff_hot, before (commit 439c3ae), whole circuit 57.8 dB, 19.3 dB and 11.8 dB at 100 kHz, 1 MHz and 10 MHz:

.. list-table::
   :header-rows: 1

   * - Line
     - Rail
     - Line 100k
     - Line 1M
     - Line 10M
     - Share 100k
     - Share 1M
     - Share 10M
     - Phase 1M (deg)
     - Held 100k
     - Held 1M
     - Held 10M
   * - irefp
     - VDD
     - -48.3
     - -32.6
     - -29.0
     - -51.6
     - -17.1
     - -8.1
     - -89
     - 48.3
     - 12.1
     - 4.6
   * - biasp5
     - VDD
     - -46.7
     - -31.8
     - -30.2
     - -76.1
     - -42.5
     - -34.2
     - 90
     - 58.6
     - 19.9
     - 12.2
   * - biaspc
     - VDD
     - -22.1
     - -18.6
     - -17.6
     - -74.1
     - -50.9
     - -31.5
     - -85
     - 57.7
     - 19.1
     - 11.8
   * - irefn
     - VSS
     - -39.1
     - -23.2
     - -21.7
     - -57.4
     - -22.9
     - -16.6
     - 87
     - 63.6
     - 28.7
     - 16.3
   * - sinks
     - VSS
     - -53.3
     - -37.5
     - -36.0
     - -59.6
     - -25.0
     - -18.7
     - 87
     - 64.8
     - 25.6
     - 15.8
   * - irefc
     - VDD
     - -46.0
     - -30.2
     - -28.1
     - -49.3
     - -14.8
     - -7.0
     - 87
     - 52.5
     - 22.7
     - 12.2
   * - cref
     - VSS
     - -38.5
     - -23.0
     - -20.8
     - -69.3
     - -35.3
     - -27.6
     - -94
     - 56.2
     - 18.0
     - 10.7
   * - mirrors
     - VDD
     - -47.9
     - -31.9
     - -30.8
     - -53.9
     - -19.3
     - -17.6
     - 79
     - 59.5
     - 37.2
     - 14.7
   * - outputs
     - VSS
     - -48.9
     - -33.1
     - -31.2
     - -62.6
     - -27.9
     - -16.7
     - 71
     - 63.2
     - 23.0
     - 11.5
   * - pcasc
     - VDD
     - -26.5
     - -18.2
     - -20.3
     - -92.3
     - -49.2
     - -44.0
     - 111
     - 58.0
     - 19.5
     - 12.0
   * - ncasc
     - VSS
     - -33.7
     - -17.8
     - -16.5
     - -88.4
     - -36.1
     - -26.8
     - 142
     - 58.0
     - 19.9
     - 12.8

ff_hot, after (commit 782c8e2), whole circuit 46.6 dB, 31.2 dB and 27.3 dB at 100 kHz, 1 MHz and 10 MHz:

.. list-table::
   :header-rows: 1

   * - Line
     - Rail
     - Line 100k
     - Line 1M
     - Line 10M
     - Share 100k
     - Share 1M
     - Share 10M
     - Phase 1M (deg)
     - Held 100k
     - Held 1M
     - Held 10M
   * - irefp
     - VDD
     - -42.7
     - -34.7
     - -36.6
     - -41.1
     - -16.4
     - -15.5
     - -139
     - 37.6
     - 17.4
     - 18.0
   * - biasp5
     - VDD
     - -45.1
     - -40.9
     - -30.5
     - -69.7
     - -48.6
     - -35.2
     - 46
     - 47.2
     - 30.4
     - 24.9
   * - biaspc
     - VDD
     - -28.9
     - -27.0
     - -26.5
     - -71.8
     - -44.5
     - -40.6
     - -128
     - 46.1
     - 32.8
     - 28.8
   * - irefn
     - VSS
     - -39.6
     - -24.7
     - -35.1
     - -53.5
     - -30.4
     - -40.4
     - 19
     - 51.2
     - 26.5
     - 25.7
   * - sinks
     - VSS
     - -49.6
     - -45.2
     - -50.6
     - -52.4
     - -31.7
     - -34.8
     - 15
     - 51.8
     - 27.4
     - 24.3
   * - irefc
     - VDD
     - -39.7
     - -37.3
     - -38.9
     - -38.4
     - -19.1
     - -17.6
     - 36
     - 42.4
     - 17.8
     - 15.1
   * - cref
     - VSS
     - -32.6
     - -30.3
     - -30.2
     - -58.5
     - -39.5
     - -36.5
     - -142
     - 44.6
     - 33.0
     - 30.4
   * - mirrors
     - VDD
     - -47.9
     - -31.9
     - -30.8
     - -51.6
     - -55.5
     - -47.3
     - 114
     - 53.0
     - 30.8
     - 26.5
   * - outputs
     - VSS
     - -48.9
     - -33.1
     - -31.2
     - -56.4
     - -30.5
     - -43.9
     - -163
     - 47.5
     - 29.3
     - 28.1
   * - pcasc
     - VDD
     - -26.5
     - -18.2
     - -20.2
     - -89.9
     - -85.9
     - -75.1
     - 168
     - 46.6
     - 31.2
     - 27.3
   * - ncasc
     - VSS
     - -33.7
     - -17.8
     - -16.5
     - -86.4
     - -67.0
     - -61.9
     - -112
     - 46.6
     - 31.4
     - 27.3

Before the cure, at ss_cold and 1 MHz, holding the gate of the bias
generator's PMOS output mirrors (mirrors) alone lifted the rejection from
13.9 dB to 33.5 dB: the supply entered mostly there, and reached the output
common mode through every reference current, with the largest shares on
irefc (-9.8 dB) and irefp (-12.2 dB). After the cure, no single held line
improves the rejection by more than 2.1 dB at ss_cold (biaspc, 37.0 dB), and
holding irefp or irefc alone makes it worse (14.9 dB and 16.1 dB): their
shares, -14.5 dB and -16.5 dB at ss_cold, stand about 180 deg apart and
cancel to -34.9 dB; at ff_hot the same two read -16.4 dB and -19.1 dB and
leave -31.2 dB. The rejection at 1 MHz therefore rests on the match of
two shares within about 10 %, which held at the five corners and in the 40
mismatch samples of section 17.2 (30.7 dB to 35.9 dB).

At 100 kHz the lines irefp and irefc carry about 5 dB more ripple than before
and their shares are about 10 dB larger, so the whole circuit reads 40.9 dB
against 48.1 dB at ss_cold. The offsets' redesign of section 16 and the
three attempts all changed these lines between the two commits, and their
effects at 100 kHz were not separated. No row bounds the rejection at
100 kHz.

17.4 Attempts
-------------

Three designs were drawn. The figures of attempts 1 and 2 were recorded when
they were run, in the failure note on the filtered gate line that followed
its wiring and in commit f282bdb; their run folders were not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - CM 1 MHz, worst (dB)
     - CM 10 MHz, worst (dB)
     - Outcome
   * - 1
     - RC gate filters of about 300 kHz on the bias generator's PMOS output
       mirrors (psumf) and NMOS outputs (noutf), each held to the rail of its
       sources; MIM caps on IREFP, IREFC and IREFN in the core
     - 28.6 (ss_hot)
     - not recorded
     - missed: the drawn psumf spine ran 3 um from noutf and followed it
   * - 2 (commit f282bdb)
     - the psumf spine moved between IREFC and IREFP; the sinks and every
       other copy of the replica take their gate through an RC of their own
       held to VSS (XRFR, XCFR); IREFN's cap cut to the MIM area limit
       (XCBN, 8.3 pF)
     - 32.0 (ss_hot); 30.18 after the offsets' redesign was merged
       (commit 5fec30e)
     - 25.4 (ss_hot); 25.3 after the merge
     - met, with 0.18 dB of margin at 1 MHz after the merge
   * - 3 (commit 726d7ba)
     - the filters leave the bias generator; in the core, M3 and the top
       sources take their gate through XRFP and XCFP held to VDD (about
       400 kHz), the CMFB's split tails and its replica through XRFC and
       XCFC held to VDD (about 150 kHz), as the sinks do to VSS; the line
       caps XCBP and XCBC are taken out
     - 31.2 (ff_hot), 30.7 in the worst of 8 samples
     - 27.3 (ff_hot), 26.9 in the worst of 8 samples
     - met at every corner and in every sample (section 17.2)

Attempt 3 is kept. Its idea was that the reference currents carry the
supply ripple whatever is done to one line of the bias generator, so the
core's current sources should each take their gate through a filter held to
the rail of their own sources, and the ripple that remains should reach the
core's sources and sinks alike. The shares of section 17.3 show that what
remains at 1 MHz is the difference of two shares that oppose each other, that
of M3 and the top sources and that of the CMFB's split tails.
Every added cap is the kit's cap_cmim, drawn in the core. The core grew from
195.0 um x 497.0 um to 195.0 um x 667.2 um (measured on the GDS of
``make layout`` with KLayout), for the filter caps.

17.5 Loops, VOCM step and headroom
----------------------------------

``signoff sim signoff/vanlin.toml loop_cm loop_dm vocm_step op --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`` on commit 782c8e2
(folder ``build/runs/loops_c``, every block extracted, merged fingers) gave
the figures below, beside those of the offsets' redesign before the cure
(section 16.4, folder ``build/att/a2_loops``).

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_cm (deg)
     - Crossover cm (MHz)
     - gm_cm (dB)
     - VOCM step overshoot (%)
     - Settling 1 % (ns)
     - pm_dm (deg)
     - gm_dm (dB)
   * - tt
     - 85.4 (79.5)
     - 92.7
     - 16.69
     - 0.14
     - 397 (134)
     - 71.5
     - 7.92
   * - ss_cold
     - 89.9 (83.9)
     - 86.9
     - 17.18
     - 0.12
     - 482 (258)
     - 75.7
     - 8.03
   * - ss_hot
     - 91.0 (84.9)
     - 86.6
     - 16.96
     - 0.12
     - 540 (324)
     - 74.1
     - 7.74
   * - ff_cold
     - 76.9 (71.2)
     - 99.0
     - 16.31
     - 0.17
     - 312 (97)
     - 68.1
     - 8.05
   * - ff_hot
     - 78.9 (73.2)
     - 96.6
     - 16.23
     - 0.15
     - 327 (107)
     - 66.0
     - 7.82

pm_cm rose by about 6 deg and gm_cm by about 1.5 dB at every corner, and the
20 mV VOCM step overshoots by 0.17 % or less, against the 60 deg and 10 % of
the offsets' design targets. The step now settles to 1 % in 312 ns to 540 ns
against 97 ns to 324 ns. Its last percent follows the CMFB tails' filtered
gate (XRFC, XCFC, about 150 kHz): in copies of the ss_hot and ff_cold run
folders whose extracted XRFC was shortened from 144 um to 0.5 um, and run with
ngspice directly (folders ``build/check/vs_ss_hot`` and
``build/check/vs_ff_cold``, not a configuration's run, since signoff refuses
a netlist that differs from the schematic), the step settled in 261 ns and
63 ns with 0.28 % and 0.30 % overshoot. No row bounds this settling. The
differential loop is unchanged.

The op bench in the same run gave the headroom margins below, in mV, the
minimum over a full-scale 10 MHz tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - M3
     - M5
     - Top
     - Sink
     - Cascode
     - CMFB tail
   * - tt
     - 1039
     - 1363
     - 693
     - 163
     - 258
     - 637
   * - ss_cold
     - 578
     - 1001
     - 792
     - 143
     - 395
     - 318
   * - ss_hot
     - 565
     - 919
     - 680
     - 207
     - 232
     - 237
   * - ff_cold
     - 1517
     - 1807
     - 704
     - 130
     - 273
     - 1055
   * - ff_hot
     - 1506
     - 1727
     - 596
     - 168
     - 135
     - 969

They are those of section 16.4 to within 1 mV: the filters carry no DC
current.

17.6 Supply step under the tone
-------------------------------

``benches/supply_step.sp`` runs the whole circuit with the full-scale 10 MHz
tone from the 100 Ohm source and steps VDD by 100 mV with a 10 ns edge at
1 us, behind the supply's 0.1 Ohm. Excursions of the output common mode are
taken with the tone's ripple in them, against the mean of the two periods
before the step; the period mean removes that ripple; the differential
residual is what remains of OUTP less OUTN after the tone fitted before the
step is subtracted. The runs were made by ``make disturb`` (10 us, folder
``build/signoff/disturb/supply_step_CORNER``) on commit 782c8e2, and by the
same command lines in a checkout of commit 439c3ae for before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Design
     - Code
     - CM rise (mV, at ns)
     - CM fall (mV, at ns)
     - Period mean, peak (mV)
     - Settled to 1 mV (ns)
     - Tail rise (%)
     - DM residual (mV)
   * - tt
     - before
     - 8
     - 21.1 at 29
     - -6.2 at 414
     - 13.0
     - 846
     - 3.0
     - 0.48
   * - 
     - after
     - 8
     - 2.5 at 452
     - -5.0 at 19
     - 1.7
     - 841
     - 1.2
     - 0.23
   * - ss_cold
     - before
     - 13
     - 25.0 at 32
     - -7.5 at 416
     - 16.7
     - 959
     - 3.9
     - 0.69
   * - 
     - after
     - 13
     - 3.2 at 6
     - -4.0 at 22
     - 1.4
     - 928
     - 1.6
     - 0.30
   * - ff_hot
     - before
     - 4
     - 18.5 at 27
     - -5.6 at 5
     - 10.7
     - 740
     - 2.5
     - 0.36
   * - 
     - after
     - 4
     - 2.4 at 450
     - -5.8 at 16
     - 1.8
     - 752
     - 1.1
     - 0.19

The step now moves the period mean of the output common mode by 1.8 mV at
most, against 10.7 mV to 16.7 mV before, and never by 10 mV. The direct
excursions after the cure, -4.0 mV to -5.8 mV within 22 ns, hold the tone's
own common-mode ripple, 1.7 mV to 2.0 mV peak to peak before the step
(3.8 mV to 4.4 mV before the cure), and the tone's amplitude changes by less
than 0.0001 dB. The output common mode
returns to within 1 mV of its final value in 752 ns to 928 ns, about as
before.

At ff_hot, the run of the production rule on commit 782c8e2
(``supply_step_ff_hot``) picked code 3, not code 4: the trim scan's operating
point at code 4 read 66.7 uA from IBTEST, where codes 3 and 5 read 48.6 uA
and 51.4 uA, so the rule passed code 4 over. Its figures differ from those of
code 4 by 0.1 mV or less. The table gives the run at code 4
(``supply_step_ff_hot_code4``, ``--at trim_fixed=4``), whose tail of
1.454 mA is that of the supply-rejection bench at ff_hot. The failure note on
the trim scan's false operating point gives what was found.

17.7 Trim code changed while running
------------------------------------

``benches/trim_change.sp`` runs the whole circuit with the source at VOCM
and moves the trim code by one, down, through the drivers' 10 kOhm with
10 ns edges at 200 ns (DR28). The runs were made by ``make disturb`` (10 us,
folders ``build/signoff/disturb/trim_change_CORNER_code8`` from code 8 to 7
and ``trim_change_CORNER_production`` from the production code down by
one) on commit 782c8e2, and the code-8 runs by the same command lines in a
checkout of commit 439c3ae for before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Design
     - Codes
     - CM rise (mV, at ns)
     - CM fall (mV, at ns)
     - Settled to 10 mV (ns)
     - Settled to 1 mV (ns)
     - Tail peak (%)
     - Tail change (%)
   * - tt
     - before
     - 8 to 7
     - +198.4 at 44
     - -71.9 at 132
     - 447
     - 981
     - +16.7
     - -2.47
   * - 
     - after
     - 8 to 7
     - +6.3 at 30
     - -3.3 at 1646
     - never outside
     - 3703
     - +1.2
     - -2.47
   * - ss_cold
     - before
     - 8 to 7
     - +175.7 at 47
     - -59.0 at 142
     - 484
     - 1067
     - +18.0
     - -2.48
   * - 
     - after
     - 8 to 7
     - +5.7 at 36
     - -2.6 at 1884
     - never outside
     - 3855
     - +1.3
     - -2.48
   * - 
     - after
     - 13 to 12
     - +0.1 at 14
     - -2.8 at 1132
     - never outside
     - 2917
     - +0.0
     - -2.20
   * - ff_hot
     - before
     - 8 to 7
     - +219.1 at 41
     - -85.8 at 123
     - 375
     - 912
     - +15.7
     - -2.46
   * - 
     - after
     - 8 to 7
     - +7.1 at 25
     - -3.9 at 1445
     - never outside
     - 3462
     - +1.3
     - -2.46
   * - 
     - after
     - 4 to 3
     - +3.2 at 21
     - -3.6 at 1251
     - never outside
     - 3193
     - +0.6
     - -2.74

Before, the output common mode jumped by +176 mV to +219 mV within 47 ns
and the tail by 16 % to 18 %, with the reference lines reaching the core's
current sources unfiltered. After, the gates of the sources, the sinks and
the CMFB tails sit behind their RC filters, the common mode stays within
7.1 mV and the tail within 1.3 % of its start, and the new current is
reached over the filters' time constants: the common mode is within 1 mV of
its final value after 2.9 us to 3.9 us, against about 1 us before. The start-up circuit was not retriggered
in any run. The production code at tt is 8, so its production run is the
code-8 run.

17.8 VOCM left open
-------------------

VOCM has no internal DC path (DR29). ``benches/vocm_open.sp`` applies the
production code with VOCM driven, as on the tester, then opens the pin
(its 1 kOhm raised to 1 TOhm with the driver at 0 V, so that it starts
discharged), ramps the supply and the trim drivers from 0 V over 10 us and
runs to 200 us. Two runs were made at tt by ``make disturb`` on commit
782c8e2 (folders ``build/signoff/disturb/vocm_open_tt_open`` and
``vocm_open_tt_100n``, the second with only a 100 nF capacitor on the pin).

.. list-table::
   :header-rows: 1

   * - Pin
     - VOCM, peak (V)
     - VOCM at 200 us (V)
     - Outputs at 200 us (V)
     - Tail (mA)
     - hold (mV)
   * - open
     - 2.371
     - 2.314, falling 8.1 mV over the last 10 us
     - 1.300 and 1.300
     - 0.0000003
     - 3164
   * - 100 nF only
     - 0.000005
     - 0.000005
     - 0.034 and 0.034
     - 1.229
     - 115

Left open, the pin is pulled up to 2.37 V as the supply ramps, by what
couples into it from the circuit (the paths were not separated). The supply detector of the bias
generator, whose threshold follows VOCM, then sees a supply below its
threshold and holds hold high, which clamps the DAC and every output mirror:
the tail carries 0.3 nA, the amplifier has no gain, and both outputs sit at
the source's common mode of 1.3 V through the feedback network. With only a
decoupling capacitor, the pin stays at 0 V, the amplifier runs, and the loop
pulls both outputs to 34 mV above VSS.
Either way the output is unusable, so VOCM must be driven, as the ports
tables of the README and the datasheet say.

17.9 Rows of the specification
------------------------------

The clean-clone run of ``.ci/run`` with an empty HOME, beside a copy of the
locked files, on commit 01b8fa9, whose circuit is that of commit 782c8e2
(its last change a netlist comment), ran 348 Python tests and ``signoff run``
on every configuration: core, bias, feedback, offsets and vanlin ended in
SIGNOFF PASS with their planted faults caught, and the macro configuration in
SIGNOFF OPEN on the rows of ``signoff/pending``. README section 3 gives its
figures. Against section 16.6, start-up from a 10 us ramp rose from 11.2 us to
16.0 us at ss_cold and 16.3 us at ss_hot (limit 20 us), and from 9.5 us to
13.7 us at tt; pm_cm rose to 76.9 deg or more; HD3, noise, power and the
differential loop moved by 0.4 dB, 0.1 uVrms, 0.1 mW and 0.1 deg or less.
The rise of the start-up came with the cure, which changed only the gate
filters and the line caps; which filter delays it was not separated.

Signoff noted that an operating point of the trim scan fell back to
ngspice's transient operating point in loop_dm at tt (in the vanlin and the
core configurations), in the psrr runs of sample 5 at ss_cold and ss_hot and
of sample 6 at tt, and in the trim run of offset sample 1 at ss_cold. Each of
those runs picked the code that its corner or sample picks elsewhere.
Section 12 gives the earlier counts of such fallbacks in the trim search;
they were not rerun on this design.

``make stress`` on commit 01b8fa9 (+14 dB overload at 10 MHz, and VOCM at
0 V, at ff_cold and ff_hot, every block extracted, folders
``build/signoff/stress/RUN_CORNER``) gave a largest gate voltage of 3.28 V,
the gate to drain of M4N in the overload at ff_hot at VDD = 3.6 V, under the
3.3 V rule; the largest in the VOCM-at-0-V runs was 3.11 V (XPD2 of the bias
generator, gate to drain, ff_hot).

18 Offsets over 90 samples of the present design
================================================

The supply-rejection cure of section 17 added gate filters to the core and
took those of the bias generator out, so the offsets of section 16 were run
again on the design of commit 782c8e2, in the same way: ``signoff sim
signoff/offsets.toml offset --corner CORNER --samples 30 [--seed N] -j 3``
with ``-D core_netlist`` and ``-D blocks`` pointing at a frozen copy of the
split netlist of the extracted core and the block netlists (folder
``build/off90/c_design``), at tt, ss_cold, ff_cold and ff_hot, for the
default draw and the draws of ``--seed 7`` and ``--seed 11`` (folders
``build/off90/c_CORNER_seedN``, N being ``default``, 7 or 11). Figures are in
mV; a pooled sigma is the sample standard deviation of the 90 figures about
their common mean.

.. list-table::
   :header-rows: 1

   * - Corner
     - Draw
     - Codes
     - vcm_error_mv mean
     - sigma
     - range
     - offset_mv mean
     - sigma
     - range
   * - tt
     - default
     - 7 to 9
     - 2.59
     - 3.12
     - -3.07 to 7.80
     - -0.82
     - 2.95
     - -5.60 to 6.66
   * - 
     - seed 7
     - 8 to 10
     - 1.33
     - 3.73
     - -8.18 to 9.60
     - 0.57
     - 3.24
     - -6.95 to 6.41
   * - 
     - seed 11
     - 7 to 9
     - 1.33
     - 3.54
     - -6.67 to 7.60
     - -0.26
     - 3.18
     - -5.75 to 7.66
   * - 
     - pooled, 90
     - 7 to 10
     - 1.75
     - 3.49
     - -8.18 to 9.60
     - -0.17
     - 3.14
     - -6.95 to 7.66
   * - ss_cold
     - default
     - 12 to 13
     - 1.99
     - 3.32
     - -3.92 to 7.91
     - -0.79
     - 2.91
     - -5.57 to 6.64
   * - 
     - seed 7
     - 12 to 14
     - 0.67
     - 3.87
     - -8.83 to 9.28
     - 0.55
     - 3.21
     - -7.01 to 6.25
   * - 
     - seed 11
     - 12 to 14
     - 0.74
     - 3.66
     - -7.72 to 7.41
     - -0.20
     - 3.13
     - -5.65 to 7.49
   * - 
     - pooled, 90
     - 12 to 14
     - 1.13
     - 3.64
     - -8.83 to 9.28
     - -0.15
     - 3.10
     - -7.01 to 7.49
   * - ff_cold
     - default
     - 3 to 5
     - 2.42
     - 2.70
     - -2.08 to 7.14
     - -0.86
     - 3.01
     - -5.87 to 6.92
   * - 
     - seed 7
     - 3 to 5
     - 1.38
     - 3.40
     - -7.22 to 9.05
     - 0.60
     - 3.32
     - -7.01 to 6.69
   * - 
     - seed 11
     - 3 to 5
     - 1.31
     - 3.23
     - -5.85 to 6.91
     - -0.29
     - 3.28
     - -5.93 to 8.07
   * - 
     - pooled, 90
     - 3 to 5
     - 1.70
     - 3.13
     - -7.22 to 9.05
     - -0.18
     - 3.23
     - -7.01 to 8.07
   * - ff_hot
     - default
     - 3 to 5
     - 3.45
     - 2.83
     - -1.73 to 8.08
     - -0.86
     - 2.98
     - -5.85 to 6.74
   * - 
     - seed 7
     - 3 to 5
     - 2.29
     - 3.47
     - -6.76 to 9.92
     - 0.58
     - 3.27
     - -6.86 to 6.60
   * - 
     - seed 11
     - 3 to 5
     - 2.21
     - 3.31
     - -4.95 to 7.77
     - -0.32
     - 3.24
     - -5.82 to 7.82
   * - 
     - pooled, 90
     - 3 to 5
     - 2.65
     - 3.23
     - -6.76 to 9.92
     - -0.20
     - 3.19
     - -6.86 to 7.82

Over 90 samples, the common-mode sigma is 3.13 mV to 3.64 mV and the
differential one 3.10 mV to 3.23 mV at the four corners, within the 4 mV
design target, and no draw of 30 exceeds 3.87 mV (ss_cold, seed 7). The
common mode is again worst at ss_cold, and the differential offset now at
ff_cold by 0.04 mV over ff_hot. The default draws are those of the rows of
the offsets configuration, which run the same netlists.

These sigmas are higher than those of section 16.5 (2.45 mV to 2.76 mV and
2.68 mV to 2.74 mV), although the two designs differ only in filters that
carry no DC current. The draws depend on the order of the netlists' devices:
the same design with the bias generator's schematic of commit 5fec30e, which
has four more devices and the same DC circuit, read 2.90 mV and 3.11 mV at
tt on the default draw against 3.12 mV and 2.95 mV (folder
``build/off90/c_bias2_tt_seeddefault``), each sample having moved. Whether
the rest of the difference between the two designs is the draw or a change
in the circuit was not found; the shares by device group were not rerun on
this design.

The loops, the VOCM step and the headroom of this design are in section 17.5:
pm_cm is 76.9 deg or more and a 20 mV VOCM step overshoots by 0.17 % or less
at the five corners, against the 60 deg and 10 % of the design target.

19 Power-down
=============

This section records the power-down mode: its circuit, its rows, the PD
cases outside CI and the gate voltages. The first cut and the steps between
it and the present design are described in the failure notes on the
wake-up held back by the gate filters and on the gates of the powered-down
circuit above 3.3 V. The runs of those steps used copies of the netlists
under ``build/scratch`` that were not kept.

19.1 Circuit
------------

PD reaches no gate. An rhigh divider of about 1 MOhm from PD to VSS, which
also pulls an open pin low with every current off, gives PDH at 0.8 PD,
pdlo at 0.25 PD and pdbot at 0.15 PD. PDH drives NMOS clamps that hold the
bias core (ncore), the start-up (kick, and the gate of MS2, which stops its
standing current), the DAC (ndac), the NMOS master (nout), the supply
detector's output (hold), and in the core the sink gates (replicaf, VCMC),
the M4 gates and the folding nodes. PDL is VDD while running and is pulled to
pdlo while down, and drives PMOS clamps of the filtered gates of M3 and the
top sources (irefpf), M5 (biasp5) and the CMFB tails (irefcf) to VDD.

Two wake-up signals shorten the settling of the gate filters. PDS follows
PDL but is charged by 0.1 uA into 0.3 pF from pdbot, and turns on PMOS
bypasses across the filter resistors of irefpf and irefcf for 1 us to 3 us
after the bias core restarts. WKN is high while PDS is low and turns on NMOS
bypasses across the sink gate filter and across XRDA in the CMFB.

While powered down, trickle sinks gated from pdlo (tens of nA) keep pcore and
pcasc 0.3 V or more below VDD, a PMOS diode stack does the same for biaspc,
and cref is held at WKN's level, pdbot. The trim switches share a cascode on
pcore, each open-pin pull-down has a cascode on pcore at its pin, and XMN5P,
with its gate on VDD, keeps XMN5C's drain off biasp5. These parts keep every
gate of the powered-down circuit under 3.3 V.

19.2 PD levels
--------------

A slow ramp of PD, 40 us from VSS to VDD and back (``build/scratch/pd_levels.sp``
on commit 616ec74, schematic, not kept), turned the supply current under
10 uA at PD = 1.27 V (tt), 1.41 V (ss_cold) and 1.04 V (ff_hot), and woke the
circuit (supply current above 1 mA) at PD = 0.55 V, 0.52 V and 0.48 V.

19.3 PD cases
-------------

``make pd-cases`` ramps the supply and the trim pins in 10 us with PD held at
the supply, releases PD at 20 us, and pulses it high for 1 us at 30 us. It
prints the supply current held down after the ramp (mean over 15 us to
20 us), the wake-up after the release and after the pulse (last excursion of
the output common mode past 20 mV or of the supply current past 5 %), and
the largest gate-source and gate-drain voltage of every transistor over the
whole run. The table below gives the runs on commit 616ec74, every block
extracted, folders ``build/signoff/pd_cases/RUN``. The two fixed-code runs
at ff_hot were repeated with the deck of commit 25cc081, which allows a
fixed code the corner's drift of the tail; the first runs had ended with
their state out of range and no wake-up figures.

.. list-table::
   :header-rows: 1

   * - Run
     - Held down (uA)
     - Wake after release (us)
     - Wake after pulse (us)
     - Largest gate voltage
   * - tt
     - 0.052
     - 1.99
     - 1.88
     - 3.25 V, M5P
   * - ss_cold
     - 0.009
     - 3.52
     - 3.14
     - 2.95 V, M5N
   * - ss_hot
     - 0.035
     - 2.83
     - 2.85
     - 2.94 V, M5N
   * - ff_cold
     - 0.116
     - 1.46
     - 1.33
     - 3.55 V, M5N
   * - ff_hot
     - 0.348
     - 1.37
     - 1.39
     - 3.54 V, M5P
   * - ff_cold, code 0
     - 0.141
     - 1.50
     - 1.37
     - 3.55 V, M5N
   * - ff_cold, code 15
     - 0.077
     - 1.40
     - 1.27
     - 3.55 V, M5P
   * - ff_hot, code 0
     - 0.348
     - 1.39
     - 1.41
     - 3.54 V, M5P
   * - ff_hot, code 15
     - 0.345
     - 1.33
     - 1.36
     - 3.54 V, M5P

Every run ended in the running state. The largest gate voltage of every run
at 3.6 V is that of M5 during a wake-up, and lies above the 3.3 V of the
design rules, as section 19.4 explains.

19.4 Gate voltages
------------------

In the powered-down state, a 10 us transient that starts powered down with PD
and VDD at 3.6 V (deck ``build/scratch/down_stress_final.sp`` with the
generated probes of ``benches/lib/stress_gates.inc``, schematics of commit
25cc081, ff_cold and ff_hot, codes 0 and 15, not kept) put 3.21 V or less
across any gate: 3.21 V on XMSN at ff_hot, whose gate sits on replicaf at
VSS and whose drain sits on biaspc, 0.4 V below VDD, and 3.08 V on XMN5C at
ff_cold.

During a wake-up the tail and the top sources come up before the sinks, and
for some tens of nanoseconds the outputs fall towards VSS while M5's gate is
still near VDD. At 3.6 V this puts up to 3.55 V across M5's gate (section
19.3). The failure note on the gates of the powered-down circuit above 3.3 V
gives the three designs tried. One of them, which released M3, the top
sources and M5 0.5 us after the CMFB, kept the wake-up under 2.7 V, but its
turn-off took 1.0 us to 1.4 us and it put 3.5 V across the CMFB pair at
turn-off. The wake-up transient is listed in ``signoff/pending``.

19.5 Tone through the wake-up
-----------------------------

``benches/wake_hd3.sp`` starts powered down with the full-scale 10 MHz tone
on, drops PD at 200 ns and takes the hd3 bench's record of 800 ns from 5 us
after PD falls. On the schematics of commit 616ec74 (``signoff sim`` of a
scratch configuration, folders under ``build/scratch``, not kept) HD3 read
-109.9 dBc at tt, -96.6 dBc at ss_cold and -102.3 dBc at ff_hot, against the
-66 dBc of the specification. On the extracted blocks it costs about 5
CPU-minutes a corner, so it left CI for ``make wake-hd3``, which was not run
in this session.

19.6 Rows and costs
-------------------

The clean-clone run of ``.ci/run`` on commit 6fb3cf9 printed the power-down
rows of the datasheet's section 12: supply current while down 0.30 uA at tt
and 0.50 uA at ff_hot, turn-off 0.60 us and wake-up 3.38 us at worst
(ss_cold). The rows of the specification moved little: the common-mode
supply rejection at 1 MHz reads 31.6 dB at ff_hot (31.2 dB before), start-up
10.8 us at ss_cold (16.3 us at ss_hot before, as the wake-up bypasses also
act at power-up), power 32.1 mW at tt. The offsets' rows read 2.63 mV and
2.94 mV, their draws changed with the netlists' order. The core grew from
195.0 um x 667.2 um to 199.5 um x 739.2 um and the bias generator from
171.0 um x 574.6 um to 171.0 um x 646.2 um.

That run took 46 minutes against the 30 of the plan. Signoff noted operating
points that converged only by ngspice's transient fallback in the hd3,
startup, loop_dm, loop_cm, noise, psrr and powerdown benches; in one psrr run
at tt, gmin and source stepping failed four times in the trim scan. The cause
was not found in this session. The model bench stopped at its check that each
device's copy carries the circuit's current: a power-down clamp carries
picoamperes, and the fit's constant term differed by 2 fA. The check now
allows 1 nA. On commit f3ff905, ``signoff sim signoff/vanlin.toml model
--corner tt`` (folder ``build/scratch/model_tt``) read the model's HD3 at
-108.28 dBc against the transistors' -109.49 dBc, 1.21 dB apart (limit 3 dB).
No whole run of ``.ci/run`` was made on that commit.


20 Wide-metal spacing of the straps
===================================

A check of Mn.e made outside this project on the layout of commit e27d84a
found 125 gaps between Metal2 lines wider than 0.39 um closer than 0.24 um in
the bias generator and one in the core: the drain and source straps of the
2 um fingers, 0.82 um wide and 0.22 um apart. The kit's Metal1 and Metaln
tables (``run_drc.py --table=metal1 --table=metaln`` on that GDS) reported
none, nor did ``vanlin.layout_rules``; both ran the separation with KLayout's
shielding on, which hides a wide line from a second wide line beside it. The
passes of the wide-metal rules recorded in the sections above were read with
that measure. The failure note on the wide-metal spacing of the drain and
source straps gives the cause and the fix.

On the fixed layout, run in the working tree of this change:
``python3 -m vanlin.layout_rules`` passes on the core, the bias generator and
the feedback network (LU.b and every wide-metal rule, the separation
unshielded; on the GDS of e27d84a it reads the 125 and the one gaps), and
``signoff run signoff/bias.toml --only drc,lvs,pex`` and the same on
``signoff/core.toml`` pass DRC, LVS and extraction. ``signoff sim
signoff/bias.toml hd3 --corner tt`` (folder ``build/scratch/strap_hd3_tt``,
every block extracted) read HD3 -109.49 dBc, HD2 -110.22 dBc, gain -0.02 dB
and 32.141 mW at trim code 8, the HD3 of the model bench's transistor run on
commit f3ff905 to the printed digit. No other bench was run on the fixed
layout outside CI.


.. ------------------------------------------------------------------------------
.. offsets.rst    output DC accuracy under mismatch
.. ------------------------------------------------------------------------------

=====================================
vanlin output offsets under mismatch
=====================================

The output common mode against VOCM and the differential output offset are
budgeted at a sigma of 5 mV or less over 30 mismatch samples at tt, ff_cold,
ff_hot and ss_cold (architecture, section 5). Every figure here comes from the
whole circuit with the extracted core (ota and cmfb, capacitance only) and the
bias and feedback schematics, at the production trim code of each sample, and
names the netlist of the core that was simulated.

1 Netlists of the extracted core
================================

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

2 Offset bench
==============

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

3 Agreement of the netlists
===========================

The table below compares the three netlists of attempt 1 (section 5) at tt, each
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

4 Shares by device group
========================

The share of each device group was found at tt on the first cut of the
CMFB (the design before section 5), with ``make offset-shares`` or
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

5 Redesign of the CMFB
======================

A relative current mismatch of the CMFB output diodes or split tails
reaches the output common mode multiplied by the pair current over the
degenerated transconductance of the error amplifier, about 1 V in the first
cut (50 uA, 40 kOhm), so the output diodes dominate (section 4). The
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
within the 5 mV budget (section 6).

6 Figures of the final design
=============================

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

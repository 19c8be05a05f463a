.. ------------------------------------------------------------------------------
.. records.rst    runs made once outside CI
.. ------------------------------------------------------------------------------

=========================
vanlin runs outside CI
=========================

Every figure below comes from the schematic netlists with estimated wire
loads, run with ``signoff sim signoff/vanlin.toml BENCH --corner CORNER``
unless a section names another deck. None comes from an extracted layout or
from the model, because neither exists yet. Each whole-circuit run applies the
production trim code of its corner first.

1 Operating point over the corners
==================================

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

2 Distortion and CPU time at ss_cold
====================================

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

3 Trim at the resistor crossings
================================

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

4 Start-up
==========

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

5 Gate voltages
===============

The largest gate-source voltage of any device in the whole circuit is 2.10 V
at the ff corners, from the op bench at the trimmed code. The bias block alone
was also run at 3.6 V with codes 0 and 15 and IBTEST at 0 V and 1.0 V, where
the largest gate-source voltage was 2.10 V and the largest gate-drain voltage
2.69 V. The whole circuit at codes 0 and 15 has not been run.

6 Other checks
==============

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

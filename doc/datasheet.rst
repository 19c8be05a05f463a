.. ------------------------------------------------------------------------------
.. datasheet.rst    datasheet of the vanlin ADC driver
.. ------------------------------------------------------------------------------

==================
vanlin datasheet
==================

1 Description
=============

vanlin is a fully differential ADC driver with a gain of -1 for the IF chain
of a radio receiver, built in IHP SG13G2 with sg13_hv MOS. It drives 1.6 Vppd
at 10 MHz into 2 pF on each output from a 100 Ohm differential source, with
HD3 of -66 dBc or better, and holds the output common mode at the VOCM pin.

The amplifier is a cascoded two-stage Miller OTA with a PMOS input pair,
closed by an rppd feedback network (R1 = 950 Ohm, R2 = 1000 Ohm with Cf across
R2). A resistive-sense CMFB sets the output common mode. A weak-inversion
bias generator with start-up sets every current, and its 4-bit binary trim is
taken from pins and chosen in production at 27 C.

The core (ota and cmfb), the bias generator and the feedback network are
each drawn in Magic from the PDK's device generators. The results of sections
4 and 5 come from the whole circuit with all three blocks extracted
(capacitance only), the core and the bias generator with their parallel
fingers merged and the feedback network as Magic extracts it, and each row
names the blocks that it simulates. Each whole-circuit run first applies the
production trim code of its corner (code 8 at tt, 13 at ss, 4 at ff).

The curves and tables of sections 6 to 9 were made by ``make datasheet``
(each ``signoff sim signoff/vanlin.toml BENCH --corner CORNER`` named below
with ``--samples 0``) on the design before the later redesigns of the CMFB
and the folding sinks and before the bias generator and the feedback network
were drawn, with the
extracted core and the bias and feedback schematics. They have not been
rerun on the present design, whose figures of the same benches at the rows'
corners are those of section 4.

2 Ports
=======

The top cell ``vanlin`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - differential input from a 100 Ohm source whose common mode is VOCM
   * - OUTP, OUTN
     - output
     - differential output, 1.6 Vppd full scale, 2 pF on each
   * - VOCM
     - input
     - output common-mode reference, 1.2 V to 1.4 V; must be driven, as it
       has no internal DC path
   * - TRIM3 to TRIM0
     - input
     - static binary bias trim, VSS or VDD levels, pulled to VSS by about
       1 uA when open
   * - PD
     - input
     - power-down, active high: at VDD level every current is off, at VSS
       or open vanlin runs (section 12)
   * - IBTEST
     - output
     - mirrored bias current, 50 uA at the target into a tester at 1.0 V
       through 2 kOhm, tied to VSS in use
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V

TRIM3 to TRIM0 and IBTEST must stay within VSS - 0.3 V and VDD + 0.3 V, so
the trim levels and the tester come up with the supply or after it. An open
trim pin reads as 0.

VOCM must be driven by a source of 1.2 V to 1.4 V whenever VDD is up. It has
no internal DC path, so a pin left open or with only a decoupling capacitor
floats. In a run at tt with the pin open from the start (vanlin runs outside
CI, section 17.8, extracted blocks), the pin rose to 2.37 V as the supply
ramped, the bias generator's supply detector, whose threshold follows VOCM,
held every bias current off, and both outputs sat at the source's common mode
with no gain. With only 100 nF on the pin, it stayed at 0 V and the loop
pulled both outputs to 34 mV. Neither state is flagged at any pin.

3 Operating conditions
======================

The circuit is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 3.0 V to 3.6 V
   * - Temperature
     - -40 C to 85 C
   * - VOCM
     - 1.2 V to 1.4 V, driven through 1 kOhm in the testbenches
   * - Source
     - 100 Ohm differential (50 Ohm a side), common mode at VOCM
   * - Load
     - 2 pF on each output
   * - Signal
     - 1.6 Vppd at 10 MHz at full scale
   * - Trim
     - code 0 to 15 on TRIM3 to TRIM0, chosen at 27 C and VDD = 3.3 V with
       IBTEST held at 1.0 V, as the code whose IBTEST current lies nearest
       50 uA (the lower code on a tie)

The five sign-off corners are given in the table below. The slow corners take
the top of the VOCM range and the fast corners its bottom.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - VDD (V)
     - Temperature (C)
     - VOCM (V)
   * - tt
     - tt
     - typical
     - 3.3
     - 27
     - 1.3
   * - ss_cold
     - ss
     - wcs
     - 3.0
     - -40
     - 1.4
   * - ss_hot
     - ss
     - wcs
     - 3.0
     - 85
     - 1.4
   * - ff_cold
     - ff
     - bcs
     - 3.6
     - -40
     - 1.2
   * - ff_hot
     - ff
     - bcs
     - 3.6
     - 85
     - 1.2

4 Results
=========

The table below gives every row of the specification with its limit and the
worst figure over the five corners, from the clean-clone run of ``.ci/run``
on commit 01b8fa9 (the circuit of commit 782c8e2, after the supply-rejection
cure), the run whose figures section 3 of the README gives. The source column names the blocks
that each row simulates from their extraction. The mismatch rows take 8
samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - Gain at 10 MHz, tt
     - -0.1 to 0.1 dB
     - -0.020 dB
     - tt
     - core, bias and feedback extracted
   * - Gain at 10 MHz
     - -0.2 to 0.2 dB
     - -0.059 dB
     - ff_hot
     - core, bias and feedback extracted
   * - Gain at 10 MHz, drawn feedback network (feedback configuration)
     - -0.2 to 0.2 dB
     - -0.059 dB
     - ff_hot
     - core, bias and feedback extracted
   * - HD3 at 10 MHz, 1.6 Vppd
     - -66 dBc or less
     - -97.0 dBc
     - ss_cold
     - core, bias and feedback extracted
   * - HD3 under mismatch, 8 samples
     - -66 dBc or less
     - -108.3 dBc
     - tt, sample 4
     - core, bias and feedback extracted, merged netlists
   * - HD3, stretch
     - -74 dBc or less
     - -109.5 dBc
     - tt
     - core, bias and feedback extracted
   * - Differential phase margin
     - 55 deg or more
     - 66.0 deg
     - ff_hot
     - core, bias and feedback extracted
   * - Differential phase margin, drawn core (core configuration)
     - 55 deg or more
     - 66.0 deg
     - ff_hot
     - core, bias and feedback extracted
   * - Differential gain margin
     - 6 dB or more
     - 7.7 dB
     - ss_hot
     - core, bias and feedback extracted
   * - Common-mode phase margin
     - 45 deg or more
     - 76.9 deg
     - ff_cold
     - core, bias and feedback extracted
   * - Common-mode gain margin
     - 6 dB or more
     - 16.2 dB
     - ff_hot
     - core, bias and feedback extracted
   * - Output noise, 1 kHz to 20 MHz
     - 90 uVrms or less
     - 67.2 uVrms
     - ss_hot
     - core, bias and feedback extracted, ``.noise``
   * - Bias error after trim, 27 C
     - 5 % or less
     - 0.84 %
     - ss_cold
     - bias extracted, alone
   * - Bias error after trim, drawn bias generator (bias configuration)
     - 5 % or less
     - 0.84 %
     - ss_cold
     - bias extracted, alone
   * - Bias error after trim, 8 samples
     - 5 % or less
     - 1.18 %
     - tt, sample 8
     - bias extracted, alone, merged netlist
   * - Bias drift to -40 C and 85 C
     - reported
     - -20.3 %
     - ss_cold
     - bias extracted, alone
   * - Power at tt
     - 33 mW or less
     - 32.2 mW
     - tt
     - core, bias and feedback extracted
   * - Start-up from a 10 us ramp
     - 20 us or less
     - 16.3 us
     - ss_hot
     - core, bias and feedback extracted
   * - Model HD3 against transistors at 10 MHz
     - 3 dB or less
     - 1.25 dB
     - tt
     - model against core, bias and feedback extracted
   * - Supply rejection of the output common mode at 1 MHz (project's own)
     - 30 dB or more
     - 31.2 dB
     - ff_hot
     - core, bias and feedback extracted
   * - Supply rejection of the output common mode at 10 MHz (project's own)
     - 20 dB or more
     - 27.3 dB
     - ff_hot
     - core, bias and feedback extracted
   * - Supply rejection of the differential output at 1 MHz, 8 samples
       (project's own)
     - 50 dB or more
     - 65.4 dB
     - ff_cold, sample 1
     - core, bias and feedback extracted, merged netlists

5 DC characteristics
====================

The DC accuracy of the outputs is given below, from 30 mismatch samples of the
whole circuit with no signal, the source at VOCM and the production trim code
of each sample, at the four corners where it is budgeted (offset bench,
``signoff sim signoff/offsets.toml offset --corner CORNER --samples 30``, the
default draw, on commit 782c8e2). The core is simulated from its split
extraction, which keeps every finger of Magic's netlist and so its mismatch
statistics, with the bias and feedback schematics. The output common-mode
error is the output common mode less VOCM, and the differential offset is
OUTP less OUTN, both in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Common-mode error, mean
     - Sigma
     - Range
     - Differential offset, mean
     - Sigma
     - Range
   * - tt
     - 7 to 9
     - 2.59
     - 3.12
     - -3.07 to 7.80
     - -0.82
     - 2.95
     - -5.60 to 6.66
   * - ss_cold
     - 12 to 13
     - 1.99
     - 3.32
     - -3.92 to 7.91
     - -0.79
     - 2.91
     - -5.57 to 6.64
   * - ff_cold
     - 3 to 5
     - 2.42
     - 2.70
     - -2.08 to 7.14
     - -0.86
     - 3.01
     - -5.87 to 6.92
   * - ff_hot
     - 3 to 5
     - 3.45
     - 2.83
     - -1.73 to 8.08
     - -0.86
     - 2.98
     - -5.85 to 6.74

Both sigmas are 3.32 mV or less at every corner, and the offsets
configuration holds them to 5 mV at the corner where each is worst (30
samples at ss_cold for the common mode, ff_cold for the differential offset).
Over 90 samples, from three draws of 30, the common-mode sigma is 3.64 mV or
less and the differential one 3.23 mV or less at the four corners (vanlin
runs outside CI, section 18). Three sigma about the mean comes to about
11 mV for the common-mode error and 9.7 mV for the differential offset, which
is 0.6 % of the 1.6 Vppd full scale.

6 Distortion against frequency and amplitude
============================================

HD2 and HD3 are plotted against frequency from 1 MHz to 50 MHz at 1.6 Vppd,
and against output level from 0.2 Vppd to 2 Vppd at 10 MHz, both into 2 pF
per output. The curves come from the model (``signoff sim
signoff/vanlin.toml model --corner tt`` and ``--corner ss_cold``). The points
come from the hd3 bench on the extracted core, at tt and ss_cold, without
``--at`` (10 MHz, 1.6 Vppd) and with ``--at freq=5meg``, ``15meg``,
``20meg`` and ``--at vppd=0.4``, ``0.8``, ``2``. The hd3 bench records 800 ns
after 300 ns of settling, which holds a whole number of periods at each of
these frequencies. No transistor point lies more than 3 dB from the model
curve of its corner.

.. image:: plots/distortion_frequency.png

.. image:: plots/distortion_amplitude.png

The model is the phasor method of Design Criteria for Low Distortion in
Feedback Opamp Circuits (sections 2.3, 3.2 and 4.2), evaluated on the whole
circuit at the corner of each curve. Its linear part comes from AC runs of the
circuit at its operating point, one from the source and one from a unit
current in place of each nonlinear element, so Cc, the node capacitances, the
feedback network, the common-mode loop and the load enter as they are drawn
and extracted. The second- and third-order coefficients of every transistor
and rppd of the core and the feedback network come from DC sweeps of copies of
them at their operating points. At 10 MHz and 1.6 Vppd the model reads
-110.6 dBc at tt against -111.9 dBc from the transistors (1.3 dB), and
-97.2 dBc against -97.0 dBc at ss_cold.

HD3 at 10 MHz is set by the input pair. Its second-order currents move the
tail node at twice the tone, and their mixing with the input is a third-order
term that rises at 60 dB a decade. The output stage's drain-voltage terms,
which come forward because M4 sits at its K3gm null, cancel part of it. This
gives the notch near 8 MHz at tt and near 6 MHz at ss_cold, and a flat HD3 of
about -111 dBc from 1 MHz to 10 MHz at tt. Above the notch the pair's term
rules. The terms are listed, largest first, in the records of the runs
outside CI (section 11).

The model stops at the third order. Where the third-order terms cancel, at tt
and full scale, the terms above it show: the model reads 1.3 dB high at
1.6 Vppd and 2.3 dB high at 2 Vppd, and agrees to 0.2 dB at 0.8 Vppd and
below. HD2 of the balanced circuit comes from the layout's asymmetry and from
mismatch. Over the 8 mismatch samples at tt (``signoff sim signoff/vanlin.toml
model --corner tt --samples 8``) the model's HD2 ranges from -102.5 dBc to
-89.3 dBc and follows the transistors to 0.7 dB in every sample.

The transistor points of the plots are given in the table below, from the
extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency (MHz)
     - Level (Vppd)
     - HD2 (dBc)
     - HD3 (dBc)
   * - tt
     - 5
     - 1.6
     - -112.5
     - -111.0
   * - tt
     - 10
     - 1.6
     - -101.2
     - -111.9
   * - tt
     - 15
     - 1.6
     - -95.0
     - -93.7
   * - tt
     - 20
     - 1.6
     - -91.1
     - -84.6
   * - tt
     - 10
     - 0.4
     - -113.3
     - -134.6
   * - tt
     - 10
     - 0.8
     - -107.2
     - -122.8
   * - tt
     - 10
     - 2
     - -99.2
     - -109.0
   * - ss_cold
     - 5
     - 1.6
     - -109.2
     - -120.6
   * - ss_cold
     - 10
     - 1.6
     - -98.1
     - -97.0
   * - ss_cold
     - 15
     - 1.6
     - -92.1
     - -84.5
   * - ss_cold
     - 20
     - 1.6
     - -88.1
     - -76.6
   * - ss_cold
     - 10
     - 0.4
     - -110.2
     - -120.9
   * - ss_cold
     - 10
     - 0.8
     - -104.2
     - -108.9
   * - ss_cold
     - 10
     - 2
     - -96.1
     - -93.2

HD3 rises steeply above 10 MHz, to -84.6 dBc at tt and -76.6 dBc at ss_cold
at 20 MHz, and at tt it hardly changes between 5 MHz and 10 MHz. At 10 MHz it
grows by about 12 dB for each doubling of level at both corners, as a
third-order term does.

7 Trim
======

The trim bench runs on the bias block schematic, with IBTEST held at 1.0 V
and the reference lines held at the voltages of their ota and cmfb ends. At each corner
it measures every code at 27 C and 3.3 V and picks the code as the tester
does, then measures every code again at the corner's supply at 27 C, -40 C
and 85 C (``signoff sim signoff/vanlin.toml trim --corner CORNER`` for the
five corners). The bench runs at 27 C at every corner, as its rows require,
so the two ss corners give the same figures, as do the two ff corners.

.. image:: plots/trim.png

The table below gives the chosen code, the range of the law, the larger step
beside the chosen code, the error left at the corner's supply and the drift to
-40 C and 85 C with that code, against its current at 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Range at 27 C, 3.3 V (uA)
     - Step beside the code (%)
     - Error at the corner (%)
     - Drift to -40 C (%)
     - Drift to 85 C (%)
   * - tt
     - 8
     - 39.9 to 58.6
     - 2.49
     - 0.20
     - -20.2
     - +17.4
   * - ss_cold
     - 12
     - 36.0 to 52.9
     - 2.25
     - 0.95
     - -20.3
     - +17.5
   * - ss_hot
     - 12
     - 36.0 to 52.9
     - 2.25
     - 0.95
     - -20.3
     - +17.5
   * - ff_cold
     - 4
     - 44.7 to 65.7
     - 2.80
     - 0.73
     - -20.0
     - +17.4
   * - ff_hot
     - 4
     - 44.7 to 65.7
     - 2.80
     - 0.73
     - -20.0
     - +17.4

The step beside the chosen code is 2.2 % to 2.8 % of the target, and the
error after trim stays below half a step. The bias current is not held over
temperature. It falls by about 20 % at -40 C and rises by about 17.5 % at
85 C, which the rows of the specification report and do not limit.

The trim code is meant to be set before or with the supply and left alone.
If it is changed while the circuit runs, by one code through 10 kOhm drivers
with 10 ns edges, the output common mode moves by at most +7.1 mV and
-3.9 mV and the tail by at most 1.3 %, and the new bias current is reached
over the core's gate filters: the output common mode is within 1 mV of its
final value 2.9 us to 3.9 us after the edge (``make disturb``, code 8 to 7
at tt, ss_cold and ff_hot and the production code down by one at ss_cold and
ff_hot, whole circuit with every block extracted, vanlin runs outside CI,
section 17.7). The start-up circuit is not retriggered.

8 Output noise
==============

The differential output noise density comes from ``.noise`` at the operating
point of the trimmed circuit, from 1 kHz to 20 MHz at 50 points a decade
(``signoff sim signoff/vanlin.toml noise --corner tt`` and ``--corner
ss_hot``). The dashed curve is the model at tt (``signoff sim
signoff/vanlin.toml model --corner tt``), which lies on the ``.noise`` curve
of tt. The model integrates to 68.2 uVrms at tt and 76.9 uVrms at ss_hot.

.. image:: plots/noise.png

The table below gives the density at 1 MHz and the noise integrated over the
sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - Density at 1 MHz (nV/rtHz)
     - Integrated, 1 kHz to 20 MHz (uVrms)
   * - tt
     - 17.6
     - 68.1
   * - ss_hot
     - 19.9
     - 76.8

The density falls with frequency over the whole band, to 12.5 nV/rtHz at tt
and 14.1 nV/rtHz at ss_hot at the top of the sweep (19.95 MHz). R1, R2 and the
source give 36 uVrms of the 68 uVrms at tt, and the folding sinks most of the
rest. The sinks' flicker sets the output's 1/f corner near 1 MHz, and the
cost of lowering it is given in the records (section 10).

9 Loop gains and margins
========================

Both loops are broken by double injection, the differential loop at the OTA
outputs and the common-mode loop between the CMFB output and the sink gates,
and swept from 1 kHz to 100 GHz (``signoff sim signoff/vanlin.toml loop_dm``
and ``loop_cm``, each at the five corners). The phase is continuous from the
start of the sweep. The gain margin is the smallest distance from 0 dB at any
crossing of -180 deg, and each loop crosses -180 deg once, above its
crossover.

.. image:: plots/loop_dm.png

.. image:: plots/loop_cm.png

The margins and crossovers are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - PM dm (deg)
     - Crossover dm (MHz)
     - GM dm (dB)
     - PM cm (deg)
     - Crossover cm (MHz)
     - GM cm (dB)
   * - tt
     - 73.5
     - 312
     - 7.9
     - 76.0
     - 59
     - 20.6
   * - ss_cold
     - 77.7
     - 272
     - 8.0
     - 79.3
     - 56
     - 20.4
   * - ss_hot
     - 76.0
     - 290
     - 7.7
     - 80.4
     - 52
     - 20.9
   * - ff_cold
     - 70.3
     - 330
     - 8.1
     - 68.8
     - 66
     - 20.1
   * - ff_hot
     - 68.2
     - 347
     - 7.8
     - 70.9
     - 60
     - 20.8

10 Layout
=========

Each block is drawn by one Magic script from the PDK's device generators
(``make layout``), and the figures below are drawn from its GDS with the rows
that the script names. The table below gives the bounding boxes, and the
areas and wiring capacitance that ``signoff run`` reports for each block's
own configuration, in the clean-clone run of ``.ci/run`` on commit 01b8fa9.

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
   * - core (ota and cmfb)
     - ``layout/core.tcl``
     - 195.0 x 667.2
     - 130104
     - 5020
   * - bias generator
     - ``layout/bias.tcl``
     - 171.0 x 574.6
     - 98257
     - 3502
   * - feedback network
     - ``layout/feedback.tcl``
     - 90.0 x 99.9
     - 8991
     - 268

The input pair, the CMFB pair and its output diodes are interdigitated in
common centroid with dummies, the CMFB's split tails and both kinds of folding
sink in common centroid, the top sources interleaved between the two sides,
and M4 and M5 of the two sides mirrored about the centre line. Every resistor of the
core is one device. The gate filter caps of the sources, the CMFB's tails and
the sinks, and the IREFN cap, are four MIM devices in two rows at the top of
the core, each under the kit's area limit of one device. In the bias generator the pair XM1 : XM2 is cross-coupled
over two rows in units of 5 fingers, XRHT lies as one strip between two
dummy strips, the 51 trim DAC units stand in three
rows point-symmetric about the bit 0 unit, and the output mirror units are
interdigitated with their summing diode. The feedback network is one row of
26 equal 250 Ohm units with a dummy at each end, the N side the mirror image
of the P side, and its VIP, VIN, VOP and VON pins lie on the edge that faces
the core, mirrored about its centre line.

.. image:: plots/core.png

.. image:: plots/bias.png

.. image:: plots/feedback.png

11 Supply rejection
===================

The rejection of the supply is given as positive dB per volt of VDD, with
1 V of AC on VDD behind the supply's 0.1 Ohm, the source at VOCM and VOCM
quiet, at the production code (``benches/psrr.sp``). The curves below are the
output common mode at the five corners, from ``make datasheet`` on commit
782c8e2 with every block extracted (``signoff sim signoff/vanlin.toml psrr
--corner CORNER --samples 0``).

.. image:: plots/psrr.png

The table below gives the three rows of the project's own on this bench and
the rejection at 100 kHz, the worst over the five corners, from ``signoff sim
signoff/vanlin.toml psrr`` with 8 mismatch samples at each corner on the same
commit (vanlin runs outside CI, section 17.2).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Nominal, worst
     - 8 samples, worst
   * - Output common mode, 100 kHz
     - not a row
     - 40.1 dB (ss_hot)
     - 39.3 dB (ss_hot)
   * - Output common mode, 1 MHz
     - 30 dB or more
     - 31.2 dB (ff_hot)
     - 30.7 dB (ff_hot)
   * - Output common mode, 10 MHz
     - 20 dB or more
     - 27.3 dB (ff_hot)
     - 26.9 dB (ff_hot)
   * - Differential output, 100 kHz
     - not a row
     - 115.8 dB (ss_cold)
     - 70.1 dB (ss_hot)
   * - Differential output, 1 MHz
     - 50 dB or more
     - 93.5 dB (ss_cold)
     - 65.4 dB (ff_cold)
   * - Differential output, 10 MHz
     - not a row
     - 75.5 dB (ss_cold)
     - 62.5 dB (ff_hot)

Every current source of the core takes its gate through an RC filter held to
the rail of its own source: M3 and the top sources at about 400 kHz, the
CMFB's split tails at about 150 kHz and the folding sinks at about 300 kHz.
What the reference currents still carry at 1 MHz reaches the output common
mode through the top sources and the CMFB's tails in opposite senses, and
the two cancel to within about 10 %.

A 100 mV supply step with a 10 ns edge during the full-scale 10 MHz tone
moves the period mean of the output common mode by 1.8 mV at most at tt,
ss_cold and ff_hot, with direct excursions of +3.2 mV and -5.8 mV at most
including the tone's common-mode ripple, and leaves the tone's amplitude
within 0.0001 dB. The differential output departs from the tone by 0.30 mV
at most (``make disturb``, vanlin runs outside CI, section 17.6).


12 Power-down
=============

PD at VDD level turns every current of vanlin off: the bias core, the
start-up, which is held so that it cannot restart the core, the trim DAC, the
output mirrors, and so every current of the core and the CMFB. No gate is
driven from PD directly. An rhigh divider from PD to VSS makes the clamp
lines, and its 1 MOhm pulls an open pin to VSS with every current off, so an
open PD reads as "run". While down, the outputs rest at the source's common
mode through the feedback network, with M4 and M5 off, and an open trim pin
is held low. Wake-up bypasses across the gate filters of the core let their
caps charge at the diodes' pace for 1 us to 3 us after PD falls.

The table below gives the power-down figures at the five corners, from the
powerdown bench of the clean-clone CI run on commit 6fb3cf9 (every block
extracted). The supply current while down is the mean over the last 4 us of
an 8 us pulse of PD, the wake-up ends when the output common mode is within
20 mV of VOCM and the supply current within 5 % of its final value, and each
figure is the worst of the production code and codes 0 and 15.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current while down
     - Turn-off
     - Wake-up
   * - tt
     - 0.30 uA
     - 0.38 us
     - 1.95 us
   * - ss_cold
     - 0.16 uA
     - 0.60 us
     - 3.38 us
   * - ss_hot
     - 0.29 uA
     - 0.54 us
     - 2.82 us
   * - ff_cold
     - 0.35 uA
     - 0.29 us
     - 1.45 us
   * - ff_hot
     - 0.50 uA
     - 0.38 us
     - 1.41 us

The rows of the project's own hold the supply current while down to 1 uA at
tt and 10 uA at ff_hot, the wake-up to 5 us and the turn-off to 1 us at every
corner. The pin and the other cases are given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Source
   * - PD level that turns the circuit off (supply under 10 uA)
     - 1.04 V (ff_hot) to 1.41 V (ss_cold)
     - schematic, slow ramp, runs outside CI, section 19.2
   * - PD level that wakes it (supply above 1 mA)
     - 0.48 V (ff_hot) to 0.55 V (tt)
     - schematic, slow ramp, section 19.2
   * - PD pull-down
     - 1 MOhm of rhigh, about 3 uA from a pin at 3.3 V
     - schematic
   * - PD held high through a 10 us supply ramp, then released
     - running, wake-up 1.40 us to 3.52 us
     - extracted, ``make pd-cases``, section 19.3
   * - PD pulse of 1 us while running
     - running, wake-up 1.27 us to 3.14 us
     - extracted, ``make pd-cases``, section 19.3
   * - HD3 of a full-scale tone, record from 5 us after PD falls
     - -96.6 dBc (ss_cold) to -109.9 dBc (tt)
     - schematic, tt, ss_cold and ff_hot, section 19.5
   * - Largest gate voltage while powered down, 3.6 V
     - 3.21 V
     - schematic, section 19.4
   * - Largest gate voltage during a wake-up, 3.6 V
     - 3.55 V, M5, above the 3.3 V of the design rules (open)
     - extracted, ``make pd-cases``, section 19.3
   * - Largest gate voltage while running, 3.6 V
     - XWS in the bias generator, gate to drain: almost VDD, above the 3.3 V
       of the design rules at the fast corners (open)
     - no figure from the project's runs; PDS at VDD holds XWS off, and
       only leakage sets WKN, its drain, well below a diode drop

PD should be driven to within 0.3 V of a rail. It may be high while the
supply ramps up, and the part comes up powered down.

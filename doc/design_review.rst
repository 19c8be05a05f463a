.. ------------------------------------------------------------------------------
.. design_review.rst    review findings of the vanlin plan
.. ------------------------------------------------------------------------------

==============================
vanlin design review findings
==============================

1 Findings
==========

The plan was reviewed before design work by reading it against the
specification and working concrete cases by hand. A second reading added
DR11 to DR13. DR14 to DR20 were found by simulating and reading the first
transistor cut, DR21 to DR26 by reading and simulating the drawn core and
the model, and DR27 to DR32 by reading and simulating the three drawn blocks
together. The table below keeps each failing case, its severity, the fix
that the design carries, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A cascode buffer of 0.4 mA (gm_c near 5 mS) with 0.8 pF on the folding
       node puts its pole at 274 MHz, under the 318 MHz crossover, which
       leaves 45 deg and 2 dB at tt.
     - high
     - The cascode carries 1.0 mA a side, and the output node load is taken
       as 3.3 pF. Gain-margin rows of 6 dB hold both loops.
     - Rows pm_dm and gm_dm (bench loop_dm) at every corner, and the 20 mV
       differential step at ff_cold and ss_hot (vanlin runs outside CI,
       section 7).
   * - DR2
     - A sink and a cascode that each keep 0.3 V above saturation need about
       0.9 V, more than the 0.82 V gate of M4 at ff_hot.
     - medium
     - The low-swing sink and cascode keep 0.1 V, and the cascode gate is a
       replica of the Vgs of M4. The phasor model carries their drain
       nonlinearity.
     - Bench op prints both margins, run at the five corners (vanlin runs
       outside CI, section 1). Row hd3 at ff_hot. Row model_agreement at tt,
       whose model lists the sinks' and cascodes' terms (vanlin runs outside
       CI, section 11).
   * - DR3
     - A strong-inversion constant-gm bias drops the output stage to 0.665
       of its current at -40 C, and HD3 reaches -70.5 dBc before mismatch.
     - high
     - The bias core runs in weak inversion, and the output stage carries
       2.5 mA a side.
     - Benches hd3 and op at ss_cold (vanlin runs outside CI, sections 1
       and 9.2), row hd3 at every corner.
   * - DR4
     - Five times the signal current in the output stage at -40 C with a
       constant-gm drift needs 35 mW at tt.
     - high
     - The weak-inversion core halves the cold drop, and the budget is
       8.9 mA (29.4 mW).
     - Row power at tt, bench op at ss_cold and ff_hot.
   * - DR5
     - With 5 deg of planned margin, the common-mode loop falls to 44 deg at
       ff_cold.
     - medium
     - The loop is designed for 60 deg at tt with its own poles on rppd and
       MIM.
     - Rows pm_cm and gm_cm (bench loop_cm) at every corner.
   * - DR6
     - A constant-gm spread of 0.74 to 1.37 with a linear 4-bit law steps
       6.4 % and leaves 3.2 % after trim.
     - medium
     - The weak-inversion core narrows the spread, and the law covers 0.8 to
       1.25 in steps of 3 % or less, with code 8 at the target at tt.
     - Rows bias_trim and bias_trim_mismatch (bench trim), and the
       crossings ss with res bcs and ff with res wcs at 3.0 V and 3.6 V
       (vanlin runs outside CI, section 9.3).
   * - DR7
     - About fourteen whole-circuit transients at 3 CPU-minutes each fill most
       of the 30-minute CI budget, and a transient from a supply ramp costs
       seven times as much.
     - medium
     - Bench hd3 starts from its operating point with a fixed largest step
       and fixed tolerances.
     - The FFT floor test on a linear network in the Python tests, one timed
       hd3 run at ss_cold on the schematic, and one at tt on the extracted
       core (vanlin runs outside CI, sections 8 and 9.2). The extracted core
       is simulated with its parallel fingers merged, which keeps the
       extracted runs near the schematic's CPU time. The model bench, with
       its own transient, took 76 CPU-seconds at tt (section 11).
   * - DR8
     - At ss_cold during the supply ramp the outputs can rise to VDD and hold
       there with the pair and the CMFB cut off.
     - high
     - The fixed part of each folding sink carries less than its top source,
       every bench checks the operating state before it prints a figure, and
       the start-up figure ends at the last excursion.
     - Row startup at every corner, the planted fault that swaps the CMFB
       inputs, a 1 us ramp and a start from OUTP = OUTN = VDD (vanlin runs
       outside CI, section 9.4), and the slow ramps of DR15.
   * - DR9
     - Trim-pin inverters or rail-driven switches put 3.6 V across a gate
       rated at 3.3 V at the ff corners.
     - medium
     - No gate is driven rail to rail. Trim switches have their sources at
       least 0.3 V from their rail and a long channel.
     - Bench op prints the largest gate-source voltage at every corner, and
       bench stress the largest gate-source and gate-drain voltages of every
       transistor of the whole circuit at codes 0 and 15, 3.0 V and 3.6 V
       (vanlin runs outside CI, section 7).
   * - DR10
     - A kit MIM as the ADC load follows the cap corner and reads the
       margins high at ff.
     - low
     - Every bench loads each output with a fixed 2 pF.
     - Every bench, and hd3 and loop_dm at ff_cold with 2.2 pF (vanlin runs
       outside CI, section 7).
   * - DR11
     - On the drawn core the common-mode loop stays closed inside the core,
       so probes at the outputs measure the wrong loop or none.
     - high
     - The core brings out the CMFB output (VCMO) and the sink input (VCMI)
       as two pins, joined only in the top level.
     - Bench loop_cm breaks the loop between VCMO and VCMI.
   * - DR12
     - Corner rows at code 1000 judge a state that no trimmed part ships in,
       and a fast cold part can read -67 dBc while it ships above -66 dBc.
     - medium
     - Every whole-circuit bench first applies the code that the production
       trim picks for its corner or sample at 27 C and 3.3 V.
     - Every whole-circuit bench prints the code that it applied.
   * - DR13
     - The start-up figure watched only the output common mode, which the
       feedback network holds near VOCM before the bias has settled.
     - medium
     - The start-up figure is the later of the last common-mode excursion
       over 20 mV and the last tail-current excursion over 5 %.
     - Row startup at every corner.
   * - DR14
     - The broken common-mode loop started at +180 deg at DC and crossed
       -180 deg again at 17 MHz to 20 MHz with only 5.7 dB to 6.7 dB of
       loop gain, below its 70 MHz to 82 MHz crossover. A 20 mV VOCM step
       overshot by 45 % to 62 % and rang at 18 MHz, while gm_cm read only the
       upper phase crossing (about 15 dB).
     - high
     - M5 has a gate line of its own (biasp5), so the output common mode no
       longer reaches the top sources and the tail through the Cgd of M5. A
       small copy of M4 on the mid-point of 50 kOhm across the M4 gates loads
       the first-stage common mode alone, which breaks the positive loop
       through the tail's drain conductance. The margin measurement takes
       every crossing of -180 deg, with the loop gain above or below unity,
       and prints the smallest.
     - Rows pm_cm and gm_cm (bench loop_cm) and pm_dm and gm_dm at every
       corner on the extracted core, the known loop gains of the Python
       tests, and the VOCM step at the five corners (vanlin runs outside
       CI, section 3).
   * - DR15
     - Supply ramps of 300 us and 1 ms at ss_cold stopped the simulator at
       1.8 V to 2.0 V of supply, with both outputs near VDD and no tail
       current.
     - high
     - Below about 2.5 V the tail M3 falls into triode, the input pair then
       passes the output common mode back in phase through the feedback
       network, and the output common mode runs in a limit cycle. The
       bias holds its output currents off until a replica of M3 and M1 on
       VOCM shows that the supply gives the tail headroom.
     - Row startup at every corner, and the 1 ms ramps at ss_cold and
       ss_hot and the 300 us ramp at ss_cold (make ramps, vanlin runs
       outside CI, section 4).
   * - DR16
     - The folding sinks keep 102 mV at ff_cold and the NMOS cascodes 104 mV
       at ff_hot, against the 100 mV rule, on the nominal circuit only.
     - medium
     - Under mismatch on the extracted core the sinks fell to 88 mV
       (ff_cold) and the cascodes to 90 mV (ff_hot). The sinks and their
       replica line were doubled in width, XRCAS lengthened to 33.5 um, and
       the CMFB degeneration doubled to keep the common-mode loop's phase
       (failure note: output-stack margins under mismatch).
     - Bench op with 8 mismatch samples at ff_cold and ff_hot (vanlin runs
       outside CI, section 2).
   * - DR17
     - The loop benches repeat the instances and wire loads of the top level
       by hand, and a change to the top level would leave them behind.
     - low
     - A Python test compares every instance and wire load of loop_dm and
       loop_cm with the top-level netlist, apart from the probes.
     - The bench wiring test in CI.
   * - DR18
     - On overload, or with VOCM at 0 V while the supply is up, the cascode
       current falls under the top source and the M4 gate is pulled to VDD
       (3.58 V at ff_hot), above the 3.3 V gate rule.
     - medium-high
     - The common-mode gate load of DR14 holds the M4 gates once the
       cascode current falls, so no clamp was added to the signal path.
       Under +14 dB of overload the gates swing 0.12 V to 2.92 V at most,
       and with VOCM at 0 V they sit at 1.22 V to 1.53 V. The largest gate
       voltage of any device is 3.28 V (M4N, gate to drain, overload at
       ff_hot), and recovery takes 88 ns at most.
     - Bench stress at ff_cold and ff_hot with +14 dB over full scale, and
       with VOCM at 0 V (make stress, vanlin runs outside CI, section 5).
   * - DR19
     - With VDD at 0 V and the trim pins at 3.6 V the trim switches see
       3.6 V from gate to source and drain, and an open trim pin gives an
       undefined code.
     - medium
     - The trim pins and IBTEST have an absolute maximum of VDD + 0.3 V,
       stated in the port table. Each trim pin has a 1 uA pull-down, a copy
       of the bias core's M1, so an open pin reads as 0.
     - Bench pins at tt, ss_cold and ff_hot (make pins, vanlin runs outside
       CI, section 6).
   * - DR20
     - Pins driven while VDD is off back-power the rail: 2.88 mA through the
       drain junction of XMOBC from the tester's 1.0 V on IBTEST and 1.10 mA
       through the drains of M5 from the source and VOCM.
     - low
     - 2 kOhm of rppd in series with IBTEST limits the tester's current and
       costs 0.1 V at 50 uA. The README states the currents that the source
       and VOCM push into an unpowered part.
     - Bench backpower at tt, ff_hot and ss_cold (make backpower, vanlin
       runs outside CI, section 6).
   * - DR21
     - With 30 mismatch samples of the whole circuit the output common mode
       lies 16 mV to 17 mV (sigma) from VOCM, with a worst sample of -35.7
       mV, and the datasheet gives no figure for it. The CMFB's split tails
       and output diodes pass their mismatch through the 40 kOhm
       degeneration.
     - medium
     - The offset bench measures both offsets, and the share of each device
       group was found with the other groups' mismatch turned off (the
       output diodes alone gave 18.1 mV of the 20.8 mV sigma at tt). In two redesigns the CMFB
       came to four times the current through four times the tails, pair
       and diode cascodes at a quarter of the degeneration, with output
       diodes of about eleven times the area and a larger AC-coupling cap,
       which keeps the loop gain at the crossover. The sigmas are now 3.9
       mV to 4.7 mV (common mode) and 4.2 mV to 4.6 mV (differential) at
       the four corners, pm_cm at least 66.9 deg and the VOCM step overshoot
       0.44 % at most (vanlin runs outside CI, section 13).
     - Rows vcm_error_sigma and offset_sigma of the offsets configuration
       (30 samples), loop_cm and vocm_step at the five corners (vanlin runs
       outside CI, section 13).
   * - DR22
     - Every operating point of the whole circuit converges only by gmin
       stepping, and in some samples gmin and source stepping both fail and
       ngspice falls back to a transient operating point, which can leave
       the bias core in a wrong state.
     - low
     - The long resistors of the drawn core were series pieces whose inner
       nodes reach only resistors and float at the start of the iteration.
       Every resistor of the core is now one device, and the bias
       generator's extraction is simulated with its fingers merged. No
       sample of the trim search falls back (30 samples at tt).
     - vanlin runs outside CI, section 12, and the configurations' runs.
   * - DR23
     - The vanlin configuration says that an empty core_netlist simulates
       Magic's own extraction, but the benches probe merged device names,
       so such a run stops.
     - low
     - The claim is dropped: the configuration says that the deck benches
       run on the merged netlist and the schematic. The split netlist,
       every finger its own instance and named after its schematic
       transistor, serves the sampled offsets, and the offset bench sums the
       tail's fingers by name, so it runs on every view.
     - The offsets configuration, and the offset bench's tests.
   * - DR24
     - The layout figure puts the 203 um x 358 um core into a landscape
       frame, where neither rows nor matched arrays can be read.
     - low
     - One portrait figure for each drawn block, drawn from its GDS with
       the rows that its script names.
     - vanlin datasheet, section 10, drawn by vanlin/datasheet.py.
   * - DR25
     - Start-up is on record at the slow corners only, and not with the
       bias generator drawn or at codes 0 and 15.
     - low
     - 10 us and 1 ms ramps at tt, ff_cold and ff_hot at codes 0 and 15 on
       the extracted blocks.
     - make ramps (vanlin runs outside CI, section 14).
   * - DR26
     - The merged netlist gives a device of many fingers one length and
       width draw, where Magic's own extraction averages one a finger, so
       it overstates the differential offset (15 mV against 3.4 mV sigma).
     - medium
     - The sampled offsets run on the split netlist, which keeps Magic's
       instances and so its statistics, and gives Magic's figures sample for
       sample. The merged netlists stay in the rows hd3_mismatch and
       bias_trim_mismatch. Run against the faithful netlists with 8 samples,
       they read HD3 2.4 dB, HD2 2.7 dB and the trim error 0.03 % worse.
     - The offsets configuration, and vanlin runs outside CI, sections 13
       and 15.
   * - DR27
     - The output common mode follows the supply above 100 kHz: -15.4 dB
       to -18.6 dB per volt of VDD at 1 MHz and -10.1 dB to -11.7 dB at
       10 MHz, and a 100 mV supply step under the tone moves it by about
       20 mV.
     - medium
     - Every current source of the core takes its gate through an RC
       filter held to the rail of its own source (M3 and the top sources,
       the CMFB's split tails and replica, the folding sinks), with drawn
       MIM caps. The output common mode rejects the supply by 30.7 dB or
       more at 1 MHz and 26.9 dB or more at 10 MHz at the five corners
       under 8 samples, and the differential output by 65.4 dB or more at
       1 MHz; the supply step moves the period mean by 1.8 mV at most.
     - Rows psrr_cm_1m, psrr_cm_10m and psrr_dm_1m (bench psrr), and
       ``make disturb`` and the shares by bias line (vanlin runs outside
       CI, section 17).
   * - DR28
     - A trim code changed while running moves the output common mode by
       about +200 mV and -70 mV and the tail by 17 %.
     - low
     - The gate filters of DR27 also smooth a code change: by one code at
       tt, ss_cold and ff_hot the common mode moves by 7.1 mV at most and
       the tail by 1.3 %, and settles to 1 mV in 2.9 us to 3.9 us. The
       datasheet states it (section 7).
     - ``make disturb`` (vanlin runs outside CI, section 17.7).
   * - DR29
     - VOCM has no internal DC path, so a pin left open or with only a
       decoupling capacitor floats.
     - low
     - The ports tables of the README and the datasheet say that VOCM must
       be driven, and what an open pin does: at tt the pin rose to 2.37 V,
       the supply detector held every bias current off and the outputs sat
       at the source's common mode; with only 100 nF both outputs sat at
       34 mV.
     - ``make disturb`` (vanlin runs outside CI, section 17.8).
   * - DR30
     - A patch leftover of the core's script is committed, and the
       datasheet's curves of sections 6 to 9 predate the present design.
     - low
     - The leftover is removed. The datasheet says that its curves of
       sections 6 to 9 were not rerun; they are to be rerun on the whole
       macro.
     - Not covered by a run; the curves stay as the datasheet describes.
   * - DR31
     - The offset rows of 5 mV over 30 samples sat at their budget, so a
       new draw of the same design could fail them.
     - medium
     - The folding sinks were lengthened and the CMFB scaled to 400 uA.
       Over 90 samples (the default draw and seeds 7 and 11) both sigmas
       are 3.64 mV or less at tt, ss_cold, ff_cold and ff_hot on the
       present design, against 4.39 mV to 5.17 mV before.
     - vanlin runs outside CI, sections 16 and 18, and the rows
       vcm_error_sigma and offset_sigma (offsets configuration).
   * - DR32
     - At 3.6 V, while running, XWS's gate sits almost VDD above its drain,
       over the 3.3 V rule at the fast corners; the documents named only
       M5's wake-up.
     - medium-high
     - None; stated as open.
     - Not covered by a run.

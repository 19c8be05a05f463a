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
DR11 to DR13. The table below keeps each failing case, its severity, the fix
that the design carries, and the test or run that covers it. "Pending" means
that the covering run is listed in the pending list of the sign-off
configuration and has not been made.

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
     - Rows pm_dm and gm_dm (bench loop_dm) at every corner. The small-step
       transient at ff_cold is pending.
   * - DR2
     - A sink and a cascode that each keep 0.3 V above saturation need about
       0.9 V, more than the 0.82 V gate of M4 at ff_hot.
     - medium
     - The low-swing sink and cascode keep 0.1 V, and the cascode gate is a
       replica of the Vgs of M4.
     - Bench op prints both margins, run at the five corners (vanlin runs
       outside CI, section 1). Row hd3 at ff_hot.
   * - DR3
     - A strong-inversion constant-gm bias drops the output stage to 0.665
       of its current at -40 C, and HD3 reaches -70.5 dBc before mismatch.
     - high
     - The bias core runs in weak inversion, and the output stage carries
       2.5 mA a side.
     - Benches hd3 and op at ss_cold (vanlin runs outside CI, sections 1
       and 2), row hd3 at every corner.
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
       (vanlin runs outside CI, section 3).
   * - DR7
     - About fourteen whole-circuit transients at 3 CPU-minutes each fill most
       of the 30-minute CI budget, and a transient from a supply ramp costs
       seven times as much.
     - medium
     - Bench hd3 starts from its operating point with a fixed largest step
       and fixed tolerances.
     - The FFT floor test on a linear network in the Python tests, and one
       timed hd3 run at ss_cold on the schematic (vanlin runs outside CI,
       section 2). The timed run on the extracted netlist is pending until
       the core is drawn.
   * - DR8
     - At ss_cold during the supply ramp the outputs can rise to VDD and hold
       there with the pair and the CMFB cut off.
     - high
     - The fixed part of each folding sink carries less than its top source,
       every bench checks the operating state before it prints a figure, and
       the start-up figure ends at the last excursion.
     - Row startup at every corner, the planted fault that swaps the CMFB
       inputs, a 1 us ramp and a start from OUTP = OUTN = VDD (vanlin runs
       outside CI, section 4). The 1 ms ramp at ss_cold stops the simulator
       and is open in the pending list.
   * - DR9
     - Trim-pin inverters or rail-driven switches put 3.6 V across a gate
       rated at 3.3 V at the ff corners.
     - medium
     - No gate is driven rail to rail. Trim switches have their sources at
       least 0.3 V from their rail and a long channel.
     - Bench op prints the largest gate-source voltage at every corner, and
       the bias block alone was run at codes 0 and 15 (vanlin runs outside
       CI, section 5). The whole circuit at codes 0 and 15 is pending.
   * - DR10
     - A kit MIM as the ADC load follows the cap corner and reads the
       margins high at ff.
     - low
     - Every bench loads each output with a fixed 2 pF.
     - Every bench. The crossing at ff_cold with 2.2 pF is pending.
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

VOCM step overshoot after the third CMFB scaling
================================================

1 Failure
---------

The first core drawn for the 90-sample offsets (attempt 1 in vanlin runs outside CI, section 16) overshot a 20 mV VOCM step by 19.1 % at ff_cold, 16.4 % at ff_hot and 9.7 % at tt on the extracted core (``signoff sim signoff/vanlin.toml vocm_step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``, folder ``build/att/a1_loops``), against 10 %. The common-mode loop itself read 62.9 deg at ff_cold, and the design before it overshot by 0.5 % or less.

2 Cause
-------

The overshoot was a fast peak 4 ns after the edge, not a ringing of the whole loop. On the schematic at ff_cold the output common mode reached 24.1 mV of the 20 mV step at 4.5 ns, fell to 17.8 mV at 15 ns and crept to its final value through the AC-coupled diode within 400 ns.

Attempt 1 had doubled the CMFB pair to 320 um and kept the feed-forward caps XCFP and XCFN at 10 um square, so the pair's gate capacitance divided the sensed common mode down near the crossover. loop_cm breaks the loop behind the sense and saw that sag as extra phase. A step on VOCM enters at the other gate of the pair, which nothing divides down, and so met the full gain of the amplifier above the crossover. XCDEG at 24.5 um square had also moved the lead's zero to about 35 MHz, well below the 95 MHz crossover, and the closed-loop response from VOCM carries that zero.

3 Fix
-----

XCFP and XCFN grew with the pair to 14.14 um square, and XCDEG went back to 20.6 um square, which puts the zero near 50 MHz as in the design before. On the schematic at ff_cold the overshoot fell to 3.9 % and pm_cm rose from 64.9 deg to 71.4 deg. On the extracted core of attempt 2 the overshoot is 0.51 % or less and pm_cm 71.2 deg or more at the five corners (folder ``build/att/a2_loops``). Trials that spent this phase margin on a smaller XCDA, longer CMFB sinks or longer output diodes brought the overshoot back to 9 % to 16 % at ff_cold, so none was kept.

margins synthetic: a loop gain set from its poles and zeros in .control
* ------------------------------------------------------------------------------
* margins_synthetic.sp    known loop gains for margins.inc
* ------------------------------------------------------------------------------
* The test writes the loop gain over the line that sets t, and runs the deck
* with margins.inc beside it. The sweep is that of loop_dm and loop_cm.

VIN  in  0  AC 1
RIN  in  0  1k

.control
set num_threads=1
ac dec 40 1k 100g
let s = j(2 * pi * real(frequency))
let t = 100 / ((1 + s / 6.283185e6) * (1 + s / 1.884956e9) * (1 + s / 6.283185e9))
.endc

.include margins.inc

.end

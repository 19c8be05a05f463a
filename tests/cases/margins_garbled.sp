margins garbled: a loop gain with one point that is not a number
* ------------------------------------------------------------------------------
* margins_garbled.sp    margins.inc on a loop gain holding NaN
* ------------------------------------------------------------------------------

VIN  in  0  AC 1
RIN  in  0  1k

.control
set num_threads=1
ac dec 40 1k 100g
let s = j(2 * pi * real(frequency))
let t = 100 / ((1 + s / 6.283185e6) * (1 + s / 1.884956e9) * (1 + s / 6.283185e9))
let huge = 1e300 * 1e300
let t[100] = huge - huge
.endc

.include margins.inc

.end

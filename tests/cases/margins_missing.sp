margins missing: the AC run leaves no loop gain
* ------------------------------------------------------------------------------
* margins_missing.sp    margins.inc without the vector t
* ------------------------------------------------------------------------------

VIN  in  0  AC 1
RIN  in  0  1k

.control
set num_threads=1
ac dec 40 1k 100g
let gain = v(in)
.endc

.include margins.inc

.end

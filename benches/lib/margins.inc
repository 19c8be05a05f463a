* ------------------------------------------------------------------------------
* margins.inc    phase and gain margin of a loop gain
* ------------------------------------------------------------------------------
* Include after the bench's own .control block, which leaves the loop gain as
* the vector t of the current AC plot.
*
* The unwrapped phase may start at +180 degrees (the common-mode loop, where
* the tail's drain conductance makes the broken loop latch at DC), so both
* margins are taken against the -180 degree line just below the crossover.

.control
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac ugf  when tdb = 0 fall = 1
meas ac phu  find tph at = ugf

let turns  = floor(phu / 360) + 1
let pm_deg = 180 + phu - 360 * turns
let p180   = 360 * turns - 180
meas ac f180 when tph = $&p180 fall = 1 from = $&ugf
meas ac t180 find tdb at = f180

let gm_db   = -t180
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "ugf_mhz = $&ugf_mhz"
.endc

* ------------------------------------------------------------------------------
* trim.inc    production trim code for whole-circuit benches
* ------------------------------------------------------------------------------
* Include after drive.inc and before the bench's own .control block.
*
* The tester's rule of vanlin.trim is applied here: at 27 C and VDD = 3.3 V
* with IBTEST held at 1.0 V, every code is measured and the code nearest
* 50 uA is kept, the lower code winning a tie. The scan runs upwards and a
* code replaces the best one only when its error is strictly smaller.
*
* The closing alterparam and reset put back the corner's supply, the
* corner's temperature and VTEST = 0, and leave the code in the param code,
* so later resets of the bench keep it.

.control
set num_threads=1

* trim condition
let trim_supply = @vdd[dc]
set trim_corner_vdd = "$&trim_supply"
set trim_best_code = 0
set trim_best_error = 1
option temp = 27
alter vdd dc = 3.3
alter vtest dc = 1.0

* scan every code
foreach trim_code_now 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let trim_level3 = 3.3 * floor($trim_code_now / 8)
  let trim_level2 = 3.3 * (floor($trim_code_now / 4) - 2 * floor($trim_code_now / 8))
  let trim_level1 = 3.3 * (floor($trim_code_now / 2) - 2 * floor($trim_code_now / 4))
  let trim_level0 = 3.3 * ($trim_code_now - 2 * floor($trim_code_now / 2))
  alter vtrim3 dc = $&trim_level3
  alter vtrim2 dc = $&trim_level2
  alter vtrim1 dc = $&trim_level1
  alter vtrim0 dc = $&trim_level0
  op
  let trim_error = abs(i(vtest) - 50e-6)
  if trim_error < $trim_best_error
    set trim_best_error = "$&trim_error"
    set trim_best_code = $trim_code_now
  end
end

* A core that never started leaves every code far from 50 uA. The run then
* stops with an ngspice error and exit status 1, so it can never pass.
if $trim_best_error > 10e-6
  echo "Error: trim found no code within 10 uA of 50 uA, bias core not started"
  quit 1
end

* fixed code of a crossing run
let trim_fixed_code = @vfixed[dc]
if trim_fixed_code >= 0
  set trim_best_code = "$&trim_fixed_code"
  echo "Note: trim code fixed at $trim_best_code by the run, not picked by the production rule"
end

* corner restored, code kept
alterparam vdd = $trim_corner_vdd
alterparam code = $trim_best_code
reset
echo "trim_code = $trim_best_code"
.endc

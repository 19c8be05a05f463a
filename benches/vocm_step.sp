vanlin vocm_step: 20 mV step on VOCM, output common-mode overshoot and settling
* ------------------------------------------------------------------------------
* vocm_step.sp    common-mode step response from the VOCM pin
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* ------------------------------------------------------------------------------
* Source at the common mode, no signal
* ------------------------------------------------------------------------------

VCM  srccm 0     {vocm}
RSP  srccm inp   50
RSN  srccm inn   50

* ------------------------------------------------------------------------------
* Circuit and ADC load
* ------------------------------------------------------------------------------

Xdut inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd 0 vanlin

CLP  outp  0     {cload}
CLN  outn  0     {cload}

* ------------------------------------------------------------------------------
* Step and transient
* ------------------------------------------------------------------------------
* The VOCM source of drive.inc steps by 20 mV with a 1 ns edge at 200 ns and
* reaches the pin through its 1 kOhm. The run lasts 3 us, because the CMFB's
* low-frequency boost leaves a slow tail after the fast edge.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
let step_low  = @vocmsrc[dc]
let step_high = step_low + 0.02
alter @vocmsrc[pwl] = [ 0 $&step_low 200n $&step_low 201n $&step_high ]

save v(outp) v(outn) v(vocm) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 0.1n 3u 0 0.2n
rusage time

let outcm = (v(outp) + v(outn)) / 2
let tail  = @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]

* operating state before the step and after it
meas tran before   avg outcm   from = 100n to = 200n
meas tran vocm_low avg v(vocm) from = 100n to = 200n
meas tran after    avg outcm   from = 2.8u to = 3u
meas tran vocm_up  avg v(vocm) from = 2.8u to = 3u
meas tran tail_end avg tail    from = 2.8u to = 3u
let tail_ma = 1e3 * tail_end
echo "tail_ma = $&tail_ma"
let state = abs(before - vocm_low) lt 0.05 and abs(after - vocm_up) lt 0.05 and abs(tail_end / 1.2e-3 - 1) lt 0.3
if state = 0
  echo "state_ok = 0"
  quit
end
echo "state_ok = 1"

* ------------------------------------------------------------------------------
* Overshoot and 1 % settling
* ------------------------------------------------------------------------------
* Settling runs from the start of the edge to the last time that the output
* common mode lies more than 1 % of its own step from its final value. Where
* the last sample is still off, that sample is the last excursion.

let rise = after - before
let rise_mv = 1e3 * rise
echo "rise_mv = $&rise_mv"
meas tran peak max outcm from = 200n to = 3u
let overshoot_pct = 100 * (peak - after) / rise
echo "overshoot_pct = $&overshoot_pct"

let error_part = abs(outcm - after) / abs(rise)
let last = length(time) - 1
if error_part[last] > 0.01
  let settled = time[last]
else
  meas tran settle_crossing when error_part = 0.01 cross = last
  let settled = settle_crossing
end
let settle_ns = 1e9 * (settled - 200n)
echo "settle_ns = $&settle_ns"
.endc

.end

vanlin ramp: slow supply ramp, settling of bias and output common mode
* ------------------------------------------------------------------------------
* ramp.sp    power-up from a slow supply ramp
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p
.param ramp = 1m

* ramp time, read back by the control block
VRAMP rampref 0 {ramp}
RRAMP rampref 0 1

* ------------------------------------------------------------------------------
* Source at the common mode, no signal
* ------------------------------------------------------------------------------

VCM  srccm 0     {vocm}
VSP  srcp  srccm 0
VSN  srccm srcn  0
RSP  srcp  inp   50
RSN  srcn  inn   50

* ------------------------------------------------------------------------------
* Circuit and ADC load
* ------------------------------------------------------------------------------

Xdut inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd 0 vanlin

CLP  outp  0     {cload}
CLN  outn  0     {cload}

* ------------------------------------------------------------------------------
* Ramp and transient
* ------------------------------------------------------------------------------
* Supply and trim drivers ramp together, VOCM and the source stand at their
* level from the start. The run goes on 200 us past the ramp, and the final
* state is read over its last 10 us.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
let ramp_time    = @vramp[dc]
let stop_time    = ramp_time + 200e-6
let final_from   = stop_time - 10e-6
let supply_level = @vdd[dc]
let trim3_level  = @vtrim3[dc]
let trim2_level  = @vtrim2[dc]
let trim1_level  = @vtrim1[dc]
let trim0_level  = @vtrim0[dc]
alter @vdd[pwl]    = [ 0 0 $&ramp_time $&supply_level ]
alter @vtrim3[pwl] = [ 0 0 $&ramp_time $&trim3_level ]
alter @vtrim2[pwl] = [ 0 0 $&ramp_time $&trim2_level ]
alter @vtrim1[pwl] = [ 0 0 $&ramp_time $&trim1_level ]
alter @vtrim0[pwl] = [ 0 0 $&ramp_time $&trim0_level ]

* The transient opens a new plot, so the times go on as variables.
set ramp_s   = "$&ramp_time"
set stop_s   = "$&stop_time"
set final_s  = "$&final_from"
set supply_v = "$&supply_level"

save v(outp) v(outn) v(vocm) v(vdd) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 10n $stop_s 0 10n
rusage time

* final state
let tail = abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
let common_error = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran tail_final avg tail from=$final_s to=$stop_s
meas tran common_final avg common_error from=$final_s to=$stop_s
meas tran common_max max common_error from=$final_s to=$stop_s
meas tran common_min min common_error from=$final_s to=$stop_s
let vcm_error_mv = 1e3 * common_final
let vcm_ripple_mv = 1e3 * (common_max - common_min)
let tail_ma = 1e3 * tail_final
print vcm_error_mv
print vcm_ripple_mv
print tail_ma

* last excursions past 20 mV and 5 %
* Where the last sample is still off, that sample is the last excursion.
let common_off = abs(common_error)
let tail_off = abs(tail / tail_final - 1)
let last = length(time) - 1
if common_off[last] > 0.02
  let common_last = time[last]
else
  meas tran common_settled when common_off=0.02 fall=last
  let common_last = common_settled
end
if tail_off[last] > 0.05
  let tail_last = time[last]
else
  meas tran tail_settled when tail_off=0.05 fall=last
  let tail_last = tail_settled
end

* Entries into the 20 mV band from outside over the whole run. A clean start
* makes one or two, a common-mode limit cycle hundreds.
let outside = common_off gt 0.02
let entries = length(time) * mean(outside[0,last-1] gt outside[1,last])
print entries

* settling time and the supply it was reached at
if abs(vcm_error_mv) < 50 & abs(tail_ma / 1.2 - 1) < 0.3
  if common_last > tail_last
    let settle_time = common_last
  else
    let settle_time = tail_last
  end
  let settle_us = 1e6 * settle_time
  let settle_vdd = $supply_v * settle_time / $ramp_s
  if settle_time > $ramp_s
    let settle_vdd = $supply_v
  end
  print settle_us
  print settle_vdd
else
  echo operating state out of range, no figures
end
.endc

.end

vanlin startup: 10 us supply ramp, settling of bias and output common mode
* ------------------------------------------------------------------------------
* startup.sp    power-up from a 10 us supply ramp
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
* The supply and the trim drivers of drive.inc are turned into 10 us ramps
* here, each to its own level, so that the trim pins never lead the supply.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
let supply_level = @vdd[dc]
let trim3_level  = @vtrim3[dc]
let trim2_level  = @vtrim2[dc]
let trim1_level  = @vtrim1[dc]
let trim0_level  = @vtrim0[dc]
alter @vdd[pwl]    = [ 0 0 10u $&supply_level ]
alter @vtrim3[pwl] = [ 0 0 10u $&trim3_level ]
alter @vtrim2[pwl] = [ 0 0 10u $&trim2_level ]
alter @vtrim1[pwl] = [ 0 0 10u $&trim1_level ]
alter @vtrim0[pwl] = [ 0 0 10u $&trim0_level ]

save v(outp) v(outn) v(vocm) v(vdd) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 10n 40u 0 10n
rusage time

* final state over the last 5 us
let tail = abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
let common_error = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran tail_final avg tail from=35u to=40u
meas tran common_final avg common_error from=35u to=40u
let vcm_error_mv = 1e3 * common_final
let tail_ma = 1e3 * tail_final
print vcm_error_mv
print tail_ma

* last excursions past 20 mV and 5 %
* Where the last sample is still off, that sample is the last excursion, and
* the crossing before it would read far too early.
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

if abs(vcm_error_mv) < 50 & abs(tail_ma / 1.2 - 1) < 0.3
  if common_last > tail_last
    let settle_us = 1e6 * common_last
  else
    let settle_us = 1e6 * tail_last
  end
  print settle_us
else
  echo operating state out of range, no figures
end
.endc

.end

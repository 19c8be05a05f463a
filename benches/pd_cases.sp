vanlin pd_cases: PD held through the supply ramp, then a 1 us PD pulse
* ------------------------------------------------------------------------------
* pd_cases.sp    power-down through the supply ramp and a short pulse
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc
.include benches/lib/stress_save.inc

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
* Sequence and transient
* ------------------------------------------------------------------------------
* The supply and the trim pins ramp in 10 us with PD at the supply. PD falls
* at 20 us, and a 1 us pulse follows at 30 us, with 10 ns edges. Each wake-up
* ends at the last excursion of the output common mode past 20 mV or of the
* supply current past 5 % of its mean over 37 us to 40 us.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
let supply_level = @vdd[dc]
set supply_level = "$&supply_level"
let trim3_level  = @vtrim3[dc]
let trim2_level  = @vtrim2[dc]
let trim1_level  = @vtrim1[dc]
let trim0_level  = @vtrim0[dc]
alter @vdd[pwl]    = [ 0 0 10u $supply_level ]
alter @vtrim3[pwl] = [ 0 0 10u $&trim3_level ]
alter @vtrim2[pwl] = [ 0 0 10u $&trim2_level ]
alter @vtrim1[pwl] = [ 0 0 10u $&trim1_level ]
alter @vtrim0[pwl] = [ 0 0 10u $&trim0_level ]
alter @vpd[pwl]    = [ 0 0 10u $supply_level 20u $supply_level 20.01u 0 30u 0 30.01u $supply_level 31u $supply_level 31.01u 0 ]

save v(outp) v(outn) v(vocm) i(vdd) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 10n 40u 0 10n
rusage time

let supply = -i(vdd)
let tail = abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
let common_error = (v(outp) + v(outn)) / 2 - v(vocm)

* held down after the ramp, running at the end
meas tran held_current avg supply from=15u to=20u
meas tran supply_final avg supply from=37u to=40u
meas tran tail_final avg tail from=37u to=40u
meas tran common_final avg common_error from=37u to=40u
let held_ua = 1e6 * held_current
let tail_ma = 1e3 * tail_final
let vcm_error_mv = 1e3 * common_final
print held_ua
print tail_ma
print vcm_error_mv

* wake-ups after the release and after the pulse
let common_off = abs(common_error)
let supply_off = abs(supply / supply_final - 1)
meas tran release_common when common_off=0.02 fall=last from=20u to=30u
meas tran release_supply when supply_off=0.05 fall=last from=20u to=30u
meas tran pulse_common when common_off=0.02 fall=last from=31u to=40u
meas tran pulse_supply when supply_off=0.05 fall=last from=31u to=40u
meas tran common_at_pulse find common_off at=30u
meas tran supply_at_pulse find supply_off at=30u
let last = length(time) - 1

* A fixed code scales the tail by the DAC's 32 + code units against code 8,
* on top of the corner's own drift of up to 22 %, so its runs allow 50 %.
let tail_expected = 1.2
let tail_range = 0.3
let fixed_code = @vfixed[dc]
if fixed_code >= 0
  let tail_expected = 1.2 * (32 + fixed_code) / 40
  let tail_range = 0.5
end
let state_ok = 0
if abs(vcm_error_mv) < 20 & abs(tail_ma / tail_expected - 1) < tail_range & common_off[last] < 0.02 & supply_off[last] < 0.05 & common_at_pulse < 0.02 & supply_at_pulse < 0.05
  let state_ok = 1
  let release_us = 1e6 * (release_common - 20.005e-6)
  if release_supply > release_common
    let release_us = 1e6 * (release_supply - 20.005e-6)
  end
  let pulse_us = 1e6 * (pulse_common - 31.005e-6)
  if pulse_supply > pulse_common
    let pulse_us = 1e6 * (pulse_supply - 31.005e-6)
  end
  print release_us
  print pulse_us
else
  echo "operating state out of range at the pulse or at the end, no wake-up figures"
end
print state_ok
.endc

.include benches/lib/stress_gates.inc

.end

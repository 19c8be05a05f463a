vanlin vocm_open: VOCM pin left open through a supply ramp, resting state
* ------------------------------------------------------------------------------
* vocm_open.sp    power-up with the VOCM pin undriven
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* decoupling on the pin, none by default
.param vocm_cap = 0
CVOCM vocm 0 {vocm_cap}

* ------------------------------------------------------------------------------
* Source at the corner's common mode, no signal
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
* Open pin, ramp and transient
* ------------------------------------------------------------------------------
* The trim scan runs with VOCM driven, as on the tester. The pin is then
* opened by raising its 1 kOhm to 1 TOhm with the driver at 0 V, so that it
* starts discharged and is moved only by what couples into it over the run.
* Supply and trim drivers ramp together over 10 us, and the run goes on to
* 200 us. The operating state that the other benches require is expected to
* fail here, so state_ok is printed as a figure and the run goes on.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
alter vocmsrc dc = 0
alter rocm = 1e12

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

save v(outp) v(outn) v(vocm) v(xdut.xbias.kick) v(xdut.xbias.hold)
+ @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 10n 200u 0 10n
rusage time

* Every figure is taken from vectors on a 10 ns grid, with no meas, so that
* no figure can stand on a failed measure.
linearize
let last  = length(time) - 1
let outcm = (v(outp) + v(outn)) / 2
let tail  = abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])

* end of the ramp, and the last 10 us
let ramp_end  = 1000
let rest_from = last - 1000
let rest_to   = last

* ------------------------------------------------------------------------------
* VOCM over the run
* ------------------------------------------------------------------------------
* The drift is the change over the last 100 us of the run.

let vocm_min_v    = vecmin(v(vocm))
let vocm_max_v    = vecmax(v(vocm))
let vocm_ramp_v   = v(vocm)[ramp_end]
let vocm_end_v    = mean(v(vocm)[rest_from, rest_to])
let vocm_drift_mv = 1e3 * (v(vocm)[last] - v(vocm)[last - 10000])
echo "vocm_min_v = $&vocm_min_v"
echo "vocm_max_v = $&vocm_max_v"
echo "vocm_ramp_v = $&vocm_ramp_v"
echo "vocm_end_v = $&vocm_end_v"
echo "vocm_drift_mv = $&vocm_drift_mv"

* ------------------------------------------------------------------------------
* Resting state over the last 10 us
* ------------------------------------------------------------------------------
* The common-mode swing over that window shows a relaxation cycle, should the
* loop have lost its reference.

let outp_end_v     = mean(v(outp)[rest_from, rest_to])
let outn_end_v     = mean(v(outn)[rest_from, rest_to])
let outcm_end_v    = mean(outcm[rest_from, rest_to])
let outcm_swing_mv = 1e3 * (vecmax(outcm[rest_from, rest_to]) - vecmin(outcm[rest_from, rest_to]))
let vd_end_mv      = 1e3 * (outp_end_v - outn_end_v)
let cm_error_mv    = 1e3 * (outcm_end_v - vocm_end_v)
let tail_end_ma    = 1e3 * mean(tail[rest_from, rest_to])
let kick_end_mv    = 1e3 * mean(v(xdut.xbias.kick)[rest_from, rest_to])
let hold_end_mv    = 1e3 * mean(v(xdut.xbias.hold)[rest_from, rest_to])
echo "outp_end_v = $&outp_end_v"
echo "outn_end_v = $&outn_end_v"
echo "outcm_end_v = $&outcm_end_v"
echo "outcm_swing_mv = $&outcm_swing_mv"
echo "vd_end_mv = $&vd_end_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "tail_end_ma = $&tail_end_ma"
echo "kick_end_mv = $&kick_end_mv"
echo "hold_end_mv = $&hold_end_mv"

* usual state, and the common mode against the source common mode
let vocm_meant = @vcm[dc]
let state_ok   = abs(cm_error_mv) lt 50 and abs(tail_end_ma / 1.2 - 1) lt 0.3
+ and abs(outcm_end_v - vocm_meant) lt 0.05
echo "state_ok = $&state_ok"
.endc

.end

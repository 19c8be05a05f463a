vanlin supply_step: supply step during the full-scale tone, output disturbance
* ------------------------------------------------------------------------------
* supply_step.sp    supply step under the full-scale tone
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

.param freq  = 10meg
.param vppd  = 1.6
.csparam tone_hz = {freq}

* supply step, read back by the control block
.param supply_step = 0.1
VSTEP stepref 0 {supply_step}
RSTEP stepref 0 1

* length of the run in us, for the slow settling behind the gate filters
.param stop_us = 4
VSTOP stopref 0 {stop_us}
RSTOP stopref 0 1

* ------------------------------------------------------------------------------
* Source, 100 Ohm differential, vppd / 4 peak on each side
* ------------------------------------------------------------------------------

VCM  srccm 0     {vocm}
VSP  srcp  srccm SIN(0 {vppd/4} {freq})
VSN  srccm srcn  SIN(0 {vppd/4} {freq})
RSP  srcp  inp   50
RSN  srcn  inn   50

* ------------------------------------------------------------------------------
* Circuit, supply resistance and ADC load
* ------------------------------------------------------------------------------

RSUP vdd   vddpin 0.1

* The supply resistance alone sent some mismatch samples' operating points to
* ngspice's transient fallback during the trim scan. A start at the pin's
* trim supply keeps them on Newton's path.
.nodeset v(vddpin)=3.3
Xdut inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vddpin 0 vanlin

CLP  outp  0     {cload}
CLN  outn  0     {cload}

* ------------------------------------------------------------------------------
* Step and transient
* ------------------------------------------------------------------------------
* The tone runs from the start. The supply steps by supply_step with a 10 ns
* edge at 1 us and the run goes on to stop_us, 4 us by default. The state before the
* step is read over the two tone periods that end at the edge.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
let supply_low  = @vdd[dc]
let supply_high = supply_low + @vstep[dc]
alter @vdd[pwl] = [ 0 $&supply_low 1u $&supply_low 1.01u $&supply_high ]

save v(outp) v(outn) v(vocm) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
let stop_time = @vstop[dc] * 1e-6
tran 0.1n $&stop_time 0 0.1n
rusage time

* Every figure is taken from vectors on a 0.1 ns grid, with no meas, so that
* no figure can stand on a failed measure.
linearize
let index  = vector(length(time))
let last   = length(time) - 1
let step   = 10000
let period = floor(1 / (tone_hz * 0.1e-9) + 0.5)
let outcm  = (v(outp) + v(outn)) / 2
let vd     = v(outp) - v(outn)
let tail   = abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])

* windows of two tone periods before the step and at the end
let before_from = step - 2 * period
let before_to   = step - 1
let final_from  = last - 2 * period
let final_to    = last - 1

* operating state before the step and at the end
let cm_before   = mean(outcm[before_from, before_to])
let vocm_before = mean(v(vocm)[before_from, before_to])
let tail_before = mean(tail[before_from, before_to])
let cm_final    = mean(outcm[final_from, final_to])
let vocm_final  = mean(v(vocm)[final_from, final_to])
let tail_final  = mean(tail[final_from, final_to])
let tail_ma       = 1e3 * tail_before
let tail_final_ma = 1e3 * tail_final
echo "tail_ma = $&tail_ma"
echo "tail_final_ma = $&tail_final_ma"
let state = abs(cm_before - vocm_before) lt 0.05 and abs(tail_before / 1.2e-3 - 1) lt 0.3
+ and abs(cm_final - vocm_final) lt 0.05 and abs(tail_final / 1.2e-3 - 1) lt 0.3
if state = 0
  echo "state_ok = 0"
  quit
end
echo "state_ok = 1"

* ------------------------------------------------------------------------------
* Output common mode
* ------------------------------------------------------------------------------
* Excursions are taken directly, tone ripple included, against the mean over
* the two periods before the step, and their times from the start of the
* edge. Settling uses the mean over one tone period, which removes that
* ripple, and is the end of the last period whose mean lies outside the band
* about its final value.

let after      = outcm[step, last]
let after_idx  = index[step, last]
let cm_rise_mv = 1e3 * (vecmax(after) - cm_before)
let cm_fall_mv = 1e3 * (vecmin(after) - cm_before)
let rise_at    = vecmax((after eq vecmax(after)) * after_idx)
let fall_at    = vecmax((after eq vecmin(after)) * after_idx)
let cm_rise_ns = 1e9 * (time[rise_at] - 1e-6)
let cm_fall_ns = 1e9 * (time[fall_at] - 1e-6)
let cm_ripple_mv = 1e3 * (vecmax(outcm[before_from, before_to]) - vecmin(outcm[before_from, before_to]))
let cm_shift_mv  = 1e3 * (cm_final - cm_before)
echo "cm_rise_mv = $&cm_rise_mv"
echo "cm_rise_ns = $&cm_rise_ns"
echo "cm_fall_mv = $&cm_fall_mv"
echo "cm_fall_ns = $&cm_fall_ns"
echo "cm_ripple_mv = $&cm_ripple_mv"
echo "cm_shift_mv = $&cm_shift_mv"

* period mean, indexed by the end of its period
let cm_sum     = integ(outcm)
let cm_mean    = (cm_sum[period, last] - cm_sum[0, last - period]) * tone_hz
let mean_idx   = index[period, last]
let mean_after = cm_mean[step - period, last - period]
let cm_mean_peak_mv = 1e3 * vecmax(abs(mean_after - cm_before))
echo "cm_mean_peak_mv = $&cm_mean_peak_mv"

* A band still left over the final two periods gives no settling figure.
foreach band_mv 10 1
  let outside  = abs(cm_mean - cm_final) gt $band_mv * 1e-3
  let out_last = vecmax(outside * mean_idx)
  if out_last > final_from
    echo "Note: period mean outside $band_mv mV in the last two periods, no settling figure"
  else
    let settle_ns = 1e9 * (time[out_last] - 1e-6)
    if out_last < step
      let settle_ns = 0
    end
    echo "cm_settle_{$band_mv}mv_ns = $&settle_ns"
  end
end

* ------------------------------------------------------------------------------
* Differential output
* ------------------------------------------------------------------------------
* The tone is fitted over the two periods before the step (offset, cosine
* and sine at the tone frequency) and subtracted from the whole record. The
* residual before the step is the floor of distortion that the fit leaves,
* and the largest residual after it is the disturbance. A fit over the last
* two periods gives the tone's change in amplitude.

let phase    = 2 * pi * tone_hz * time
let fit_vd   = vd[before_from, before_to]
let fit_cos  = cos(phase[before_from, before_to])
let fit_sin  = sin(phase[before_from, before_to])
let offset   = mean(fit_vd)
let amp_cos  = 2 * mean(fit_vd * fit_cos)
let amp_sin  = 2 * mean(fit_vd * fit_sin)
let residual = vd - offset - amp_cos * cos(phase) - amp_sin * sin(phase)

let end_vd   = vd[final_from, final_to]
let end_cos  = 2 * mean(end_vd * cos(phase[final_from, final_to]))
let end_sin  = 2 * mean(end_vd * sin(phase[final_from, final_to]))
let tone_vppd      = 2 * sqrt(amp_cos * amp_cos + amp_sin * amp_sin)
let tone_change_db = 20 * log10(sqrt(end_cos * end_cos + end_sin * end_sin) * 2 / tone_vppd)
echo "tone_vppd = $&tone_vppd"
echo "tone_change_db = $&tone_change_db"

let residual_after = abs(residual[step, last])
let dm_floor_mv    = 1e3 * vecmax(abs(residual[before_from, before_to]))
let dm_residual_mv = 1e3 * vecmax(residual_after)
let residual_at    = vecmax((residual_after eq vecmax(residual_after)) * after_idx)
let dm_residual_ns = 1e9 * (time[residual_at] - 1e-6)
let dm_end_mv      = 1e3 * vecmax(abs(residual[final_from, final_to]))
echo "dm_floor_mv = $&dm_floor_mv"
echo "dm_residual_mv = $&dm_residual_mv"
echo "dm_residual_ns = $&dm_residual_ns"
echo "dm_end_mv = $&dm_end_mv"

* ------------------------------------------------------------------------------
* Tail current
* ------------------------------------------------------------------------------

let tail_after      = tail[step, last]
let tail_rise_pct   = 100 * (vecmax(tail_after) / tail_before - 1)
let tail_fall_pct   = 100 * (vecmin(tail_after) / tail_before - 1)
let tail_change_pct = 100 * (tail_final / tail_before - 1)
echo "tail_rise_pct = $&tail_rise_pct"
echo "tail_fall_pct = $&tail_fall_pct"
echo "tail_change_pct = $&tail_change_pct"
.endc

.end

vanlin trim_change: trim code changed while running, output common mode and tail
* ------------------------------------------------------------------------------
* trim_change.sp    trim code changed while the circuit runs
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* The run starts at the production code, or at trim_fixed where that is set,
* and moves by trim_step codes.
.param trim_step = -1
VSTEP stepref 0 {trim_step}
RSTEP stepref 0 1

* length of the run in us, for the slow settling behind the gate filters
.param stop_us = 3
VSTOP stopref 0 {stop_us}
RSTOP stopref 0 1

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
* Code change and transient
* ------------------------------------------------------------------------------
* The trim drivers of drive.inc move every bit that changes with a 10 ns edge
* starting at 200 ns, and reach the pins through their 10 kOhm. The run lasts
* stop_us, 3 us by default, for the slow tail of the CMFB.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1

* codes
let supply    = @vdd[dc]
let level3    = @vtrim3[dc]
let level2    = @vtrim2[dc]
let level1    = @vtrim1[dc]
let level0    = @vtrim0[dc]
let code_from = 8 * (level3 gt supply / 2) + 4 * (level2 gt supply / 2)
+             + 2 * (level1 gt supply / 2) + (level0 gt supply / 2)
let code_to   = code_from + @vstep[dc]
if code_to < 0 | code_to > 15
  echo "Error: trim code $&code_to out of range"
  quit 1
end
echo "code_from = $&code_from"
echo "code_to = $&code_to"

let next3 = supply * floor(code_to / 8)
let next2 = supply * (floor(code_to / 4) - 2 * floor(code_to / 8))
let next1 = supply * (floor(code_to / 2) - 2 * floor(code_to / 4))
let next0 = supply * (code_to - 2 * floor(code_to / 2))
alter @vtrim3[pwl] = [ 0 $&level3 200n $&level3 210n $&next3 ]
alter @vtrim2[pwl] = [ 0 $&level2 200n $&level2 210n $&next2 ]
alter @vtrim1[pwl] = [ 0 $&level1 200n $&level1 210n $&next1 ]
alter @vtrim0[pwl] = [ 0 $&level0 200n $&level0 210n $&next0 ]

save v(outp) v(outn) v(vocm) v(xdut.xbias.kick) v(xdut.xbias.hold)
+ @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
let stop_time = @vstop[dc] * 1e-6
tran 0.2n $&stop_time 0 0.2n
rusage time

* Every figure is taken from vectors on a 0.2 ns grid, with no meas, so that
* no figure can stand on a failed measure.
linearize
let index  = vector(length(time))
let last   = length(time) - 1
let change = 1000
let outcm  = (v(outp) + v(outn)) / 2
let tail   = abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
let kick   = v(xdut.xbias.kick)
let hold   = v(xdut.xbias.hold)

* tail window
* An untrimmed code can leave the tail more than 30 % off 1.2 mA at ss_cold
* and ff_hot, so a run that fixes the code allows 50 %. The common-mode
* window is the same for every run.
let fixed_code  = @vfixed[dc]
let tail_window = 0.3
if fixed_code >= 0
  let tail_window = 0.5
end

* operating state before the change and at the end
let cm_before   = mean(outcm[500, 999])
let vocm_before = mean(v(vocm)[500, 999])
let tail_before = mean(tail[500, 999])
let cm_final    = mean(outcm[last - 1000, last])
let vocm_final  = mean(v(vocm)[last - 1000, last])
let tail_final  = mean(tail[last - 1000, last])
let tail_ma       = 1e3 * tail_before
let tail_final_ma = 1e3 * tail_final
echo "tail_ma = $&tail_ma"
echo "tail_final_ma = $&tail_final_ma"
let state = abs(cm_before - vocm_before) lt 0.05 and abs(tail_before / 1.2e-3 - 1) lt tail_window
+ and abs(cm_final - vocm_final) lt 0.05 and abs(tail_final / 1.2e-3 - 1) lt tail_window
if state = 0
  echo "state_ok = 0"
  quit
end
echo "state_ok = 1"

* ------------------------------------------------------------------------------
* Output common mode
* ------------------------------------------------------------------------------
* Excursions are taken directly from the output common mode against its mean
* over the 100 ns before the change, and their times from the start of the
* edge. Settling is the last time it lies outside the band about its final
* value, the mean over the last 200 ns.

let after       = outcm[change, last]
let after_idx   = index[change, last]
let cm_rise_mv  = 1e3 * (vecmax(after) - cm_before)
let cm_fall_mv  = 1e3 * (vecmin(after) - cm_before)
let rise_at     = vecmax((after eq vecmax(after)) * after_idx)
let fall_at     = vecmax((after eq vecmin(after)) * after_idx)
let cm_rise_ns  = 1e9 * (time[rise_at] - 200e-9)
let cm_fall_ns  = 1e9 * (time[fall_at] - 200e-9)
let cm_shift_mv = 1e3 * (cm_final - cm_before)
echo "cm_rise_mv = $&cm_rise_mv"
echo "cm_rise_ns = $&cm_rise_ns"
echo "cm_fall_mv = $&cm_fall_mv"
echo "cm_fall_ns = $&cm_fall_ns"
echo "cm_shift_mv = $&cm_shift_mv"

* A band still left over the final 200 ns gives no settling figure.
foreach band_mv 10 1
  let outside  = abs(after - cm_final) gt $band_mv * 1e-3
  let out_last = vecmax(outside * after_idx)
  if out_last > last - 1000
    echo "Note: output common mode outside $band_mv mV in the last 200 ns, no settling figure"
  else
    let settle_ns = 1e9 * (time[out_last] - 200e-9)
    if out_last < change
      let settle_ns = 0
    end
    echo "cm_settle_{$band_mv}mv_ns = $&settle_ns"
  end
end

* ------------------------------------------------------------------------------
* Tail current and start-up
* ------------------------------------------------------------------------------
* The tail excursions are relative to its current before the change. The
* start-up and the supply release count as re-triggered when kick or hold
* passes 0.3 V, the level at which the pins bench reads the core as stopped.

let tail_after      = tail[change, last]
let tail_rise_pct   = 100 * (vecmax(tail_after) / tail_before - 1)
let tail_fall_pct   = 100 * (vecmin(tail_after) / tail_before - 1)
let tail_change_pct = 100 * (tail_final / tail_before - 1)
echo "tail_rise_pct = $&tail_rise_pct"
echo "tail_fall_pct = $&tail_fall_pct"
echo "tail_change_pct = $&tail_change_pct"

let kick_before_mv    = 1e3 * mean(kick[500, 999])
let kick_peak_mv      = 1e3 * vecmax(kick[change, last])
let hold_before_mv    = 1e3 * mean(hold[500, 999])
let hold_peak_mv      = 1e3 * vecmax(hold[change, last])
let startup_retrigger = kick_peak_mv gt 300
let release_retrigger = hold_peak_mv gt 300
echo "kick_before_mv = $&kick_before_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "hold_before_mv = $&hold_before_mv"
echo "hold_peak_mv = $&hold_peak_mv"
echo "startup_retrigger = $&startup_retrigger"
echo "release_retrigger = $&release_retrigger"
.endc

.end

vanlin powerdown: turn-off, supply current while down and wake-up through PD
* ------------------------------------------------------------------------------
* powerdown.sp    PD pulse of 8 us from the running state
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
* PD pulse and transient
* ------------------------------------------------------------------------------
* PD rises at 1 us and falls at 9 us, with 10 ns edges. The same pulse runs at
* the production code and again at codes 0 and 15. The current while down is
* the mean over 5 us to 9 us, and the mean over 3 us to 5 us beside it shows
* whether it has settled. The wake-up ends at the last excursion of the output
* common mode past 20 mV or of the supply current past 5 % of its mean over
* 13 us to 16 us.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
let supply_level = @vdd[dc]
set supply_level = "$&supply_level"
alter @vpd[pwl] = [ 0 0 1u 0 1.01u $supply_level 9u $supply_level 9.01u 0 ]
save v(outp) v(outn) v(vocm) v(pd) i(vdd) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]

set down_ua = 0
set off_us = 0
set wake_us = 0
set state_ok = 1

* production code first (-1), then codes 0 and 15
foreach run -1 0 15
  if $run >= 0
    let level3 = $supply_level * floor($run / 8)
    let level2 = $supply_level * (floor($run / 4) - 2 * floor($run / 8))
    let level1 = $supply_level * (floor($run / 2) - 2 * floor($run / 4))
    let level0 = $supply_level * ($run - 2 * floor($run / 2))
    alter vtrim3 dc = $&level3
    alter vtrim2 dc = $&level2
    alter vtrim1 dc = $&level1
    alter vtrim0 dc = $&level0
  end
  tran 10n 16u 0 10n
  rusage time

  let supply = -i(vdd)
  let tail = abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
  let common_error = (v(outp) + v(outn)) / 2 - v(vocm)

  * running before and after
  meas tran tail_before avg tail from=0.5u to=1u
  meas tran common_before avg common_error from=0.5u to=1u
  meas tran supply_final avg supply from=13u to=16u
  meas tran tail_final avg tail from=13u to=16u
  meas tran common_final avg common_error from=13u to=16u
  * A fixed code scales the tail by the DAC's 32 + code units, so its runs
  * are held to the production run's tail scaled so.
  let tail_expected = 1.2e-3
  if $run >= 0
    let tail_expected = $tail_production * (32 + $run) / (32 + $trim_best_code)
  end
  if abs(common_before) > 0.05 | abs(tail_before / tail_expected - 1) > 0.3
    set state_ok = 0
  end
  if abs(common_final) > 0.05 | abs(tail_final / tail_expected - 1) > 0.3
    set state_ok = 0
  end
  if $run < 0
    set tail_production = "$&tail_final"
  end

  * turn-off, last fall through 10 uA after the PD edge
  meas tran supply_at_down find supply at=9u
  if supply_at_down > 10e-6
    set state_ok = 0
  end
  meas tran off_time when supply=10e-6 fall=last from=1u to=9u
  let off_this_us = 1e6 * (off_time - 1.005e-6)

  * current while down
  meas tran down_early avg supply from=3u to=5u
  meas tran down_late avg supply from=5u to=9u
  let down_this_ua = 1e6 * down_late
  let down_early_ua = 1e6 * down_early

  * wake-up, last excursions after the PD edge
  let common_off = abs(common_error)
  let supply_off = abs(supply / supply_final - 1)
  meas tran common_settled when common_off=0.02 fall=last from=9u to=16u
  meas tran supply_settled when supply_off=0.05 fall=last from=9u to=16u
  let last = length(time) - 1
  if common_off[last] > 0.02 | supply_off[last] > 0.05
    set state_ok = 0
  end
  if common_settled > supply_settled
    let wake_this_us = 1e6 * (common_settled - 9.005e-6)
  else
    let wake_this_us = 1e6 * (supply_settled - 9.005e-6)
  end

  let common_us = 1e6 * (common_settled - 9.005e-6)
  let supply_us = 1e6 * (supply_settled - 9.005e-6)
  echo "code $run: common mode settled $&common_us us, supply current $&supply_us us"
  echo "code $run: off $&off_this_us us, down $&down_early_ua then $&down_this_ua uA, wake $&wake_this_us us"
  if down_this_ua > $down_ua
    set down_ua = "$&down_this_ua"
  end
  if off_this_us > $off_us
    set off_us = "$&off_this_us"
  end
  if wake_this_us > $wake_us
    set wake_us = "$&wake_this_us"
  end
  destroy all
end

if $state_ok = 1
  echo "down_ua = $down_ua"
  echo "off_us = $off_us"
  echo "wake_us = $wake_us"
else
  echo operating state out of range, no figures
end
.endc

.end

vanlin step_dm: 20 mV differential input step, overshoot and settling
* ------------------------------------------------------------------------------
* step_dm.sp    small-step response of the differential loop
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* ------------------------------------------------------------------------------
* Source, 100 Ohm differential, 20 mV step with a 1 ns edge
* ------------------------------------------------------------------------------

VCM  srccm 0     {vocm}
VSP  srcp  srccm PWL(0 0 20n 0 21n 10m)
VSN  srccm srcn  PWL(0 0 20n 0 21n 10m)
RSP  srcp  inp   50
RSN  srcn  inn   50

* ------------------------------------------------------------------------------
* Circuit and ADC load
* ------------------------------------------------------------------------------

Xdut inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd 0 vanlin

CLP  outp  0     {cload}
CLN  outn  0     {cload}

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
save v(outp) v(outn) v(vocm) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 0.05n 300n 0 0.05n

* operating state before the step
let outcm = (v(outp) + v(outn)) / 2
meas tran outcm_v avg outcm from = 10n to = 19n
meas tran vocm_v  avg v(vocm) from = 10n to = 19n
meas tran tail    avg @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids] from = 10n to = 19n
let tail_ma = tail * 1e3
echo "tail_ma = $&tail_ma"
let state = abs(outcm_v - vocm_v) lt 0.05 and abs(tail / 1.2e-3 - 1) lt 0.3
if state = 0
  echo "state_ok = 0"
  quit
end
echo "state_ok = 1"

* step normalised to run from 0 to 1
let vd = v(outp) - v(outn)
meas tran before avg vd from = 10n to = 19n
meas tran after  avg vd from = 250n to = 300n
let step_mv = 1e3 * (after - before)
echo "step_mv = $&step_mv"
let norm = (vd - before) / (after - before)
meas tran peak max norm from = 20n to = 300n
let overshoot_pct = 100 * (peak - 1)
echo "overshoot_pct = $&overshoot_pct"

* last excursion past 1 %
let off = abs(norm - 1)
meas tran settled when off = 0.01 fall = last from = 20n
let settle_ns = 1e9 * settled - 20
echo "settle_ns = $&settle_ns"
.endc

.end

vanlin stress: 10 MHz overload burst, gate voltages and recovery
* ------------------------------------------------------------------------------
* stress.sp    overload burst, device gate stress and recovery
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc
.include benches/lib/stress_save.inc

.param vdd  = 3.3
.param vocm = 1.3

* ------------------------------------------------------------------------------
* Source, 100 Ohm differential
* ------------------------------------------------------------------------------
* Full scale (0.4 V peak a side, 1.6 Vppd at the output) for two periods,
* then a burst of five periods at overload_db over full scale, then zero.
* Every change of level falls on a zero crossing of the tone.

.param overload_db = 14
.param peak_full   = 0.4
.param burst_start = 200n
.param burst_end   = 700n
.param run_end     = 2.7u
.csparam burst_start = {burst_start}
.csparam burst_end   = {burst_end}
.csparam run_end     = {run_end}

VCM  srccm 0     {vocm}
BSP  srcp  srccm V = sin(2 * pi * 10e6 * time) * {peak_full} *
+ (time < {burst_start} ? 1 : (time < {burst_end} ? pow(10, {overload_db} / 20) : 0))
BSN  srccm srcn  V = sin(2 * pi * 10e6 * time) * {peak_full} *
+ (time < {burst_start} ? 1 : (time < {burst_end} ? pow(10, {overload_db} / 20) : 0))
RSP  srcp  inp   50
RSN  srcn  inn   50

* ------------------------------------------------------------------------------
* Circuit and ADC load
* ------------------------------------------------------------------------------

Xdut inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd 0 vanlin

CLP  outp  0     2p
CLN  outn  0     2p

* ------------------------------------------------------------------------------
* Transient and recovery
* ------------------------------------------------------------------------------
* Recovery is the time from the end of the burst until the differential
* output stays within 8 mV of zero (1 % of the 0.8 V full-scale differential
* peak) and the output common mode within 20 mV of VOCM.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
save v(outp) v(outn) v(vocm) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 0.1n $&run_end 0 0.1n
rusage time

* state before the burst
let tail = abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
let common_error = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran tail_before avg tail from=100n to=200n
meas tran common_before avg common_error from=100n to=200n
let tail_ma = 1e3 * tail_before
print tail_ma
if abs(common_before) > 0.05 | abs(tail_ma / 1.2 - 1) > 0.3
  echo "Error: operating state out of range before the burst"
  quit 1
end

* swing of the M4 gates, from the model's vgs turned back to the netlist's
* source as in stress_gates.inc, because the inner nets of the drawn core
* have other names
let gate_p = @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[vgs]
+ - @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[vds] * (1 - @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[sdint]) / 2
let gate_n = @n.xdut.xcore.xota.xm4n.nsg13_hv_nmos[vgs]
+ - @n.xdut.xcore.xota.xm4n.nsg13_hv_nmos[vds] * (1 - @n.xdut.xcore.xota.xm4n.nsg13_hv_nmos[sdint]) / 2
meas tran gatep_max_v max gate_p
meas tran gatep_min_v min gate_p
meas tran gaten_max_v max gate_n
meas tran gaten_min_v min gate_n

* output swing during the burst
meas tran outp_max_v max v(outp) from=$&burst_start to=$&burst_end
meas tran outp_min_v min v(outp) from=$&burst_start to=$&burst_end

* last excursion past either bound, both scaled to 1
* The larger of the two is (a + b + |a - b|) / 2, because max() of two
* vectors here is not taken sample by sample.
let differential_off = abs(v(outp) - v(outn)) / 8m
let common_off = abs(common_error) / 20m
let off = (differential_off + common_off + abs(differential_off - common_off)) / 2
let last = length(time) - 1
meas tran off_after max off from=$&burst_end to=$&run_end
if off[last] > 1
  echo "Error: outputs not recovered by the end of the run"
  quit 1
end
if off_after > 1
  meas tran recovered when off=1 fall=last from=$&burst_end
  let recovery_ns = 1e9 * (recovered - burst_end)
else
  let recovery_ns = 0
end
print recovery_ns
.endc

.include benches/lib/stress_gates.inc

.end

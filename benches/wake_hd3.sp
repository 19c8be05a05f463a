vanlin wake_hd3: full-scale tone through the wake-up, record 5 us after PD falls
* ------------------------------------------------------------------------------
* wake_hd3.sp    distortion in the first record after a wake-up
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

* ------------------------------------------------------------------------------
* Source, 100 Ohm differential, vppd / 4 peak on each side
* ------------------------------------------------------------------------------

VCM  srccm 0     {vocm}
VSP  srcp  srccm SIN(0 {vppd/4} {freq})
VSN  srccm srcn  SIN(0 {vppd/4} {freq})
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
* The run starts powered down, with the tone on, and PD falls at 200 ns with
* a 10 ns edge. The record is the hd3 bench's, 800 ns sampled 1024 times,
* from 5.2 us, so it starts 5 us after PD falls.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
let supply_level = @vdd[dc]
alter @vpd[pwl] = [ 0 $&supply_level 0.2u $&supply_level 0.21u 0 ]
save v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(vdd) i(vdd) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 0.78125n 6.0u 5.2u 0.1n
rusage time

linearize
let tail = @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
let tone = tone_hz + 0 * time
set wr_singlescale
set wr_vecnames
wrdata hd3.dat v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(vdd) i(vdd) tail tone
.endc

.end

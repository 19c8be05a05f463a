vanlin hd3: 10 MHz tone at 1.6 Vppd, coherent record for the FFT
* ------------------------------------------------------------------------------
* hd3.sp    distortion, gain and power at 10 MHz
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* ------------------------------------------------------------------------------
* Source, 100 Ohm differential, 0.8 V peak differential
* ------------------------------------------------------------------------------

VCM  srccm 0     {vocm}
VSP  srcp  srccm SIN(0 0.4 10meg)
VSN  srccm srcn  SIN(0 0.4 10meg)
RSP  srcp  inp   50
RSN  srcn  inn   50

* ------------------------------------------------------------------------------
* Circuit and ADC load
* ------------------------------------------------------------------------------

Xdut inp inn outp outn vocm trim3 trim2 trim1 trim0 ibtest vdd 0 vanlin

CLP  outp  0     {cload}
CLN  outn  0     {cload}

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* Three periods settle, then eight periods are sampled 1024 times. linearize
* takes its grid from the tran step, so the step is exactly 800 ns / 1024.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(vdd) i(vdd) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 0.78125n 1.1u 0.3u 0.1n
rusage time

linearize
let tail = @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata hd3.dat v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(vdd) i(vdd) tail
.endc

.end

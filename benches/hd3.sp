vanlin hd3: one tone at freq and vppd, coherent record for the FFT
* ------------------------------------------------------------------------------
* hd3.sp    distortion, gain and power at one tone
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* tone, and its differential peak-to-peak level at the source, which the
* gain of -1 carries to the output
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
* 300 ns settle, then 800 ns are sampled 1024 times, which holds a whole
* number of periods at 5, 10, 15 and 20 MHz. linearize takes its grid from the
* tran step, so the step is exactly 800 ns / 1024. The tone is written beside
* the waveforms, so that the FFT takes it from the run.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(vdd) i(vdd) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 0.78125n 1.1u 0.3u 0.1n
rusage time

linearize
let tail = @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
let tone = tone_hz + 0 * time
set wr_singlescale
set wr_vecnames
wrdata hd3.dat v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(vdd) i(vdd) tail tone
.endc

.end

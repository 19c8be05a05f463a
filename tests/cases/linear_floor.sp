linear floor: the hd3 transient and record on an RC network
* ------------------------------------------------------------------------------
* linear_floor.sp    FFT floor of the hd3 settings, linear network
* ------------------------------------------------------------------------------
* Source, load, options, transient and record must stay those of the hd3
* bench, and the test compares them line by line.

.param cload = 2p
.param freq  = 10meg
.param vppd  = 1.6

* ------------------------------------------------------------------------------
* Source, 100 Ohm differential, vppd / 4 peak on each side
* ------------------------------------------------------------------------------

VCM  srccm 0     1.3
VSP  srcp  srccm SIN(0 {vppd/4} {freq})
VSN  srccm srcn  SIN(0 {vppd/4} {freq})
RSP  srcp  inp   50
RSN  srcn  inn   50

* ------------------------------------------------------------------------------
* RC network and ADC load
* ------------------------------------------------------------------------------

R1P  inp   outp  950
R1N  inn   outn  950
R2P  outp  mid   1k
R2N  outn  mid   1k
CFP  outp  mid   1.2p
CFN  outn  mid   1.2p
RMID mid   srccm 500

CLP  outp  0     {cload}
CLN  outn  0     {cload}

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn)
tran 0.78125n 1.1u 0.3u 0.1n

linearize
set wr_singlescale
set wr_vecnames
wrdata linear_floor.dat v(outp) v(outn) v(srcp) v(srcn)
.endc

.end

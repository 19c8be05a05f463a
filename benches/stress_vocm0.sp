vanlin stress_vocm0: VOCM pin at 0 V with the source at its common mode
* ------------------------------------------------------------------------------
* stress_vocm0.sp    gate stress while the VOCM reference is not up
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc
.include benches/lib/stress_save.inc

.param vdd  = 3.3
.param vocm = 1.3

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

CLP  outp  0     2p
CLN  outn  0     2p

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* The trim scan runs with VOCM at the corner's level, as on the tester. The
* pin is then set to 0 V, and the run starts from that operating point and
* goes on for 2 us, so that a state which the operating point missed can
* still appear.

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
alter vocmsrc dc = 0
save v(outp) v(outn) v(vocm) @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
tran 1n 2u 0 1n
rusage time

* state at the end of the run
let tail = abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
let gate_p = @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[vgs]
+ - @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[vds] * (1 - @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[sdint]) / 2
let gate_n = @n.xdut.xcore.xota.xm4n.nsg13_hv_nmos[vgs]
+ - @n.xdut.xcore.xota.xm4n.nsg13_hv_nmos[vds] * (1 - @n.xdut.xcore.xota.xm4n.nsg13_hv_nmos[sdint]) / 2
meas tran vocm_end_v   avg v(vocm) from=1.5u to=2u
meas tran outp_end_v   avg v(outp) from=1.5u to=2u
meas tran outn_end_v   avg v(outn) from=1.5u to=2u
meas tran gatep_end_v  avg gate_p  from=1.5u to=2u
meas tran gaten_end_v  avg gate_n  from=1.5u to=2u
meas tran tail_end     avg tail    from=1.5u to=2u
let tail_ma = 1e3 * tail_end
print tail_ma
.endc

.include benches/lib/stress_gates.inc

.end

vanlin psrr: output common mode and differential output per volt of supply
* ------------------------------------------------------------------------------
* psrr.sp    supply rejection of the whole circuit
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
RSP  srccm inp   50
RSN  srccm inn   50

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
* Operating state, then 1 V AC on the supply
* ------------------------------------------------------------------------------
* The rejections are printed as positive dB, the output per volt of supply
* below 0 dB. VOCM and the source stay quiet.

.control
set num_threads=1
op
let vcm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm))
let tail_ma = 1e3 * abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
print vcm_error_mv
print tail_ma
if abs(vcm_error_mv) > 50 | abs(tail_ma / 1.2 - 1) > 0.3
  echo "state_ok = 0"
  quit
end
echo "state_ok = 1"

alter @vdd[acmag] = 1
ac dec 20 10k 100meg

let cm_out = (v(outp) + v(outn)) / 2
let dm_out = v(outp) - v(outn)
let cm_rejection_db = -db(cm_out)
let dm_rejection_db = -db(dm_out)
meas ac cm_rejection_100k_db find cm_rejection_db at=100k
meas ac cm_rejection_1m_db   find cm_rejection_db at=1meg
meas ac cm_rejection_10m_db  find cm_rejection_db at=10meg
meas ac dm_rejection_100k_db find dm_rejection_db at=100k
meas ac dm_rejection_1m_db   find dm_rejection_db at=1meg
meas ac dm_rejection_10m_db  find dm_rejection_db at=10meg

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.dat cm_rejection_db dm_rejection_db
.endc

.end

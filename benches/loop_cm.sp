vanlin loop_cm: common-mode loop gain by double injection at the CMFB output
* ------------------------------------------------------------------------------
* loop_cm.sp    common-mode loop gain, phase and gain margin
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* ------------------------------------------------------------------------------
* Source, 50 Ohm per input at VOCM
* ------------------------------------------------------------------------------

VCM     srccm  0      {vocm}
RSP     srccm  inp    50
RSN     srccm  inn    50

* ------------------------------------------------------------------------------
* Circuit, wired as in vanlin
* ------------------------------------------------------------------------------

Xbias     trim3 trim2 trim1 trim0 pd ibtest irefp irefn irefc pdh pdl pds wkn vocm vdd 0 bias
Xcore     vip vin outp outn vocm vcmo vcmi irefp irefn irefc pdh pdl pds wkn vdd 0 core
Xfeedback inp inn vip vin outp outn 0 feedback

Xwireinp   inp    0 cparasitic c=20f
Xwireinn   inn    0 cparasitic c=20f
Xwirevip   vip    0 cparasitic c=8f
Xwirevin   vin    0 cparasitic c=8f
Xwireoutp  outp   0 cparasitic c=30f
Xwireoutn  outn   0 cparasitic c=30f
Xwirevocm  vocm   0 cparasitic c=10f
Xwirevcmc  vcmi   0 cparasitic c=5f
Xwireirefp irefp  0 cparasitic c=15f
Xwireirefn irefn  0 cparasitic c=15f
Xwireirefc irefc  0 cparasitic c=15f
Xwirepdh   pdh    0 cparasitic c=15f
Xwirepdl   pdl    0 cparasitic c=15f
Xwirepds   pds    0 cparasitic c=15f
Xwirewkn   wkn    0 cparasitic c=15f

CLP     outp   0      {cload}
CLN     outn   0      {cload}

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* The loop that the CMFB closes is broken between the CMFB output (VCMO, the
* diode) and the folding-sink gates (VCMI). AC values are set per run.

VPRB    vcmi   vcmo   DC 0 AC 0
IINJ    0      vcmi   DC 0 AC 0

* The operating point failed to converge at ff_cold without a start at the
* intended output common mode.
.nodeset v(outp)={vocm} v(outn)={vocm}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(outp) v(outn) v(vcmo) v(vcmi) v(vocm) i(vprb) @n.xcore.xota.xm3.nsg13_hv_pmos[ids]

* operating state
op
let outcm = (v(outp) + v(outn)) / 2
let tail  = @n.xcore.xota.xm3.nsg13_hv_pmos[ids]
let state = abs(outcm - v(vocm)) lt 0.05 and abs(tail / 1.2e-3 - 1) lt 0.3
echo "outcm_v = $&outcm"
let tail_ma = tail * 1e3
echo "tail_ma = $&tail_ma"
if state = 0
  echo "state_ok = 0"
  quit
end
echo "state_ok = 1"

* voltage injection
alter @vprb[acmag] = 1
ac dec 40 1k 100g
let tv = -v(vcmo) / v(vcmi)
set tvplot = $curplot

* current injection
alter @vprb[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 100g
let ia = i(vprb)
let ti = ia / (1 - ia)

* Middlebrook's combination of the two runs
let t   = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)

* loop gain for the datasheet, phase continuous from the start of the sweep
let loop_db = db(t)
let loop_phase_deg = cph(t) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat loop_db loop_phase_deg
.endc

.include benches/lib/margins.inc

.end

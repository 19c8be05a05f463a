* ------------------------------------------------------------------------------
* vanlin.sp    top level: core, bias and feedback network
* ------------------------------------------------------------------------------

.subckt vanlin inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd vss

* blocks
* The bias block comes first, so that its mismatch draws, and so the trim
* code of a sample, do not depend on the view of the core that is simulated.
* The cmfb output and the ota's sink input are joined here as vcmc.
Xbias     trim3 trim2 trim1 trim0 pd ibtest irefp irefn irefc pdh pdl pds wkn vocm vdd vss bias
Xcore     vip vin outp outn vocm vcmc vcmc irefp irefn irefc pdh pdl pds wkn vdd vss core
Xfeedback inp inn vip vin outp outn vss feedback

* estimated wire loads
* Routing between the core and the feedback network. The blocks carry the
* loads of their own wiring, which the core loses once it is extracted.
Xwireinp   inp    vss cparasitic c=20f
Xwireinn   inn    vss cparasitic c=20f
Xwirevip   vip    vss cparasitic c=8f
Xwirevin   vin    vss cparasitic c=8f
Xwireoutp  outp   vss cparasitic c=30f
Xwireoutn  outn   vss cparasitic c=30f
Xwirevocm  vocm   vss cparasitic c=10f
Xwirevcmc  vcmc   vss cparasitic c=5f
Xwireirefp irefp  vss cparasitic c=15f
Xwireirefn irefn  vss cparasitic c=15f
Xwireirefc irefc  vss cparasitic c=15f
Xwirepdh   pdh    vss cparasitic c=15f
Xwirepdl   pdl    vss cparasitic c=15f
Xwirepds   pds    vss cparasitic c=15f
Xwirewkn   wkn    vss cparasitic c=15f

.ends vanlin

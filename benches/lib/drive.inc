* ------------------------------------------------------------------------------
* drive.inc    supply, VOCM, trim and test-pin drivers
* ------------------------------------------------------------------------------

* trim code, binary, driven through 10 kOhm
.param code = 8
.param bit3 = 'floor(code/8)'
.param bit2 = 'floor(code/4) - 2*floor(code/8)'
.param bit1 = 'floor(code/2) - 2*floor(code/4)'
.param bit0 = 'code - 2*floor(code/2)'

* supply and references
VDD     vdd     0       {vdd}
VOCMSRC vocmsrc 0       {vocm}
ROCM    vocmsrc vocm    1k

VTRIM3  trimsrc3 0      {bit3*vdd}
VTRIM2  trimsrc2 0      {bit2*vdd}
VTRIM1  trimsrc1 0      {bit1*vdd}
VTRIM0  trimsrc0 0      {bit0*vdd}
RTRIM3  trimsrc3 trim3  10k
RTRIM2  trimsrc2 trim2  10k
RTRIM1  trimsrc1 trim1  10k
RTRIM0  trimsrc0 trim0  10k

* PD through 10 kOhm, low (running) unless a bench lifts it
.param pd_level = 0
VPD     pdsrc   0       {pd_level*vdd}
RPD     pdsrc   pd      10k

* IBTEST is tied to VSS in use and held at 1.0 V by the tester
VTEST   ibtest  0       0

* A crossing run may fix the code (0 to 15) in place of the production trim.
* The level of this unconnected source carries it into trim.inc.
.param trim_fixed = -1
VFIXED  fixed   0       {trim_fixed}

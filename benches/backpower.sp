vanlin backpower: pin currents into the unpowered circuit
* ------------------------------------------------------------------------------
* backpower.sp    currents driven into vanlin while VDD is off
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* ------------------------------------------------------------------------------
* Pins driven while the supply is off
* ------------------------------------------------------------------------------
* Source at 1.4 V common mode through 50 Ohm on each side, VOCM at 1.4 V
* through its 1 kOhm, IBTEST held by the tester at 1.0 V, trim pins low. The
* supply pin is held at 0 V through RHOLD, then left open with a 10 kOhm load.

VCM     srccm   0       1.4
RSP     srccm   inp     50
RSN     srccm   inn     50
VOCMSRC vocmsrc 0       1.4
ROCM    vocmsrc vocm    1k
VTEST   ibtest  0       1.0

VSUP    supply  0       0
RHOLD   supply  vdd     1m
RLOAD   vdd     0       10k

RTRIM3  trim3   0       10k
RTRIM2  trim2   0       10k
RTRIM1  trim1   0       10k
RTRIM0  trim0   0       10k

Xdut inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd 0 vanlin

CLP  outp  0     {cload}
CLN  outn  0     {cload}

* ------------------------------------------------------------------------------
* Operating points
* ------------------------------------------------------------------------------
* Currents are positive into the circuit. The rail current is what reaches
* the supply pin from inside, into the holding source or into the load.

.control
set num_threads=1

* supply held at 0 V
op
let held_vdd_mv    = 1e3 * v(vdd)
let held_source_ua = -1e6 * i(vcm)
let held_vocm_ua   = -1e6 * i(vocmsrc)
let held_ibtest_ua = -1e6 * i(vtest)
let held_rail_ua   = 1e6 * (i(vsup) + v(vdd) / 10e3)
if abs(held_vdd_mv) > 1
  echo "Error: supply pin not held at 0 V"
  quit 1
end
print held_source_ua
print held_vocm_ua
print held_ibtest_ua
print held_rail_ua

* supply open, 10 kOhm load
alter rhold = 1e12
op
let open_vdd_mv    = 1e3 * v(vdd)
let open_source_ua = -1e6 * i(vcm)
let open_vocm_ua   = -1e6 * i(vocmsrc)
let open_ibtest_ua = -1e6 * i(vtest)
let open_rail_ua   = 1e6 * v(vdd) / 10e3
print open_vdd_mv
print open_source_ua
print open_vocm_ua
print open_ibtest_ua
print open_rail_ua
.endc

.end

vanlin pins: open trim pins and trim pin current, bias block
* ------------------------------------------------------------------------------
* pins.sp    open trim pins and pin current of the bias block
* ------------------------------------------------------------------------------

.include benches/lib/drive.inc

.param vdd  = 3.3
.param vocm = 1.3
.param code = 15

Xbias trim3 trim2 trim1 trim0 pd ibtest irefp irefn irefc pdh pdl pds wkn vocm vdd 0 bias

* ota and cmfb ends of the reference lines
VLOADP  irefp  0  {vdd-1.0}
VLOADN  irefn  0  0.9
VLOADC  irefc  0  {vdd-1.0}

* ------------------------------------------------------------------------------
* Each pin open, then driven low, then driven high
* ------------------------------------------------------------------------------
* An open pin is its 10 kOhm driver raised to 1 TOhm, with the driver left at
* VDD, so that the pin would float high but for its pull-down. The open
* reading must match the reading with the pin driven low, at tester level on
* IBTEST. The core and the supply release are checked at every point.

.control
set num_threads=1
alter vtest dc = 1.0
let supply = @vdd[dc]
set supply_v = "$&supply"
set open_worst_mv = 0
set code_worst_pct = 0
set pin_worst_ua = 0

* Every op opens a new plot, so readings go on as variables.
foreach pin 3 2 1 0
  * open
  alter rtrim$pin = 1e12
  op
  let open_mv = 1e3 * v(trim$pin)
  let open_ua = 1e6 * i(vtest)
  if open_ua < 10 | v(xbias.kick) > 0.3 | v(xbias.hold) > 0.3
    echo "Error: bias core not running with pin trim$pin open"
    quit 1
  end
  set open_mv = "$&open_mv"
  set open_ua = "$&open_ua"

  * driven low
  alter rtrim$pin = 10k
  alter vtrim$pin dc = 0
  op
  let low_ua = 1e6 * i(vtest)
  set low_ua = "$&low_ua"

  * driven high
  alter vtrim$pin dc = $supply_v
  op
  let high_ua = 1e6 * i(vtest)
  let pin_ua = -1e6 * i(vtrim$pin)
  if high_ua < 10 | v(xbias.kick) > 0.3 | v(xbias.hold) > 0.3
    echo "Error: bias core not running with pin trim$pin high"
    quit 1
  end

  * the open pin must read as low, not as high
  let code_pct = 100 * abs($open_ua / $low_ua - 1)
  let step_pct = 100 * abs(high_ua / $low_ua - 1)
  if code_pct > 0.5 * step_pct
    echo "Error: open pin trim$pin reads as neither level"
    quit 1
  end
  echo "trim$pin: open at $open_mv mV, IBTEST open $open_ua uA, low $low_ua uA, high $&high_ua uA, pin current $&pin_ua uA"

  if $open_mv > $open_worst_mv
    set open_worst_mv = $open_mv
  end
  if code_pct > $code_worst_pct
    set code_worst_pct = "$&code_pct"
  end
  if pin_ua > $pin_worst_ua
    set pin_worst_ua = "$&pin_ua"
  end
end

let open_worst_mv = $open_worst_mv
let code_worst_pct = $code_worst_pct
let pin_worst_ua = $pin_worst_ua
print open_worst_mv
print code_worst_pct
print pin_worst_ua
.endc

.end

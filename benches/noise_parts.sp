vanlin noise_parts: output noise of every device, 1 kHz to 20 MHz
* ------------------------------------------------------------------------------
* noise_parts.sp    output noise of the whole circuit, device by device
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* ------------------------------------------------------------------------------
* Source, 100 Ohm differential
* ------------------------------------------------------------------------------

VCM  srccm 0     {vocm}
VSP  srcp  srccm DC 0 AC 0.5
VSN  srccm srcn  DC 0 AC 0.5
RSP  srcp  inp   50
RSN  srcn  inn   50

* ------------------------------------------------------------------------------
* Circuit and ADC load
* ------------------------------------------------------------------------------

Xdut inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd 0 vanlin

CLP  outp  0     {cload}
CLN  outn  0     {cload}

* ------------------------------------------------------------------------------
* Operating state, noise by device, rppd check
* ------------------------------------------------------------------------------
* The last argument of noise (points per summary, 1) keeps every noise
* generator of every device in both noise plots, which are written whole as
* ASCII raw files for vanlin.noise_parts.

.control
set num_threads=1
op
let vcm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm))
let tail_ma = 1e3 * abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
print vcm_error_mv
print tail_ma
set checked_tail = $&tail_ma

if abs(vcm_error_mv) < 50 & abs(tail_ma / 1.2 - 1) < 0.3
  noise v(outp, outn) VSP dec 50 1k 20meg 1

  let tail_noise_ma = 1e3 * abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
  if abs(tail_noise_ma / $checked_tail - 1) > 1e-4
    echo Error: the noise analysis settled at another operating point
  end

  * integrated parts
  let onoise_uv = 1e6 * onoise_total
  print onoise_uv
  set filetype=ascii
  write noise_parts_total.raw

  * density parts, 1 MHz at point 150
  setplot previous
  if abs(frequency[150] / 1e6 - 1) < 1e-9
    let density_nv = 1e9 * onoise_spectrum[150]
    print density_nv
  else
    echo Error: the noise sweep has no point at 1 MHz
  end
  write noise_parts_density.raw

  * first unit of R1P against 4kTR
  * Its noise voltage sits in series with VSP, so its gain is that of VSP
  * alone, taken from an AC run after the noise plots are written.
  let r1p_part_nv = 1e9 * onoise_n.xdut.xfeedback.xr1pa.nr1[150]
  let r1p_ohm = @n.xdut.xfeedback.xr1pa.nr1[r_dc]
  let temp_c = @rsp[temp]
  * the AC run opens a plot of its own, so the figures cross as variables
  set r1p_part = "$&r1p_part_nv"
  set r1p_resistance = "$&r1p_ohm"
  set r1p_temperature = "$&temp_c"
  alter vsn acmag = 0
  alter vsp acmag = 1
  ac lin 1 1meg 1meg
  let r1p_part_nv = $r1p_part
  let r1p_ohm = $r1p_resistance
  let temp_c = $r1p_temperature
  let r1p_gain = mag(v(outp) - v(outn))
  let r1p_expected_nv = 1e9 * sqrt(4 * 1.380649e-23 * (temp_c + 273.15) * r1p_ohm) * r1p_gain
  let rppd_ratio = r1p_part_nv / r1p_expected_nv
  print temp_c
  print r1p_ohm
  print r1p_gain
  print r1p_part_nv
  print r1p_expected_nv
  print rppd_ratio
  if abs(rppd_ratio - 1) > 0.01
    echo Error: the first unit of R1P does not give 4kTR at the output
  end
else
  echo operating state out of range, no figures
end
.endc

.end

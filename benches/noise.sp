vanlin noise: differential output noise, 1 kHz to 20 MHz
* ------------------------------------------------------------------------------
* noise.sp    output noise of the whole circuit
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
* Operating state, then noise
* ------------------------------------------------------------------------------
* .noise works on the operating point, so the state is checked on that very
* point, and no figure is printed from a circuit that is stuck.

.control
set num_threads=1
op
let vcm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm))
let tail_ma = 1e3 * abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
print vcm_error_mv
print tail_ma
set checked_tail = $&tail_ma

if abs(vcm_error_mv) < 50 & abs(tail_ma / 1.2 - 1) < 0.3
  noise v(outp, outn) VSP dec 50 1k 20meg

  * .noise solves its own operating point, which must be the one checked
  let tail_noise_ma = 1e3 * abs(@n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids])
  if abs(tail_noise_ma / $checked_tail - 1) > 1e-4
    echo Error: the noise analysis settled at another operating point
  end

  * noise leaves the integrated plot current and the spectrum just before it
  let onoise_uv = 1e6 * onoise_total
  print onoise_uv

  * density spectrum for the datasheet, in nV/rtHz
  setplot previous
  let density_spectrum_nv = 1e9 * onoise_spectrum
  set wr_singlescale
  set wr_vecnames
  wrdata noise_density.dat density_spectrum_nv

  * meas refuses noise plots, so 1 MHz is taken as point 150 of the sweep
  if abs(frequency[150] / 1e6 - 1) < 1e-9
    let density_nv = 1e9 * onoise_spectrum[150]
    print density_nv
  else
    echo Error: the noise sweep has no point at 1 MHz
  end
else
  echo operating state out of range, no figures
end
.endc

.end

vanlin op: headroom, gate stress and K3gm null from a full-scale transient
* ------------------------------------------------------------------------------
* op.sp    operating point at the signal peaks
* ------------------------------------------------------------------------------

.include netlist/core.sp
.include netlist/vanlin.sp
.include benches/lib/drive.inc
.include benches/lib/trim.inc

.param vdd  = 3.3
.param vocm = 1.3
.param cload = 2p

* ------------------------------------------------------------------------------
* Source, 100 Ohm differential, 1.6 Vppd at 10 MHz
* ------------------------------------------------------------------------------

VCM     srccm  0      {vocm}
VSP     srcp   srccm  SIN(0 0.4 10meg)
VSN     srccm  srcn   SIN(0 0.4 10meg)
RSP     srcp   inp    50
RSN     srcn   inn    50

* ------------------------------------------------------------------------------
* Circuit and ADC load
* ------------------------------------------------------------------------------

Xdut    inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd 0 vanlin

CLP     outp   0      {cload}
CLN     outn   0      {cload}

* ------------------------------------------------------------------------------
* K3gm replica
* ------------------------------------------------------------------------------
* Same size as M4, alone, for the DC sweep. Its drain is set to the drain
* voltage of M4 before the sweep.

VDK3    dk3    0      1.3
VGK3    gk3    0      0.9
XMK3    dk3    gk3    0      0      sg13_hv_nmos w=300.8u l=0.45u ng=64

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(outp) v(outn) v(vocm) i(vdk3)
+ @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[vsat]
+ @n.xdut.xcore.xota.xm5p.nsg13_hv_pmos[vsat]
+ @n.xdut.xcore.xota.xm5n.nsg13_hv_pmos[vsat]
+ @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[vgs]
+ @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[vds]
+ @n.xdut.xcore.xota.xm4n.nsg13_hv_nmos[vgs]
+ @n.xdut.xcore.xota.xmtp.nsg13_hv_pmos[vsat]
+ @n.xdut.xcore.xota.xmtp.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xota.xmtn.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xota.xmsfp.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xota.xmsfn.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xota.xmtn.nsg13_hv_pmos[vsat]
+ @n.xdut.xcore.xota.xmcp.nsg13_hv_pmos[vsat]
+ @n.xdut.xcore.xota.xmcn.nsg13_hv_pmos[vsat]
+ @n.xdut.xcore.xota.xmcasp.nsg13_hv_nmos[vsat]
+ @n.xdut.xcore.xota.xmcasn.nsg13_hv_nmos[vsat]
+ @n.xdut.xcore.xota.xmsfp.nsg13_hv_nmos[vsat]
+ @n.xdut.xcore.xota.xmsfn.nsg13_hv_nmos[vsat]
+ @n.xdut.xcore.xota.xmscp.nsg13_hv_nmos[vsat]
+ @n.xdut.xcore.xota.xmscn.nsg13_hv_nmos[vsat]
+ @n.xdut.xcore.xcmfb.xmta.nsg13_hv_pmos[vsat]
+ @n.xdut.xcore.xcmfb.xmtb.nsg13_hv_pmos[vsat]
+ @n.xdut.xcore.xota.xm1.nsg13_hv_pmos[vgs]
+ @n.xdut.xcore.xota.xm2.nsg13_hv_pmos[vgs]
+ @n.xdut.xcore.xcmfb.xmpa.nsg13_hv_pmos[vgs]

* two periods settle, two are measured
tran 0.1n 400n 0 0.1n
set tranplot = $curplot

let outcm  = (v(outp) + v(outn)) / 2
meas tran outcm_v avg outcm from = 200n to = 400n
meas tran vocm_v  avg v(vocm) from = 200n to = 400n
meas tran tail    avg @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[ids] from = 200n to = 400n
let tail_ma = tail * 1e3
echo "tail_ma = $&tail_ma"
let state = abs(outcm_v - vocm_v) lt 0.05 and abs(tail / 1.2e-3 - 1) lt 0.3
if state = 0
  echo "state_ok = 0"
  quit
end
echo "state_ok = 1"

* ------------------------------------------------------------------------------
* Headroom at the signal peaks
* ------------------------------------------------------------------------------
* vsat is the PSP103 output vds - vdss, type-normalised, so the margin of
* every device is its smallest vsat over the measured periods.

meas tran m3   min @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[vsat]     from = 200n to = 400n
meas tran m5p  min @n.xdut.xcore.xota.xm5p.nsg13_hv_pmos[vsat]    from = 200n to = 400n
meas tran m5n  min @n.xdut.xcore.xota.xm5n.nsg13_hv_pmos[vsat]    from = 200n to = 400n
meas tran mtp  min @n.xdut.xcore.xota.xmtp.nsg13_hv_pmos[vsat]    from = 200n to = 400n
meas tran mtn  min @n.xdut.xcore.xota.xmtn.nsg13_hv_pmos[vsat]    from = 200n to = 400n
meas tran mcp  min @n.xdut.xcore.xota.xmcp.nsg13_hv_pmos[vsat]    from = 200n to = 400n
meas tran mcn  min @n.xdut.xcore.xota.xmcn.nsg13_hv_pmos[vsat]    from = 200n to = 400n
meas tran mcap min @n.xdut.xcore.xota.xmcasp.nsg13_hv_nmos[vsat]  from = 200n to = 400n
meas tran mcan min @n.xdut.xcore.xota.xmcasn.nsg13_hv_nmos[vsat]  from = 200n to = 400n
meas tran msfp min @n.xdut.xcore.xota.xmsfp.nsg13_hv_nmos[vsat]   from = 200n to = 400n
meas tran msfn min @n.xdut.xcore.xota.xmsfn.nsg13_hv_nmos[vsat]   from = 200n to = 400n
meas tran mscp min @n.xdut.xcore.xota.xmscp.nsg13_hv_nmos[vsat]   from = 200n to = 400n
meas tran mscn min @n.xdut.xcore.xota.xmscn.nsg13_hv_nmos[vsat]   from = 200n to = 400n
meas tran mta  min @n.xdut.xcore.xcmfb.xmta.nsg13_hv_pmos[vsat]   from = 200n to = 400n
meas tran mtb  min @n.xdut.xcore.xcmfb.xmtb.nsg13_hv_pmos[vsat]   from = 200n to = 400n

let margin_m3_mv      = 1e3 * m3
let margin_m5_mv      = 1e3 * min(m5p, m5n)
let margin_top_mv     = 1e3 * min(mtp, mtn)
let margin_topcas_mv  = 1e3 * min(mcp, mcn)
let margin_cascode_mv = 1e3 * min(mcap, mcan)
let margin_sink_mv    = 1e3 * min(min(msfp, msfn), min(mscp, mscn))
let margin_cmfb_mv    = 1e3 * min(mta, mtb)
echo "margin_m3_mv = $&margin_m3_mv"
echo "margin_m5_mv = $&margin_m5_mv"
echo "margin_top_mv = $&margin_top_mv"
echo "margin_topcas_mv = $&margin_topcas_mv"
echo "margin_cascode_mv = $&margin_cascode_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_cmfb_mv = $&margin_cmfb_mv"

* ------------------------------------------------------------------------------
* Fixed share of the folding sinks
* ------------------------------------------------------------------------------
* The fixed sink must carry less than its top source, or the state with both
* outputs at VDD and the CMFB cut off holds by itself.

meas tran itp  avg @n.xdut.xcore.xota.xmtp.nsg13_hv_pmos[ids]     from = 200n to = 400n
meas tran itn  avg @n.xdut.xcore.xota.xmtn.nsg13_hv_pmos[ids]     from = 200n to = 400n
meas tran ifp  avg @n.xdut.xcore.xota.xmsfp.nsg13_hv_nmos[ids]    from = 200n to = 400n
meas tran ifn  avg @n.xdut.xcore.xota.xmsfn.nsg13_hv_nmos[ids]    from = 200n to = 400n
let fixed_to_top = max(ifp / itp, ifn / itn)
echo "fixed_to_top = $&fixed_to_top"

* ------------------------------------------------------------------------------
* Gate-source stress
* ------------------------------------------------------------------------------
* The signal devices are taken over the measured periods, every other device
* at the end of the run, where its gate is static.

meas tran g1   max @n.xdut.xcore.xota.xm1.nsg13_hv_pmos[vgs]      from = 200n to = 400n
meas tran g2   max @n.xdut.xcore.xota.xm2.nsg13_hv_pmos[vgs]      from = 200n to = 400n
meas tran g4p  max @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[vgs]     from = 200n to = 400n
meas tran g4n  max @n.xdut.xcore.xota.xm4n.nsg13_hv_nmos[vgs]     from = 200n to = 400n
meas tran gpa  max @n.xdut.xcore.xcmfb.xmpa.nsg13_hv_pmos[vgs]    from = 200n to = 400n
let vgs_max_v = max(max(max(g1, g2), max(g4p, g4n)), gpa)

foreach dev
+ @n.xdut.xcore.xota.xmsn.nsg13_hv_nmos[vgs] @n.xdut.xcore.xota.xmr.nsg13_hv_nmos[vgs] @n.xdut.xcore.xota.xmcasp.nsg13_hv_nmos[vgs]
+ @n.xdut.xcore.xota.xmcasn.nsg13_hv_nmos[vgs] @n.xdut.xcore.xota.xmsfp.nsg13_hv_nmos[vgs] @n.xdut.xcore.xota.xmsfn.nsg13_hv_nmos[vgs]
+ @n.xdut.xcore.xota.xmscp.nsg13_hv_nmos[vgs] @n.xdut.xcore.xota.xmscn.nsg13_hv_nmos[vgs] @n.xdut.xcore.xcmfb.xmda.nsg13_hv_nmos[vgs]
+ @n.xdut.xcore.xcmfb.xmdb.nsg13_hv_nmos[vgs] @n.xdut.xbias.xm1.nsg13_hv_nmos[vgs] @n.xdut.xbias.xm2.nsg13_hv_nmos[vgs]
+ @n.xdut.xbias.xm2c.nsg13_hv_nmos[vgs] @n.xdut.xbias.xms3.nsg13_hv_nmos[vgs] @n.xdut.xbias.xms4.nsg13_hv_nmos[vgs]
+ @n.xdut.xbias.xmb2.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmb3.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmdc.nsg13_hv_nmos[vgs]
+ @n.xdut.xbias.xmd.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmu9.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmc9.nsg13_hv_nmos[vgs]
+ @n.xdut.xbias.xmu3.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmc3.nsg13_hv_nmos[vgs] @n.xdut.xbias.xsw3.nsg13_hv_nmos[vgs]
+ @n.xdut.xbias.xmu2.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmc2.nsg13_hv_nmos[vgs] @n.xdut.xbias.xsw2.nsg13_hv_nmos[vgs]
+ @n.xdut.xbias.xmu1.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmc1.nsg13_hv_nmos[vgs] @n.xdut.xbias.xsw1.nsg13_hv_nmos[vgs]
+ @n.xdut.xbias.xmu0.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmc0.nsg13_hv_nmos[vgs] @n.xdut.xbias.xsw0.nsg13_hv_nmos[vgs]
+ @n.xdut.xbias.xmnmc.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmnm.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmop.nsg13_hv_nmos[vgs]
+ @n.xdut.xbias.xmopc.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmoc.nsg13_hv_nmos[vgs] @n.xdut.xbias.xmocc.nsg13_hv_nmos[vgs]
+ @n.xdut.xcore.xota.xmrc.nsg13_hv_nmos[vgs] @n.xdut.xcore.xcmfb.xmdac.nsg13_hv_nmos[vgs] @n.xdut.xcore.xcmfb.xmdbc.nsg13_hv_nmos[vgs]
+ @n.xdut.xcore.xcmfb.xmrc.nsg13_hv_nmos[vgs] @n.xdut.xcore.xcmfb.xmr.nsg13_hv_nmos[vgs]
  let vgs_now = abs($dev)
  if vgs_now gt vgs_max_v
    let vgs_max_v = vgs_now
  end
end
foreach dev
+ @n.xdut.xcore.xota.xmbp.nsg13_hv_pmos[vgs] @n.xdut.xcore.xota.xmsa.nsg13_hv_pmos[vgs] @n.xdut.xcore.xota.xmsb.nsg13_hv_pmos[vgs]
+ @n.xdut.xcore.xota.xm3.nsg13_hv_pmos[vgs] @n.xdut.xcore.xota.xmtp.nsg13_hv_pmos[vgs] @n.xdut.xcore.xota.xmtn.nsg13_hv_pmos[vgs]
+ @n.xdut.xcore.xota.xmcp.nsg13_hv_pmos[vgs] @n.xdut.xcore.xota.xmcn.nsg13_hv_pmos[vgs] @n.xdut.xcore.xota.xm5p.nsg13_hv_pmos[vgs]
+ @n.xdut.xcore.xota.xm5n.nsg13_hv_pmos[vgs] @n.xdut.xcore.xcmfb.xmbc.nsg13_hv_pmos[vgs] @n.xdut.xcore.xcmfb.xmta.nsg13_hv_pmos[vgs]
+ @n.xdut.xcore.xcmfb.xmtb.nsg13_hv_pmos[vgs] @n.xdut.xcore.xcmfb.xmpb.nsg13_hv_pmos[vgs] @n.xdut.xbias.xm3.nsg13_hv_pmos[vgs]
+ @n.xdut.xbias.xm4.nsg13_hv_pmos[vgs] @n.xdut.xbias.xms1.nsg13_hv_pmos[vgs] @n.xdut.xbias.xms2.nsg13_hv_pmos[vgs]
+ @n.xdut.xbias.xmb1.nsg13_hv_pmos[vgs] @n.xdut.xbias.xmb4.nsg13_hv_pmos[vgs] @n.xdut.xbias.xm5.nsg13_hv_pmos[vgs]
+ @n.xdut.xbias.xm5c.nsg13_hv_pmos[vgs] @n.xdut.xbias.xmt.nsg13_hv_pmos[vgs] @n.xdut.xbias.xmtc.nsg13_hv_pmos[vgs]
+ @n.xdut.xbias.xmob.nsg13_hv_pmos[vgs] @n.xdut.xbias.xmobc.nsg13_hv_pmos[vgs] @n.xdut.xbias.xmon.nsg13_hv_pmos[vgs]
+ @n.xdut.xbias.xmonc.nsg13_hv_pmos[vgs] @n.xdut.xbias.xmom.nsg13_hv_pmos[vgs] @n.xdut.xbias.xmomc.nsg13_hv_pmos[vgs]
+ @n.xdut.xcore.xcmfb.xmtr.nsg13_hv_pmos[vgs]
  let vgs_now = abs($dev)
  if vgs_now gt vgs_max_v
    let vgs_max_v = vgs_now
  end
end
echo "vgs_max_v = $&vgs_max_v"

* ------------------------------------------------------------------------------
* M4 and its K3gm null
* ------------------------------------------------------------------------------

meas tran id4  avg @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[ids]     from = 200n to = 400n
meas tran vgs4 avg @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[vgs]     from = 200n to = 400n
meas tran vds4 avg @n.xdut.xcore.xota.xm4p.nsg13_hv_nmos[vds]     from = 200n to = 400n
let id_m4_ma = id4 * 1e3
echo "id_m4_ma = $&id_m4_ma"
echo "vgs_m4_v = $&vgs4"

* The null is where d3Id/dVgs3 turns from positive (weak inversion) to
* negative (mobility reduction). Keep the 10 mV step, because a 2 mV sweep
* put a spurious zero into the third derivative here.
alter @vdk3[dc] = $&vds4
dc VGK3 0.5 1.3 10m
let id3    = -i(vdk3)
let gm3    = deriv(id3)
let k3     = deriv(deriv(gm3))
meas dc k3_null_v when k3 = 0 fall = 1 from = 0.65
let k3_offset_mv = 1e3 * ({$tranplot}.vgs4 - k3_null_v)
echo "k3_offset_mv = $&k3_offset_mv"
.endc

.end

* ------------------------------------------------------------------------------
* bias.sp    trimmed weak-inversion bias generator
* ------------------------------------------------------------------------------

.subckt bias TRIM3 TRIM2 TRIM1 TRIM0 PD IBTEST IREFP IREFN IREFC PDH PDL PDS WKN VOCM VDD VSS

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* Beta multiplier with K = 8. The NMOS pair runs in weak to moderate inversion,
* so the core current is close to n VT ln(8) / R, about 4 uA.

* W/L 50 keeps M1 near IC 0.4 at 4 uA; L 2u for lower DIBL
XM1   ncore  ncore  VSS    VSS  sg13_hv_nmos w=100u l=2u  ng=10
* K = 8 against M1, same finger, one instance
XM2   m2d    ncore  rtop   VSS  sg13_hv_nmos w=800u l=2u  ng=80
* stacked diode and cascode hold the drain of M2 at that of M1, which sets
* the supply rejection; their gate needs no bias path of its own
XM1C  nstack nstack ncore  VSS  sg13_hv_nmos w=40u  l=1u  ng=4
XM2C  pcore  nstack m2d    VSS  sg13_hv_nmos w=40u  l=1u  ng=4
* strong inversion, long L for matching of the two branches
XM3   nstack pcore  VDD    VDD  sg13_hv_pmos w=20u  l=6u  ng=2
XM4   pcore  pcore  VDD    VDD  sg13_hv_pmos w=20u  l=6u  ng=2
* 59 squares, trimmed so that code 8 gives 50 uA at tt
XR1   rtop   VSS    VSS    rppd w=1u l=59u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While the core is off, MS1 and MS2 pull kick up and MS4 draws current from
* pcore into M1. Once the core runs, MS3 holds kick near VSS and MS4 is cut
* off with a negative gate-source voltage. The gate of MS2 sits on PDH, at
* VSS while running, and its source one diode drop below VDD, so its
* gate-source voltage stays near 2.1 V at VDD = 3.6 V. While powered down PDH
* lifts the gate to within 0.6 V of VDD, which stops the standing current.

* long L limits the standing current to about 0.2 uA
XMS1  kickm  kickm  VDD    VDD  sg13_hv_pmos w=1u   l=40u
XMS2  kick   PDH    kickm  VDD  sg13_hv_pmos w=1u   l=40u
* half of M1, still several times stronger than MS1 and MS2
XMS3  kick   ncore  VSS    VSS  sg13_hv_nmos w=50u  l=2u  ng=5
* injects into M1 rather than the stack, where body effect starved it at ss_cold
XMS4  pcore  kick   ncore  VSS  sg13_hv_nmos w=10u  l=1u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

* 2 uA copy of the core into a long diode, ncasc near 1.5 V
XMB1  ncasc  pcore  VDD    VDD  sg13_hv_pmos w=10u  l=6u
XMB2  ncasc  ncasc  VSS    VSS  sg13_hv_nmos w=1u   l=18u
* 1 uA weak-inversion copy into a long diode, pcasc near VDD - 1.6 V
XMB3  pcasc  ncore  VSS    VSS  sg13_hv_nmos w=25u  l=2u  ng=2
XMB4  pcasc  pcasc  VDD    VDD  sg13_hv_pmos w=1u   l=12u

* ------------------------------------------------------------------------------
* Supply release
* ------------------------------------------------------------------------------
* The output currents are held off until the supply gives the ota's tail M3
* headroom at the applied VOCM. Below that M3 falls into triode, the input
* pair then passes the output common mode back in phase through the feedback
* network, and the common mode relaxes rail to rail at a few MHz. A replica
* of M3 and M1 with its gate on VOCM sets the threshold, so it follows VOCM and
* the PMOS threshold as the need does. Hold rises only while the supply is
* below the threshold, so no gate here sees more than 3.0 V.

* M3 replica, 4 uA, a copy of M4
XMHT  hsrc   pcore  VDD    VDD  sg13_hv_pmos w=20u  l=6u  ng=2
* 0.3 V drop, which puts the threshold about 0.3 V above the supply at
* which the common mode first settles
XRHT  hsrc   hmid   VSS         rppd w=0.5u l=144u
* M1 replica at twice its current density, for margin; bulk on its source
XMHP  hdet   VOCM   hmid   hmid sg13_hv_pmos w=2u   l=0.4u
* mirror of the replica current, compared with 3.2 uA from XMHU at hold, so
* hold falls once XMHT is within reach of saturation
XMHN  hdet   hdet   VSS    VSS  sg13_hv_nmos w=4u   l=2u
XMHM  hold   hdet   VSS    VSS  sg13_hv_nmos w=4u   l=2u
XMHU  hold   pcore  VDD    VDD  sg13_hv_pmos w=16u  l=6u  ng=2
* clamps ndac while hold is high, which stops the DAC and every output mirror
XMHD  ndac   hold   VSS    VSS  sg13_hv_nmos w=2u   l=1u

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------
* A 4 uA copy of the core sets the gate of 1 uA strong-inversion units
* (W 2u, L 6u, about 0.25 V overdrive, so they match far better than the core
* devices would). The DAC sums 32 + code units into psum. Each switch is an
* NMOS driven from its pin. With the pin high its source sits just below
* psw, so its gate-source voltage stays near 1.2 V. With the pin low the leg
* collapses to VSS and the switch sees none.

* copy of M4, cascoded against supply
XM5   m5d    pcore  VDD    VDD  sg13_hv_pmos w=20u  l=6u  ng=2
XM5C  ndac   pcasc  m5d    VDD  sg13_hv_pmos w=20u  l=1u  ng=2
* reference diode, 4 units with their cascode
XMDC  ndac   ncasc  mdd    VSS  sg13_hv_nmos w=8u   l=1u  ng=4
XMD   mdd    ndac   VSS    VSS  sg13_hv_nmos w=8u   l=6u  ng=4

* Cascode of the four switches. While powered down psum rises to VDD, and a
* switch whose pin is low would see all of it across its gate.
XSWC  psum   pcore  psw    VSS  sg13_hv_nmos w=8u   l=0.6u

* fixed part, 32 units, so code 0 gives 0.8 of code 8; cascodes at L 1u
* only need a low gate-source voltage, they play no part in matching
XMU9  u9     ndac   VSS    VSS  sg13_hv_nmos w=64u  l=6u  ng=32
XMC9  psum   ncasc  u9     VSS  sg13_hv_nmos w=64u  l=1u  ng=32

* Open-pin pull-downs, 1 uA copies of M1, so that an open pin reads as 0.
* Each sits below a cascode on pcore, because ncore falls to VSS while
* powered down and a pin held high would then lie across its gate.
XPD3  pdc3   ncore  VSS    VSS  sg13_hv_nmos w=25u  l=2u  ng=2
XPG3  TRIM3  pcore  pdc3   VSS  sg13_hv_nmos w=4u   l=0.6u
XPD2  pdc2   ncore  VSS    VSS  sg13_hv_nmos w=25u  l=2u  ng=2
XPG2  TRIM2  pcore  pdc2   VSS  sg13_hv_nmos w=4u   l=0.6u
XPD1  pdc1   ncore  VSS    VSS  sg13_hv_nmos w=25u  l=2u  ng=2
XPG1  TRIM1  pcore  pdc1   VSS  sg13_hv_nmos w=4u   l=0.6u
XPD0  pdc0   ncore  VSS    VSS  sg13_hv_nmos w=25u  l=2u  ng=2
XPG0  TRIM0  pcore  pdc0   VSS  sg13_hv_nmos w=4u   l=0.6u

* bit 3, 8 units; switch L 0.6u because its gate swings rail to rail, and
* W 4u keeps its triode drop small at 8 uA
XMU3  u3     ndac   VSS    VSS  sg13_hv_nmos w=16u  l=6u  ng=8
XMC3  c3     ncasc  u3     VSS  sg13_hv_nmos w=16u  l=1u  ng=8
XSW3  psw    TRIM3  c3     VSS  sg13_hv_nmos w=4u   l=0.6u

* bit 2, 4 units
XMU2  u2     ndac   VSS    VSS  sg13_hv_nmos w=8u   l=6u  ng=4
XMC2  c2     ncasc  u2     VSS  sg13_hv_nmos w=8u   l=1u  ng=4
XSW2  psw    TRIM2  c2     VSS  sg13_hv_nmos w=2u   l=0.6u

* bit 1, 2 units
XMU1  u1     ndac   VSS    VSS  sg13_hv_nmos w=4u   l=6u  ng=2
XMC1  c1     ncasc  u1     VSS  sg13_hv_nmos w=4u   l=1u  ng=2
XSW1  psw    TRIM1  c1     VSS  sg13_hv_nmos w=2u   l=0.6u

* bit 0, 1 unit
XMU0  u0     ndac   VSS    VSS  sg13_hv_nmos w=2u   l=6u
XMC0  c0     ncasc  u0     VSS  sg13_hv_nmos w=2u   l=1u
XSW0  psw    TRIM0  c0     VSS  sg13_hv_nmos w=2u   l=0.6u

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
* 10 uA PMOS units (W 24u, L 4u) and NMOS units (W 9u, L 4u), each with a
* cascode at the same current density. The summing diode holds 4 units and
* every output 5, so code 8 gives 50 uA on each line.

* summing diode, 4 units for 40 uA at code 8
XMT   mtd    psum   VDD    VDD  sg13_hv_pmos w=96u  l=4u  ng=4
XMTC  psum   pcasc  mtd    VDD  sg13_hv_pmos w=96u  l=1u  ng=4

* IBTEST, sourced, 5 units
XMOB  mobd   psum   VDD    VDD  sg13_hv_pmos w=120u l=4u  ng=5
XMOBC ibout  pcasc  mobd   VDD  sg13_hv_pmos w=120u l=1u  ng=5
* 2 kOhm limits the current that a tester drives into the drain junction of
* XMOBC while VDD is off, and costs 0.1 V at 50 uA
XRTEST ibout IBTEST VSS         rppd w=2u   l=15u

* IREFN, sourced, 5 units
XMON  mond   psum   VDD    VDD  sg13_hv_pmos w=120u l=4u  ng=5
XMONC IREFN  pcasc  mond   VDD  sg13_hv_pmos w=120u l=1u  ng=5

* feed of the NMOS master, 5 units
XMOM  momd   psum   VDD    VDD  sg13_hv_pmos w=120u l=4u  ng=5
XMOMC nout   pcasc  momd   VDD  sg13_hv_pmos w=120u l=1u  ng=5

* NMOS master diode, 5 units at 50 uA
XMNMC nout   ncasc  mnmd   VSS  sg13_hv_nmos w=45u  l=1u  ng=5
XMNM  mnmd   nout   VSS    VSS  sg13_hv_nmos w=45u  l=4u  ng=5

* IREFP, sunk, 1:1 with the master
XMOP  mopd   nout   VSS    VSS  sg13_hv_nmos w=45u  l=4u  ng=5
XMOPC IREFP  ncasc  mopd   VSS  sg13_hv_nmos w=45u  l=1u  ng=5

* IREFC, sunk, 1:1 with the master
XMOC  mocd   nout   VSS    VSS  sg13_hv_nmos w=45u  l=4u  ng=5
XMOCC IREFC  ncasc  mocd   VSS  sg13_hv_nmos w=45u  l=1u  ng=5

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* PD reaches no gate. An rhigh divider, which also pulls an open pin to VSS
* with every current off, gives PDH at 0.8 PD for the NMOS clamps (2.9 V at
* PD = 3.6 V), pdlo at 0.25 PD and pdbot at 0.15 PD. PDL drives the PMOS
* clamps: VDD while running, pulled to pdlo while down, which puts about
* 2.7 V on them at 3.6 V without a rail-to-rail swing. The rhigh heads make a
* short piece read high, so the lengths give 0.8 as simulated, not as drawn.

* 1 MOhm in 50 kOhm units, 3.6 uA from a pin at 3.6 V
XRPA  PD     PDH    VSS         rhigh w=0.5u  l=73.6u
XRPB  PDH    pdlo   VSS         rhigh w=0.5u  l=202.4u
XRPC  pdlo   pdbot  VSS         rhigh w=0.5u  l=36.8u
XRPD  pdbot  VSS    VSS         rhigh w=0.5u  l=55.2u

* Trickle sinks, tens of nA while down, so that pcore and pcasc sit 0.3 V or
* more below VDD. A diode line left at VDD put 3.4 V across XMS4, XMHU and the
* cascodes whose drains fall to VSS.
XTK   pcore  pdlo   VSS    VSS  sg13_hv_nmos w=0.5u l=50u
XTQ   pcasc  pdlo   VSS    VSS  sg13_hv_nmos w=0.5u l=50u

* PDL pulled up by a 1 uA copy of the core once it runs, pulled down to pdlo
* while PDH is high. The cascode's gate is on VDD, which keeps XPN's drain
* one threshold below VDD while running; on pcore it left PDL high for 0.8 us
* after PD rose at ss_cold.
XPU   PDL    pcore  VDD    VDD  sg13_hv_pmos w=5u   l=6u
XPC   PDL    VDD    pdm    VSS  sg13_hv_nmos w=2u   l=1u
XPN   pdm    PDH    pdlo   VSS  sg13_hv_nmos w=2u   l=1u

* Wake-up bypasses of the core's gate filters. PDS follows PDL, but is
* charged by 0.1 uA into 0.3 pF from pdbot, so the PMOS bypasses stay on for
* 1 us to 3 us after the core restarts and the filters' caps charge at the
* diodes' pace. From pdlo the window was 0.4 us at ss_cold, and the charge
* of a larger cap, dumped into the divider, slowed PDL's fall.
XPU2  PDS    pcore  VDD    VDD  sg13_hv_pmos w=1u   l=12u
XCPS  PDS    VSS                cap_cmim     w=14u  l=14u
XPC2  PDS    VDD    pdm2   VSS  sg13_hv_nmos w=2u   l=1u
XPN2  pdm2   PDH    pdbot  VSS  sg13_hv_nmos w=2u   l=1u

* WKN, the NMOS bypass gate, one diode below VDD while PDS is low. A wide
* diode puts XWS's threshold about 0.3 V above that of the PMOS bypasses, so
* the NMOS bypasses open a little later. Once PDS has risen XWS is off, and
* XWK pulls WKN down through the diode XWN, which then passes only leakage,
* to a level well below a diode drop. XWS's gate then sits almost VDD above
* its drain, above the 3.3 V of the design rules at the fast corners at 3.6 V
* (open). Held at pdbot while down.
XWC   wks    pcore  VDD    VDD  sg13_hv_pmos w=5u   l=6u
XWD   wkd    wkd    wks    VDD  sg13_hv_pmos w=4u   l=1u
XWS   WKN    PDS    wkd    VDD  sg13_hv_pmos w=2u   l=0.5u
XWN   WKN    WKN    wkl    VSS  sg13_hv_nmos w=1u   l=2u
XWK   wkl    ncore  VSS    VSS  sg13_hv_nmos w=5u   l=2u
XWP   WKN    PDH    pdbot  VSS  sg13_hv_nmos w=2u   l=1u

* NMOS clamps, L 1u because PDH swings 3.06 V: core and start-up held, DAC
* and NMOS master off, and hold kept from floating up under XMHU's leakage
XKC   ncore  PDH    VSS    VSS  sg13_hv_nmos w=2u   l=1u
XKK   kick   PDH    VSS    VSS  sg13_hv_nmos w=2u   l=1u
XKD   ndac   PDH    VSS    VSS  sg13_hv_nmos w=2u   l=1u
XKN   nout   PDH    VSS    VSS  sg13_hv_nmos w=2u   l=1u
XKH   hold   PDH    VSS    VSS  sg13_hv_nmos w=2u   l=1u

.ends bias

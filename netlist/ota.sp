* ------------------------------------------------------------------------------
* ota.sp    folded-cascode two-stage Miller OTA, PMOS input
* ------------------------------------------------------------------------------

.subckt ota VIP VIN VOP VON VCMC IREFP IREFN PDH PDL PDS WKN VDD VSS

* ------------------------------------------------------------------------------
* PMOS bias
* ------------------------------------------------------------------------------
* Unit PMOS finger 5.5u x 0.5u, 16.7 uA at the typical corner. Every PMOS
* source mirrors a 3-finger diode, so its ratios are whole fingers.

* diode for IREFP, 3 fingers at 50 uA
XMBP   IREFP  IREFP  VDD    VDD    sg13_hv_pmos w=16.5u  l=0.5u  ng=3

* Source gate filter, about 400 kHz
* M3 and the top sources take their gate through an RC held to VDD, as the
* sinks do below. What ripple the reference currents still carry at 1 MHz
* reaches the output common mode here and through the CMFB's tails in
* opposite senses, and the two cancel to within about 10 %.
XRFP   IREFP  irefpf VSS           rppd         w=0.5u   l=144u
XCFP   irefpf VDD                  cap_cmim     w=74u    l=46u

* M5 gate line
* M5 has a diode of its own, fed by a cascoded copy of the replica sink. Its
* gates see the output common mode through Cgd, and on the IREFP line that
* swing reached the top sources and the tail. The 3 pF cap holds the line.
XMB5   biasp5 biasp5 VDD    VDD    sg13_hv_pmos w=16.5u  l=0.5u  ng=3
* XMN5P keeps XMN5C's drain off biasp5, which sits at VDD while powered down.
* Its gate is on VDD, so that XMN5C's drain follows the supply as biasp5
* does; on irefpf it cost 1.3 dB of common-mode supply rejection at 1 MHz.
XMN5P  biasp5 VDD    n5c    VSS    sg13_hv_nmos w=15u    l=0.45u ng=1
XMN5C  n5c    IREFN  n5src  VSS    sg13_hv_nmos w=15u    l=0.45u ng=1
XMN5   n5src  replicaf VSS   VSS   sg13_hv_nmos w=18.8u  l=0.9u  ng=2
XCDP   VDD    biasp5               cap_cmim     w=45u    l=45u

* top cascode gate, two diodes below VDD, 50 uA from the replica gate
XMSA   stack  stack  VDD    VDD    sg13_hv_pmos w=16.5u  l=0.5u  ng=3
XMSB   biaspc biaspc stack  VDD    sg13_hv_pmos w=16.5u  l=0.5u  ng=3
XMSN   biaspc replicaf VSS   VSS   sg13_hv_nmos w=18.8u  l=0.9u  ng=2
* trickle of tens of nA, so that biaspc stays 0.3 V or more below VDD while
* powered down, with XMCP and XMCN's drains at VSS
XTP2   tp2    tp2    biaspc VDD    sg13_hv_pmos w=1u     l=50u
XTP1   tp1    tp1    tp2    VDD    sg13_hv_pmos w=1u     l=50u
XTP0   VSS    VSS    tp1    VDD    sg13_hv_pmos w=1u     l=50u

* ------------------------------------------------------------------------------
* NMOS bias
* ------------------------------------------------------------------------------
* XMR mirrors the folding sinks at their own current density, about 0.64 of
* that of M4, and the cascode gate sits one resistor drop above it. The sinks
* run wide for a low saturation voltage, and XRCAS splits the room below the
* gate of M4 so that the sinks (short at ff_cold) and the cascodes (short at
* ff_hot) both keep 0.1 V above saturation at the signal peaks in every
* mismatch sample. The drop is PTAT, so it cannot centre both at every
* temperature. XMRC holds the drain of XMR at the folding-node voltage, so the
* fixed sinks mirror it at equal Vds over the corners.
* XMR, XMSN and XMN5 share the fixed sinks' length, because a mirror from
* 0.45 um to 0.9 um left the fixed sinks between 0.26 mA and 0.80 mA over the
* corners. The longer replica sits about 35 mV higher, which XRCAS gives back.

XRCAS  IREFN   replica VSS         rppd         w=1u     l=29.5u
* holds the cascode line to VSS against the PMOS output's drain junction
XCBN   IREFN   VSS                 cap_cmim     w=74u    l=75u
* cascode replica at the current density of XMCASP
XMRC   replica IREFN   rsrc   VSS  sg13_hv_nmos w=15u    l=0.45u ng=1
XMR    rsrc    replica VSS    VSS  sg13_hv_nmos w=18.8u  l=0.9u  ng=2

* Sink gate filter, about 300 kHz
* Every copy of the replica takes its gate through an RC held to VSS, because
* the reference currents move by several percent per volt of supply at 1 MHz.
XRFR   replica replicaf VSS        rppd         w=0.5u   l=144u
XCFR   replicaf VSS                cap_cmim     w=74u    l=63u

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

* M3 1.2 mA, 24 x the diode
XM3    tail   irefpf VDD    VDD    sg13_hv_pmos w=396u   l=0.5u  ng=72
* M1, M2 0.6 mA each, gm/Id near 10 for 6 mS, bulk on the tail for headroom
XM1    foldp  VIP    tail   tail   sg13_hv_pmos w=600u   l=0.4u  ng=60
XM2    foldn  VIN    tail   tail   sg13_hv_pmos w=600u   l=0.4u  ng=60

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

* top sources 1.07 mA, 64 fingers, 1.0 mA for the cascode and about 70 uA
* for the common-mode load
XMTP   topp   irefpf VDD    VDD    sg13_hv_pmos w=352u   l=0.5u  ng=64
XMTN   topn   irefpf VDD    VDD    sg13_hv_pmos w=352u   l=0.5u  ng=64
* top cascodes, short and wide to keep the first-stage output light
XMCP   gatep  biaspc topp   VDD    sg13_hv_pmos w=200u   l=0.4u  ng=20
XMCN   gaten  biaspc topn   VDD    sg13_hv_pmos w=200u   l=0.4u  ng=20

* NMOS cascodes 1.0 mA, gm/Id near 11 for gm_c of 11 mS
XMCASP gatep  IREFN  foldp  VSS    sg13_hv_nmos w=300u   l=0.45u ng=30
XMCASN gaten  IREFN  foldn  VSS    sg13_hv_nmos w=300u   l=0.45u ng=30

* The sinks' current mismatch sets most of the differential offset. Each
* kind is longer at its old W/L, so its saturation voltage stays and its
* mismatch falls with the length. The CMFB sinks stop at 0.7 um, because their
* gates load VCMC and cost common-mode phase margin.
* fixed sinks 0.7 mA, 14 x the replica, below the 1.0 mA top source
XMSFP  foldp  replicaf VSS   VSS   sg13_hv_nmos w=264u   l=0.9u  ng=24
XMSFN  foldn  replicaf VSS   VSS   sg13_hv_nmos w=264u   l=0.9u  ng=24
* CMFB sinks 0.9 mA, about 6.4 x the cascoded CMFB diode in W/L
XMSCP  foldp  VCMC   VSS    VSS    sg13_hv_nmos w=263.2u l=0.7u  ng=28
XMSCN  foldn  VCMC   VSS    VSS    sg13_hv_nmos w=263.2u l=0.7u  ng=28

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* M4 2.5 mA, 64 fingers, the density at which its Vgs meets its K3gm null
XM4P   VOP    gatep  VSS    VSS    sg13_hv_nmos w=300.8u l=0.45u ng=64
XM4N   VON    gaten  VSS    VSS    sg13_hv_nmos w=300.8u l=0.45u ng=64
* M5 2.5 mA, 50 x the diode
XM5P   VOP    biasp5 VDD    VDD    sg13_hv_pmos w=825u   l=0.5u  ng=150
XM5N   VON    biasp5 VDD    VDD    sg13_hv_pmos w=825u   l=0.5u  ng=150

* Common-mode load on the M4 gates
* The tail's drain conductance closes a positive common-mode loop through the
* first stage (output, feedback network, pair, folding nodes), which made the
* CMFB loop latch at DC when broken. Two 2-finger copies of M4, driven from the
* mid-point of 50 kOhm across the gates, load the common mode alone.
XMLP   gatep  gatecm VSS    VSS    sg13_hv_nmos w=9.4u   l=0.45u ng=2
XMLN   gaten  gatecm VSS    VSS    sg13_hv_nmos w=9.4u   l=0.45u ng=2
XRLP   gatep  gatecm VSS           rppd         w=0.5u   l=96u
XRLN   gaten  gatecm VSS           rppd         w=0.5u   l=96u

* Cc 1.6 pF to the cascode source, bottom plate on the output
XCCP   foldp  VOP                  cap_cmim     w=32.7u  l=32.7u
XCCN   foldn  VON                  cap_cmim     w=32.7u  l=32.7u

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
* Each filtered source gate is clamped to its own rail, because the filter
* caps would otherwise hold the sources on for microseconds through their
* diodes' subthreshold tail. PDL swings at most 2.7 V and PDH 2.9 V.
XKFP   irefpf PDL    VDD    VDD    sg13_hv_pmos w=4u     l=0.5u
XK5    biasp5 PDL    VDD    VDD    sg13_hv_pmos w=4u     l=0.5u
XKR    replicaf PDH  VSS    VSS    sg13_hv_nmos w=4u     l=1u
XKV    VCMC   PDH    VSS    VSS    sg13_hv_nmos w=2u     l=1u
* M4 off at once, so the outputs rest at the source's common mode through the
* feedback network instead of sagging under M4's subthreshold tail
XKGP   gatep  PDH    VSS    VSS    sg13_hv_nmos w=1u     l=1u
XKGN   gaten  PDH    VSS    VSS    sg13_hv_nmos w=1u     l=1u
* the folding nodes, which the tail's leakage would lift to VDD
XKFA   foldp  PDH    VSS    VSS    sg13_hv_nmos w=1u     l=4u
XKFB   foldn  PDH    VSS    VSS    sg13_hv_nmos w=1u     l=4u
* Wake-up bypasses across the filter resistors, on for about 2 us after the
* clamps release. The PMOS sits in a well of its own on IREFP, because with
* its bulk on VDD the body effect all but turned it off.
XBFP   IREFP  PDS    irefpf IREFP  sg13_hv_pmos w=4u     l=0.5u
XBFR   replica WKN   replicaf VSS  sg13_hv_nmos w=4u     l=1u

.ends ota

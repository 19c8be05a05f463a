* ------------------------------------------------------------------------------
* cmfb.sp    common-mode feedback amplifier, resistive sense
* ------------------------------------------------------------------------------

.subckt cmfb VOP VON VOCM VCMC IREFC PDH PDL PDS WKN VDD VSS

* ------------------------------------------------------------------------------
* Sense
* ------------------------------------------------------------------------------
* The feed-forward caps keep the sense flat past the loop crossover, so the
* pair gate does not add a pole to the common-mode loop. They grow with the
* pair: at 10 um square against the doubled pair the sense sagged near the
* crossover, and a VOCM step, which skips the sense, overshot by 20 %.

XRSP   VOP    sense  VSS           rppd         w=1u     l=77.6u
XRSN   VON    sense  VSS           rppd         w=1u     l=77.6u
XCFP   sense  VOP                  cap_cmim     w=14.14u l=14.14u
XCFN   sense  VON                  cap_cmim     w=14.14u l=14.14u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* diode for IREFC at 50 uA, and split tails at 400 uA each, long for
* matching, because a tail mismatch appears as offset through the degeneration.
* The tails keep their old W/L, so their headroom stays, and at 3 um both
* tails fit one row of the core.
XMBC   IREFC  IREFC  VDD    VDD    sg13_hv_pmos w=66u    l=3u    ng=6
XMTA   srca   irefcf VDD    VDD    sg13_hv_pmos w=528u   l=3u    ng=24
XMTB   srcb   irefcf VDD    VDD    sg13_hv_pmos w=528u   l=3u    ng=24

* tail gate filter, about 150 kHz with the tails' own gates, as in the ota
XRFC   IREFC  irefcf VSS           rppd         w=0.5u   l=144u
XCFC   irefcf VDD                  cap_cmim     w=74u    l=46u
* power-down clamp
XKFC   irefcf PDL    VDD    VDD    sg13_hv_pmos w=4u     l=0.5u
XBFC   IREFC  PDS    irefcf IREFC  sg13_hv_pmos w=4u     l=0.5u

* The degeneration carries no bias current. It sets the loop gain, because
* the mirror into the folding sinks would otherwise put the common-mode
* crossover far above the differential one. The cap across it bypasses it
* near the crossover, a lead that offsets the pole at VCMC.
* A mismatch of the output diodes reaches the output common mode multiplied
* by the pair current over its transconductance, about 1 V. Each doubling of
* the current into twice the diode at half the degeneration keeps the loop gain
* and doubles the diode's gm, which moves the pole at VCMC up so that the
* diodes can grow. Three such steps from 50 uA and 40 kOhm give 400 uA here.
* The cap keeps the lead's zero near 50 MHz. A larger cap bought phase margin
* but moved the zero below the crossover, and a VOCM step overshot.
XRDEG  srca   srcb   VSS           rppd         w=1u     l=19.4u
XCDEG  srca   srcb                 cap_cmim     w=20.6u  l=20.6u

* pair, sense side drives the output diode, so a high common mode lowers VCMC
XMPA   VCMC   sense  srca   VDD    sg13_hv_pmos w=320u   l=0.4u  ng=32
XMPB   dummy  VOCM   srcb   VDD    sg13_hv_pmos w=320u   l=0.4u  ng=32

* ------------------------------------------------------------------------------
* Output diodes
* ------------------------------------------------------------------------------
* Both diodes are cascoded from a copy of the ota's cascode-gate branch, so
* their drains sit at the same voltage whatever level VCMC takes. XMDA then
* matches XMDB at DC, and the common-mode offset stays small.

XMTR   cref   irefcf VDD    VDD    sg13_hv_pmos w=66u    l=3u    ng=6
* cref held at WKN's level while powered down (pdbot, about 0.5 V), so that
* XMTR's drain stays off VSS. A diode stack from VDD did the same but cost
* 2.9 dB of common-mode supply rejection at 10 MHz.
XKCR   cref   PDH    WKN    VSS    sg13_hv_nmos w=1u     l=1u
XRCR   cref   crep   VSS           rppd         w=1u     l=28.0u
XMRC   crep   cref   csrc   VSS    sg13_hv_nmos w=15u    l=0.45u ng=1
XMR    csrc   crep   VSS    VSS    sg13_hv_nmos w=4.7u   l=0.45u ng=1

* 400 uA each, long, because their mismatch sets most of the offset and the
* current mismatch at a given current falls with the length alone. A longer
* diode lowers its own gm and cost 13 deg at ff_cold, so the area came from
* the current instead.
XMDAC  VCMC   cref   dioa   VSS    sg13_hv_nmos w=120u   l=0.45u ng=8
XMDA   dioa   gatea  VSS    VSS    sg13_hv_nmos w=212.8u l=3.6u  ng=16
XMDBC  dummy  cref   diob   VSS    sg13_hv_nmos w=120u   l=0.45u ng=8
XMDB   diob   dummy  VSS    VSS    sg13_hv_nmos w=212.8u l=3.6u  ng=16

* XMDA acts as a diode above 1 MHz only. Below, its gate follows the VOCM
* side, so VCMC becomes a high-impedance node and the loop gain at DC rises
* well above the 20 dB of a plain diode, which left the output common mode
* up to 126 mV off under mismatch. The cap is large against the gate of XMDA,
* so that the diode's gm is not divided down at the crossover. It grew with
* the doubled diodes, and at 45 um square it cost 6 deg at ff_cold.
XCDA   VCMC   gatea                cap_cmim     w=58u    l=58u
XRDA   dummy  gatea  VSS           rppd         w=0.5u   l=96u
* The lag of gatea behind dummy sets the output common-mode error while the
* tails settle, so XRDA is bypassed through the wake-up as well.
XBDA   dummy  WKN    gatea  VSS    sg13_hv_nmos w=4u     l=1u

.ends cmfb

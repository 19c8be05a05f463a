* ------------------------------------------------------------------------------
* cmfb.sp    common-mode feedback amplifier, resistive sense
* ------------------------------------------------------------------------------

.subckt cmfb VOP VON VOCM VCMC IREFC VDD VSS

* ------------------------------------------------------------------------------
* Sense
* ------------------------------------------------------------------------------
* The feed-forward caps keep the sense flat past the loop crossover, so the
* pair gate does not add a pole to the common-mode loop.

XRSP   VOP    sense  VSS           rppd         w=1u     l=77.6u
XRSN   VON    sense  VSS           rppd         w=1u     l=77.6u
XCFP   sense  VOP                  cap_cmim     w=10u    l=10u
XCFN   sense  VON                  cap_cmim     w=10u    l=10u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* diode for IREFC and split tails, 50 uA each, long for matching, because
* a tail mismatch appears as offset through the degeneration
XMBC   IREFC  IREFC  VDD    VDD    sg13_hv_pmos w=44u    l=2u    ng=8
XMTA   srca   IREFC  VDD    VDD    sg13_hv_pmos w=44u    l=2u    ng=8
XMTB   srcb   IREFC  VDD    VDD    sg13_hv_pmos w=44u    l=2u    ng=8

* The degeneration carries no bias current. It sets the loop gain, because
* the 1:36 mirror into the folding sinks would otherwise put the common-mode
* crossover far above the differential one. The cap across it bypasses it
* near the crossover, a lead that offsets the pole at VCMC.
XRDEG  srca   srcb   VSS           rppd         w=1u     l=155.4u
XCDEG  srca   srcb                 cap_cmim     w=7.07u  l=7.07u

* pair, sense side drives the output diode, so a high common mode lowers VCMC
XMPA   VCMC   sense  srca   VDD    sg13_hv_pmos w=40u    l=0.4u  ng=4
XMPB   dummy  VOCM   srcb   VDD    sg13_hv_pmos w=40u    l=0.4u  ng=4

* ------------------------------------------------------------------------------
* Output diodes
* ------------------------------------------------------------------------------
* Both diodes are cascoded from a copy of the ota's cascode-gate branch, so
* their drains sit at the same voltage whatever level VCMC takes. XMDA then
* matches XMDB at DC, and the common-mode offset stays small.

XMTR   cref   IREFC  VDD    VDD    sg13_hv_pmos w=44u    l=2u    ng=8
XRCR   cref   crep   VSS           rppd         w=1u     l=28.0u
XMRC   crep   cref   csrc   VSS    sg13_hv_nmos w=15u    l=0.45u ng=1
XMR    csrc   crep   VSS    VSS    sg13_hv_nmos w=4.7u   l=0.45u ng=1

* 50 uA each, large area, because their mismatch sets most of the offset
XMDAC  VCMC   cref   dioa   VSS    sg13_hv_nmos w=15u    l=0.45u ng=1
XMDA   dioa   gatea  VSS    VSS    sg13_hv_nmos w=18.8u  l=1.8u  ng=4
XMDBC  dummy  cref   diob   VSS    sg13_hv_nmos w=15u    l=0.45u ng=1
XMDB   diob   dummy  VSS    VSS    sg13_hv_nmos w=18.8u  l=1.8u  ng=4

* XMDA acts as a diode above 3 MHz only. Below, its gate follows the VOCM
* side, so VCMC becomes a high-impedance node and the loop gain at DC rises
* well above the 20 dB of a plain diode, which left the output common mode
* up to 126 mV off under mismatch.
XCDA   VCMC   gatea                cap_cmim     w=26u    l=26u
XRDA   dummy  gatea  VSS           rppd         w=0.5u   l=96u

.ends cmfb

* ------------------------------------------------------------------------------
* feedback.sp    rppd gain network, inverting gain of one
* ------------------------------------------------------------------------------

.subckt feedback INP INN VIP VIN VOP VON VSS

* R1 950 Ohm, R2 1000 Ohm, both w = 2u
XR1P   INP    VIN    VSS           rppd         w=2u     l=7.08u
XR1N   INN    VIP    VSS           rppd         w=2u     l=7.08u
XR2P   VOP    VIN    VSS           rppd         w=2u     l=7.47u
XR2N   VON    VIP    VSS           rppd         w=2u     l=7.47u

* Cf = Cin (R1 + 50) / R2, with Cin near 0.66 pF (Cgs of M1 and wiring)
XCFP   VIN    VOP                  cap_cmim     w=21u    l=21u
XCFN   VIP    VON                  cap_cmim     w=21u    l=21u

.ends feedback

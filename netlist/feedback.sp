* ------------------------------------------------------------------------------
* feedback.sp    rppd gain network, inverting gain of one
* ------------------------------------------------------------------------------

.subckt feedback INP INN VIP VIN VOP VON VSS

* R1 950 Ohm, R2 1000 Ohm from one 250 Ohm unit (w = 2u, l = 1.66u, heads
* included), so that R2 / (R1 + 50) holds at every corner and the array
* matches. R2 is four units in series, R1 three in series and then one unit
* beside four in series (250 Ohm || 1000 Ohm = 200 Ohm).

* R2 of the P side
XR2PA  VOP    r2p1   VSS           rppd         w=2u     l=1.66u
XR2PB  r2p1   r2p2   VSS           rppd         w=2u     l=1.66u
XR2PC  r2p2   r2p3   VSS           rppd         w=2u     l=1.66u
XR2PD  r2p3   VIN    VSS           rppd         w=2u     l=1.66u

* R1 of the P side
XR1PA  INP    r1p1   VSS           rppd         w=2u     l=1.66u
XR1PB  r1p1   r1p2   VSS           rppd         w=2u     l=1.66u
XR1PC  r1p2   r1p3   VSS           rppd         w=2u     l=1.66u
XR1PD  r1p3   VIN    VSS           rppd         w=2u     l=1.66u
XR1PE  r1p3   r1p4   VSS           rppd         w=2u     l=1.66u
XR1PF  r1p4   r1p5   VSS           rppd         w=2u     l=1.66u
XR1PG  r1p5   r1p6   VSS           rppd         w=2u     l=1.66u
XR1PH  r1p6   VIN    VSS           rppd         w=2u     l=1.66u

* R2 of the N side
XR2NA  VON    r2n1   VSS           rppd         w=2u     l=1.66u
XR2NB  r2n1   r2n2   VSS           rppd         w=2u     l=1.66u
XR2NC  r2n2   r2n3   VSS           rppd         w=2u     l=1.66u
XR2ND  r2n3   VIP    VSS           rppd         w=2u     l=1.66u

* R1 of the N side
XR1NA  INN    r1n1   VSS           rppd         w=2u     l=1.66u
XR1NB  r1n1   r1n2   VSS           rppd         w=2u     l=1.66u
XR1NC  r1n2   r1n3   VSS           rppd         w=2u     l=1.66u
XR1ND  r1n3   VIP    VSS           rppd         w=2u     l=1.66u
XR1NE  r1n3   r1n4   VSS           rppd         w=2u     l=1.66u
XR1NF  r1n4   r1n5   VSS           rppd         w=2u     l=1.66u
XR1NG  r1n5   r1n6   VSS           rppd         w=2u     l=1.66u
XR1NH  r1n6   VIP    VSS           rppd         w=2u     l=1.66u

* Cf = Cin (R1 + 50) / R2, with Cin near 0.66 pF (Cgs of M1 and wiring)
XCFP   VIN    VOP                  cap_cmim     w=21u    l=21u
XCFN   VIP    VON                  cap_cmim     w=21u    l=21u

.ends feedback

Operating points that fall back to a transient
==============================================

1 Failure
---------

Every operating point of the whole circuit converged only by gmin stepping, after "singular matrix" warnings at nodes between the series segments of the drawn core's long rppd resistors, and the rppd model warned that V(i1,c) exceeded its vmax. In some mismatch samples dynamic gmin, true gmin and source stepping all failed during the trim code search, and ngspice fell back to a transient operating point. The trim search of the hd3 bench alone (16 operating points, tt, seeds 1 to 30) fell back in 5 of 30 samples on the extracted core and in none on the schematic, with 3 to 13 singular warnings a sample on the extracted core against 0 to 3 on the schematic.

2 Cause
-------

The long resistors sit between high-impedance nodes (XRLP and XRLN between the M4 gates and gatecm, XRDA from the CMFB's dummy side to gatea, XRDEG between the CMFB's split tails, XRCAS and XRCR in the cascode-gate replicas). At the start of the Newton iteration every transistor is off, and the kit's PSP and r3_cmc models give no conductance of their own to a fixed node, so each such network floats. The layout drew these resistors as 2 to 6 series pieces joined in Metal2, and the nodes between the pieces reach nothing but resistors. They were the first to lose their pivot and took the widest voltages, and the stepping methods lost track of them. A scratch run with 1 TOhm from only those nodes to VSS removed every fallback, which shows that the pieces, not the design's nodes, made the difference.

3 Fix
-----

Every resistor of the core is now one device, drawn as the kit's rppd cell turned on its side (the strips of the core script), in two rows free of Metal5 so that the spines pass over them. The extraction then has the schematic's nodes. Over the same 30 samples the trim search on the new extraction fell back in no sample, with 0 to 8 singular warnings a sample, all at gatecm and gatea. These two nodes reach only gates, a cap and resistors in the design itself, and their warnings come from the first Newton attempt before gmin stepping, which then converges. The core grew from 71564 um2 to 78708 um2.

The drawn bias generator brought the fault back. Its XRHT (288 um, between the drain of XMHT and the source of XMHP, both high-impedance nodes) was drawn in 10 pieces, and in the first sign-off run with every block extracted the loop_cm bench reached one operating point of its trim search only through ngspice's transient fallback at ss_cold and ss_hot. With 1 TOhm from the 9 nodes between XRHT's pieces to VSS (a scratch copy of that run) the fallback was gone. XRHT is now one device of 144 um between two dummy strips, and the supply-release replica (XMHT, XMHP, XMHN, XMHM, XMHU) runs at twice its current, so that the threshold voltages stay as they were. loop_cm at ss_cold and ss_hot then ran without a fallback, with the same margins.

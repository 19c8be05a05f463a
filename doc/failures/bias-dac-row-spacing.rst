Uneven rows of the trim DAC
===========================

1 Failure
---------

The first drawn trim DAC passed DRC and LVS, but its three unit rows were not evenly spaced, so the array was no common centroid in the vertical direction. The middle row held bit 1 and bit 0 and the outer rows did not, so the middle unit row carried two more Metal4 tracks (u1, u0) than the outer ones, and its cascode row four more (u1, u0, c1, c0). The pitch from the middle row to the top row was about 7 um larger than to the bottom row, which moved the vertical centroid of the fixed part and of bit 3 by about 2.7 um and that of the reference and bit 2 by about 1.8 um from the array's centre.

2 Cause
-------

Each row's bundle holds one track for every net that rises from that row, so the height of a row and its bundle follows the nets placed in it. Point symmetry of the unit pattern alone did not make the rows equally spaced.

3 Fix
-----

Bit 1 moved to the centre column of the two outer rows, so that every unit row holds seven nets and every cascode row twelve, VSS of the ring included. The unit rows now stand 50.4 um apart, and every group of units has its centroid on the bit 0 unit. DRC, LVS and the sign-off of the bias generator passed again.

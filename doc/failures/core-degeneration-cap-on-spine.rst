Degeneration cap on the sense spine
===================================

1 Failure
---------

After the first CMFB redesign was joined with the core's single-device resistors, ``signoff extract`` of the core failed LVS: sense and srcb of the CMFB were one net in the layout, reported near (3, 128.9) um.

2 Cause
-------

The redesign widened XCDEG from 7.07 um to 10 um at the right-hand end of the row of CMFB caps and cascode-gate resistors. With the two resistors of that row drawn as strips over a 90 um wide middle, the cap's Metal5 bottom plate (srcb) reached x = 65.7 um and touched the sense spine, which crosses that row in Metal5 at x = 66 um.

3 Fix
-----

The two strips of that row were moved inward, so that the middle is 84 um wide, as the row of series pieces had been, and the cap keeps clear of the spine. DRC and LVS then passed.

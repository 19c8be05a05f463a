Spines of the folding nodes over the sense caps
===============================================

1 Failure
---------

After the common-mode load resistors were added to the second row of the core, ``signoff run signoff/core.toml`` passed DRC and extraction but failed LVS. gatea, foldp and foldn of the CMFB and the ota were one net in the layout, with the short reported near (-88.8, 236.6) um.

2 Cause
-------

The two new 96 um rppd resistors widened the second row to about 73 um either side of the centre line. The vertical Metal5 spines of foldp and foldn stood at 70 um either side, so they now crossed the caps at the ends of that row, whose plates hold gatea and the folding nodes.

3 Fix
-----

The foldp and foldn spines moved to 76 um either side, clear of the row. DRC, LVS and extraction then passed, and so did the differential loop margin of the core's configuration at the five corners.

Noise taken at an operating point that was never checked
========================================================

1 Failure
---------

The operating point of the whole circuit converged only through ngspice's transient fallback, after gmin and source stepping fail, at tt in the first hd3 and noise benches (schematic, ``signoff sim signoff/vanlin.toml hd3 noise --corner tt``). ``noise`` then solves its own operating point, again by the fallback, so the state checked after ``op`` was not shown to be the one that ``noise`` linearised.

2 Cause
-------

``noise`` never reuses the point of an earlier ``op``. Why Newton fails on the whole circuit is not yet known; the blocks start correctly in the transient fallback.

3 Fix
-----

After ``noise`` the bench reads the tail current again and voids the run with an error when it differs from the checked value by more than 0.01%. The two values agreed at every corner where noise ran. Since the trim scan runs ahead of the bench, the operating point of the bench converges without the fallback at all five corners, and the check stays in place for the case where it does not.

Line cap over the MIM area limit
================================

1 Failure
---------

The first draw of the IREFN cap, 74 um by 91 um for 10 pF, failed the PDK's DRC with one error of MIM.g (``signoff run signoff/core.toml --only drc,lvs``).

2 Cause
-------

The PDK allows at most 5625 um2 of MIM in one device.

3 Fix
-----

XCBN is drawn at 74 um by 75 um (5550 um2, 8.3 pF), the most that one device allows at the row's width. It gave 32.0 dB instead of about 33 dB of common-mode supply rejection at 1 MHz and ss_hot (extracted), still above the 30 dB of the row, so no second device was added.

4 Later
-------

XCBN stays at 74 um by 75 um in the third attempt of the supply-rejection cure. The filter caps XCFP (irefpf) and XCFC (irefcf) are drawn at 74 um by 46 um and XCFR (replicaf) at 74 um by 63 um, each under the limit.

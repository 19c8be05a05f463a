Output noise of the model 10 % high
===================================

1 Failure
---------

The first run of the model bench (tt, extracted core) gave 74.7 uVrms and 20.2 nV/rtHz at 1 MHz, against 68.05 uVrms and 17.60 nV/rtHz from ``.noise`` on the same circuit. Every PMOS group (top sources, input pair) was high, and no NMOS group.

2 Cause
-------

The flicker slope of each device was taken from PSP's operating-point values as ln(sfl/sid)/ln(fknee). PSP reports fknee as sfl/sid, which assumes a slope of 1, so every device came out at exactly 1. The kit's PMOS card has efo = 1.152, so at 1 MHz its flicker noise is about 8 times below a 1/f line drawn from sfl at 1 Hz. A single sg13_hv_pmos driven into a noiseless current sense confirmed that ngspice's density follows sid + sfl/f^efo.

3 Fix
-----

The bench reads efo from each device's model card (``@instance:sg13g2_hv_pmos_psp[efo]``). The model then gave 68.18 uVrms and 17.61 nV/rtHz, within 0.2 % and 0.1 % of ``.noise``.

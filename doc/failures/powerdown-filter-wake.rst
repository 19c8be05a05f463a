Wake-up held back by the gate filters
=====================================

1 Failure
---------

The first power-down circuit (commit 9d6b5f6, schematic) woke in 6.5 us at tt (``benches/powerdown.sp``, production code, ``signoff sim`` at tt), against 5 us. The supply current reached 5 % of its final value after 4.1 us and the output common mode came within 20 mV after 6.5 us. After the bias generator had restarted (0.8 us), irefpf, replicaf and irefcf settled with the time constants of their gate filters (0.4 us to 1 us), and the output common mode followed the CMFB tail current through the lag of gatea behind dummy in the CMFB (XRDA with XCDA).

2 Cause
-------

The gate filters that hold the sources to their rails (supply rejection, records section 17) are charged from the clamped rail through 75 kOhm at every wake-up. A PMOS bypass with its bulk on VDD barely conducted, because its source sits 1 V below VDD and the body effect lifted its threshold to about 1.1 V.

3 Fix
-----

The bias generator makes two wake-up signals. PDS follows PDL but rises at about 0.3 V/us, and turns on PMOS bypasses across XRFP and XRFC, each in a well of its own on its diode's node. WKN is high while PDS is low, and turns on NMOS bypasses across XRFR and XRDA. The first cut woke in 1.39 us at tt. Its PDS started from 0.25 PD, which left a window of 0.4 us at ss_cold and a wake-up of 4.4 us after a 1 us pulse. PDS now starts from 0.15 PD (pdbot), and the schematic wakes in 1.04 us (ff_hot) to 2.19 us (ss_cold). These runs used copies of the netlists under ``build/scratch`` that were not kept. Records section 19 gives the figures of the extracted layout.

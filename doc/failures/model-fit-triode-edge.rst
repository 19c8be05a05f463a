Device coefficients skewed near the triode edge
===============================================

1 Failure
---------

In the first device run of the model bench every copy was swept 0.3 V each side of its drain voltage. For the folding sinks, the NMOS cascodes and the CMFB diodes the fitted polynomial then missed the operating point: the drain current of a sink copy came out 0.24 % low and its gd 4 % high against PSP's own gds at the operating point, while the output devices (1.3 V across them) matched to five digits.

2 Cause
-------

These devices sit 0.1 V to 0.3 V above their saturation voltage. A 0.3 V sweep reached into the triode region, whose sharp bend a fifth-order polynomial can't follow, so the fit bent the local coefficients to cover it.

3 Fix
-----

Each copy is swept half its room above saturation (vds - vdss from PSP), between 40 mV and 0.3 V. Every copy's fitted current now agrees with the circuit's to 1e-4 or better, which the bench checks before it uses the fit. HD3 of the model at tt moved from -109.73 dBc to -110.59 dBc (transistors -111.89 dBc). With the new spans it moved by 0.34 dB or less when the gate span was set anywhere from 30 mV to 100 mV, or the degree of the fit raised from 5 to 6.

* ------------------------------------------------------------------------------
* core.sp    OTA and common-mode feedback, the drawn unit
* ------------------------------------------------------------------------------

.subckt core VIP VIN VOP VON VOCM VCMO VCMI IREFP IREFN IREFC VDD VSS
Xota   VIP VIN VOP VON VCMI IREFP IREFN VDD VSS     ota
Xcmfb  VOP VON VOCM VCMO IREFC VDD VSS              cmfb
.ends core

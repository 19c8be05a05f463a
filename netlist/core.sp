* ------------------------------------------------------------------------------
* core.sp    OTA and common-mode feedback, the drawn unit
* ------------------------------------------------------------------------------

.subckt core VIP VIN VOP VON VOCM VCMO VCMI IREFP IREFN IREFC PDH PDL PDS WKN VDD VSS
Xota   VIP VIN VOP VON VCMI IREFP IREFN PDH PDL PDS WKN VDD VSS  ota
Xcmfb  VOP VON VOCM VCMO IREFC PDH PDL PDS WKN VDD VSS               cmfb
.ends core

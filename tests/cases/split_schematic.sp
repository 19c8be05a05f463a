.subckt core VIP VIN VOP VON VOCM VCMO VCMI IREFP IREFN IREFC PDH PDL PDS WKN VDD VSS
Xota VIP VIN VOP VON VCMI IREFP IREFN VDD VSS ota
.ends core
.subckt ota VIP VIN VOP VON VCMC IREFP IREFN VDD VSS
XM3  tail  IREFP VDD VDD sg13_hv_pmos w=16.5u l=0.5u ng=3
XM4P VOP   gatep VSS VSS sg13_hv_nmos w=9.4u  l=0.45u ng=2
.ends ota

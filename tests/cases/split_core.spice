* core, extracted by Magic
.subckt core VIP VIN VOP VON VOCM VCMO VCMI IREFP IREFN IREFC PDH PDL PDS WKN VDD VSS
X0 xota_tail IREFP VDD VDD sg13_hv_pmos ad=1.87p pd=11.68u as=1.045p ps=5.88u w=5.5u l=0.5u pre_layout=0
X1 VDD IREFP xota_tail VDD sg13_hv_pmos ad=1.045p pd=5.88u as=1.87p ps=11.68u w=5.5u l=0.5u pre_layout=0
X2 VOP xota_gatep VSS VSS sg13_hv_nmos ad=0.893p pd=5.08u as=0.893p ps=5.08u w=4.7u l=0.45u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=0.893p pd=5.08u as=0.893p ps=5.08u w=4.7u l=0.45u pre_layout=0
X4 xota_tail IREFP VDD VDD sg13_hv_pmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.5u pre_layout=0
X5 VOP xota_gatep VSS rppd l=24u w=0.5u
X6 xota_gatep VOP cap_cmim l=10u w=10u
X7 VSS xota_gatep VOP VSS sg13_hv_nmos ad=0.893p pd=5.08u as=1.2p ps=6.1u w=4.7u l=0.45u pre_layout=0
.ends

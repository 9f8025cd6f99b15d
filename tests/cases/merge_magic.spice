* tune_net, extracted by Magic
.subckt tune_net TP TN TC VTUNE BAND VCC VSS
X1 TP bankp cap_cmim l=16.9u w=16.9u
X2 VTUNE TP VTUNE VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.45u pre_layout=0 rfmode=1
X3 VTUNE TN VTUNE VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.45u pre_layout=0 rfmode=1
X4 bankp BAND bankn VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
Cw0 TP VSS 4.1e-14
Cw1 bankn bankp 2.7e-14
.ends tune_net

* Varactor and band-switch network
.subckt tune_net TP TN TC VTUNE BAND VCC VSS
XVP1 VTUNE TP VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1 ; comment
XVN1 VTUNE TN VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1
XCBP TP BANKP cap_cmim w=16.9u l=16.9u
XSW BANKP BAND BANKN VSS sg13_lv_nmos w=150u l=0.13u ng=75
.ends tune_net

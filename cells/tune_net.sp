* Varactor and band-switch network
.subckt tune_net TP TN TC VTUNE BAND VCC VSS

* inversion-mode varactors, gates on the winding, source and drain on VTUNE
XVP1 VTUNE TP VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1   ; 5 um devices keep Q near 10, wide ones fall to 1
XVP2 VTUNE TP VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1   ; 56 per side, 180 to 65 fF each group of 14
XVP3 VTUNE TP VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1
XVP4 VTUNE TP VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1
XVN1 VTUNE TN VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1   ; matched to the P side
XVN2 VTUNE TN VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1
XVN3 VTUNE TN VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1
XVN4 VTUNE TN VTUNE VSS sg13_hv_nmos w=5u l=0.45u ng=5 m=14 rfmode=1

* VTUNE decoupling for the even harmonics
XCV VTUNE VSS cap_cmim w=36u l=36u   ; 2 pF

* gate bias at the centre tap
XRT1 VCC TC VSS rppd w=1u l=10u    ; 2.6 kohm, with XRT2 sets TC near 0.87 VCC
XRT2 TC VSS VSS rppd w=1u l=68u    ; 17.7 kohm
XCTC TC VSS cap_cmim w=60u l=60u   ; 5.4 pF, corner near 13 MHz against 2.3 kohm

* switched MIM bank, in for the low band
XCBP TP BANKP cap_cmim w=16.9u l=16.9u   ; 430 fF, half of it differential when switched
XCBN TN BANKN cap_cmim w=16.9u l=16.9u   ; matched to XCBP
XSW BANKP BAND BANKN VSS sg13_lv_nmos w=150u l=0.13u ng=75   ; about 2.5 ohm on at 1.08 V, 38 fF off
XRBP BANKP VSS VSS rppd w=0.5u l=40u   ; 20 kohm holds the switch at 0 V
XRBN BANKN VSS VSS rppd w=0.5u l=40u
.ends tune_net

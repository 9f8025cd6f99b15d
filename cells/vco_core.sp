* Push-pull oscillator core
.subckt vco_core TANKP TANKN SECP SECN VB12 TAIL VCC VSS

* followers, push at the tank peaks
XQ3 VCC SECP TANKP VSS npn13G2 Nx=4 sw_nqs=1   ; ikf 9 mA covers the class-C peak at 4 mA tail
XQ4 VCC SECN TANKN VSS npn13G2 Nx=4 sw_nqs=1   ; matched to Q3

* cross-coupled pair, pull at the troughs
XQ1 TANKP BASEP TAIL VSS npn13G2 Nx=4 sw_nqs=1   ; same density as the followers
XQ2 TANKN BASEN TAIL VSS npn13G2 Nx=4 sw_nqs=1   ; matched to Q1

* cross-coupling and base bias
XCBP BASEP TANKN cap_cmim w=10u l=10u   ; 150 fF against about 25 fF of C_pi, n near 0.85
XCBN BASEN TANKP cap_cmim w=10u l=10u   ; matched to XCBP
XRBP BASEP VB12 VSS rppd w=4u l=7.5u    ; 500 ohm, 2 kohm let the rectified base current squeg the envelope
XRBN BASEN VB12 VSS rppd w=4u l=7.5u    ; matched to XRBP

* fixed tank capacitance
XCP TANKP TANKN cap_cmim w=14.1u l=14.1u   ; 300 fF sets the band centres against the third winding

* tail reservoir, also the amplitude detector
XCT TAIL VSS cap_cmim w=14u l=14u   ; 300 fF, 600 fF squegged with the real tail mirror

* estimated wire loads
XWTP TANKP VSS cparasitic c=6f
XWTN TANKN VSS cparasitic c=6f
XWSP SECP VSS cparasitic c=4f
XWSN SECN VSS cparasitic c=4f
XWBP BASEP VSS cparasitic c=2f
XWBN BASEN VSS cparasitic c=2f
XWTL TAIL VSS cparasitic c=4f
.ends vco_core

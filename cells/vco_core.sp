* Push-pull oscillator core
.subckt vco_core TANKP TANKN SECP SECN VB12 TAIL VCC VSS

* followers, push at the tank peaks
* each device is two Nx=2 halves, drawn ABBA with its partner
XQ3A VCC SECP TANKP VSS npn13G2 Nx=2 sw_nqs=1   ; with XQ3B, ikf 9 mA covers the class-C peak at 4 mA tail
XQ3B VCC SECP TANKP VSS npn13G2 Nx=2 sw_nqs=1
XQ4A VCC SECN TANKN VSS npn13G2 Nx=2 sw_nqs=1   ; matched to Q3
XQ4B VCC SECN TANKN VSS npn13G2 Nx=2 sw_nqs=1

* cross-coupled pair, pull at the troughs
XQ1A TANKP BASEP TAIL VSS npn13G2 Nx=2 sw_nqs=1   ; with XQ1B, same density as the followers
XQ1B TANKP BASEP TAIL VSS npn13G2 Nx=2 sw_nqs=1
XQ2A TANKN BASEN TAIL VSS npn13G2 Nx=2 sw_nqs=1   ; matched to Q1
XQ2B TANKN BASEN TAIL VSS npn13G2 Nx=2 sw_nqs=1

* cross-coupling and base bias
XCBP BASEP TANKN cap_cmim w=10u l=10u   ; 150 fF against about 25 fF of C_pi, n near 0.85
XCBN BASEN TANKP cap_cmim w=10u l=10u   ; matched to XCBP
XRBP BASEP VB12 VSS rppd w=4u l=7.5u    ; 500 ohm, 2 kohm let the rectified base current squeg the envelope
XRBN BASEN VB12 VSS rppd w=4u l=7.5u    ; matched to XRBP

* fixed tank capacitance
XCP TANKP TANKN cap_cmim w=12.05u l=12.05u   ; 220 fF centres both bands with the drawn wiring of core and tune_net

* tail reservoir, also the amplitude detector
XCT TAIL VSS cap_cmim w=14u l=14u   ; 300 fF, 600 fF squegged with the real tail mirror

.ends vco_core

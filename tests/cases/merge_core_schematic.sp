* core
.subckt core TANKP TANKN TAIL VCC VSS
XQ3 VCC TANKN TANKP VSS npn13G2 Nx=2 sw_nqs=1
XQ1 TANKP BASEP TAIL VSS npn13G2 Nx=2 sw_nqs=1
XCT TAIL VSS cap_cmim w=14u l=14u
.ends core

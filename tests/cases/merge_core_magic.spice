* core, extracted by Magic
.subckt core TANKP TANKN TAIL VCC VSS
X0 TAIL VSS cap_cmim l=14u w=14u
X1 TANKP basep TAIL VSS npn13g2 nx=2
X2 VCC TANKN TANKP VSS npn13g2 nx=2
Cw0 TANKP VSS 3.4e-14
.ends core

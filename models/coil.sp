* Three-winding tank transformer

* Lumped stand-in for the drawn coil, which the kit cannot model in ngspice. Each winding is two
* coupled halves around its centre tap. The coupling matrix is the winding matrix (k12 = k13 = 0.8,
* k23 = k12*k13) times the half-to-half matrix (0.4 between the halves of one winding), so it stays
* positive definite. Series R sets Q = 15 at 20 GHz and 27 C and follows top-metal skin loss with
* temperature. Dots: P1, S1 and T1 are in phase.
.subckt coil P1 P2 PC S1 S2 SC T1 T2 TC

.param khalf = 0.4
.param fq = 20e9
.param qcoil = 15
.param lp = 100p ls = 625p lt = 100p
.param lph = {lp/(2*(1+khalf))} lsh = {ls/(2*(1+khalf))} lth = {lt/(2*(1+khalf))}

* primary, 100 pH end to end
LPA P1 PA {lph}
RPA PA PC {6.2832*fq*lp/(2*qcoil)} tc1=1.9e-3
LPB PC PB {lph}
RPB PB P2 {6.2832*fq*lp/(2*qcoil)} tc1=1.9e-3

* secondary, 625 pH, voltage ratio k*sqrt(ls/lp) = 2
LSA S1 SA {lsh}
RSA SA SC {6.2832*fq*ls/(2*qcoil)} tc1=1.9e-3
LSB SC SB {lsh}
RSB SB S2 {6.2832*fq*ls/(2*qcoil)} tc1=1.9e-3

* third winding, 100 pH, for the tuning network
LTA T1 TA {lth}
RTA TA TC {6.2832*fq*lt/(2*qcoil)} tc1=1.9e-3
LTB TC TB {lth}
RTB TB T2 {6.2832*fq*lt/(2*qcoil)} tc1=1.9e-3

* half to half within a winding
KP LPA LPB {khalf}
KS LSA LSB {khalf}
KT LTA LTB {khalf}

* primary to secondary
KPS1 LPA LSA 0.8
KPS2 LPB LSB 0.8
KPS3 LPA LSB {0.8*khalf}
KPS4 LPB LSA {0.8*khalf}

* primary to third
KPT1 LPA LTA 0.8
KPT2 LPB LTB 0.8
KPT3 LPA LTB {0.8*khalf}
KPT4 LPB LTA {0.8*khalf}

* secondary to third
KST1 LSA LTA 0.64
KST2 LSB LTB 0.64
KST3 LSA LTB {0.64*khalf}
KST4 LSB LTA {0.64*khalf}

* terminal capacitance, 5 fF each
CP1 P1 0 5f
CP2 P2 0 5f
CPC PC 0 5f
CS1 S1 0 5f
CS2 S2 0 5f
CSC SC 0 5f
CT1 T1 0 5f
CT2 T2 0 5f
CTC TC 0 5f
.ends coil

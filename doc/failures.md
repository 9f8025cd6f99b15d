# Design failures

Each entry is a failure met while building the VCO, with its cause and the fix that was made. Figures come from the schematic runs named in each entry.

## Wide varactor devices lose their Q

A single `sg13_hv_nmos` of w = 100 µm with 100 fingers gave Q = 0.9 at 20 GHz in inversion (an .ac of one device, gate at 2.2 V, source and drain at 0.2 V, tt), where ten devices of w = 10 µm gave Q = 6.8 for the same capacitance. The kit's PSP model does not scale a many-finger device as parallel fingers at RF. The varactors are now 5 µm devices with `m`, which gave Q = 10.7 in inversion and 5.8 in depletion.

## The third winding cannot hold the whole tuning capacitance

With only the third winding loaded, the frequency stopped falling near 700 fF differential and the oscillation jumped to a 70 GHz mode at 1 pF (transient with ideal bias, tt). The 36 pH leakage of the third winding resonates with that capacitance near 31 GHz. A fixed 300 fF MIM across the primary now sets the band centres, and the third winding carries 170 to 540 fF.

## Tank loss needs more tail current than the plan allowed

At 3 mA of tail current the low band gave 0.41 V peak differential at VTUNE = 1.2 V (transient with ideal bias, tt). The hv varactors have Q near 5 in their C-V transition and the band switch about 6 at 1.08 V of gate drive, so R_T falls to about 65 Ω there. The tail loop now has a ceiling of about 7 mA in place of 5 mA, and 5 mA gave 0.77 V in the same run.

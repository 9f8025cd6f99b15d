# Design failures

Each entry is a failure met while building the VCO, with its cause and the fix that was made. Figures come from the schematic runs named in each entry.

## Wide varactor devices lose their Q

A single `sg13_hv_nmos` of w = 100 µm with 100 fingers gave Q = 0.9 at 20 GHz in inversion (an .ac of one device, gate at 2.2 V, source and drain at 0.2 V, tt), where ten devices of w = 10 µm gave Q = 6.8 for the same capacitance. The kit's PSP model does not scale a many-finger device as parallel fingers at RF. The varactors are now 5 µm devices with `m`, which gave Q = 10.7 in inversion and 5.8 in depletion.

## The third winding cannot hold the whole tuning capacitance

With only the third winding loaded, the frequency stopped falling near 700 fF differential and the oscillation jumped to a 70 GHz mode at 1 pF (transient with ideal bias, tt). The 36 pH leakage of the third winding resonates with that capacitance near 31 GHz. A fixed 300 fF MIM across the primary now sets the band centres, and the third winding carries 170 to 540 fF.

## Tank loss needs more tail current than the plan allowed

At 3 mA of tail current the low band gave 0.41 V peak differential at VTUNE = 1.2 V (transient with ideal bias, tt). The hv varactors have Q near 5 in their C-V transition and the band switch about 6 at 1.08 V of gate drive, so R_T falls to about 65 Ω there. The tail loop now has a ceiling of about 7 mA in place of 5 mA, and 5 mA gave 0.77 V in the same run.

## Floating SC with EN low

With EN low the operating point put SC at 0.34 V and the tank at 0.48 V, so the followers saw 2.0 V between collector and emitter at no current (operating point, tt). `ota_cm` left its output undefined while unbiased. A 150/450 kohm rhigh divider now holds SC near 0.75 VCC while the amplifier is off, and the same operating point gives 1.06 V on the followers.

## Base-bias squegging

With R_bias = 2 kohm the envelope swung between 0.13 and 0.99 V at about 450 MHz, and spur_dbc read -9 dBc (whole VCO, tt, low band, VTUNE = 1.2 V). The rectified base current of Q1 and Q2 through R_bias pumped the base bias. R_bias is now 500 ohm and C_tail 300 fF, and the same run gives a steady envelope with spur_dbc = -47 dBc.

## Tail mirror in saturation

With VTAIL_REF at 0.19 VCC the regulated TAIL sat near 0.45 V, which left the tail npns about 0.3 V of V_CE after their degeneration, and the envelope squegged with the real mirror where an ideal current source gave a steady one (core with the bias block and a fixed MIRROR, tt). VTAIL_REF is now 0.23 VCC, and VCM_REF follows as the midpoint of VCC and VTAIL_REF.

## Slow start of the tail loop

The oscillation started 105 ns after the EN edge at tt. `ota_tail` slewed its output from its 0.9 V floor to the mirror onset at 10 mV/ns, and the onset sat near 1.45 V. The bias block's standing current was cut from 62 to 35 uA, which moved the onset to 0.93 to 1.21 V over the corners, and the OTA's floor was raised by about 0.12 V. The start moved to about 77 ns after the EN edge at tt. This is still slow against the 100 ns row, and the start-up row is pending.

## Solver stops on the enabling OTA

The whole VCO stopped with "timestep too small" on an npn of `ota_tail` 7 to 9 ns after the EN edge, in every corner tried. The 10 ps samples of the start-up noise source are breakpoints, and the solver could not take the first step after one of them while the OTA was switching on. `.option rshunt` made it worse. The noise source now starts at 30 ns, after the enable transient, and the solver runs with `method=trap reltol=1e-3`.

## High band squegs at VTUNE = 2.2 V

In the high band at VTUNE = 2.2 V the envelope still swings between 0.17 and 1.2 V at about 1 GHz (whole VCO, tt). With an ideal tail current source the same core is steady, and neither C_tail down to 75 fF nor R_bias down to 250 ohm removes it with the real tail mirror. The cause is not found yet. The `spur` row and the loops rows are pending on it.

## Start-up bench began enabled

The first full sign-off run gave no start-up figure. The bench gave the EN source a DC value for the `.noise` operating point, and ngspice then used that DC value for the transient's initial point too, so the run started with EN already high and no EN edge. The EN source now takes its initial level from a parameter that is high for the `.noise` run and low for the transient. A rerun at ss_cold, low band, VTUNE = 2.2 V (`signoff sim`, schematic) gave t90 = 110.4 ns.

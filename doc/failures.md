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

In the high band at VTUNE = 2.2 V the envelope swung between 0.15 and 1.1 V at about 550 MHz, and spur_dbc read -6.5 dBc (`signoff sim signoff/vco.toml tune --corner tt --at band=0 --at vtune=2.2`, schematic). The mirror base followed TAIL (0.73 to 0.90 V against 0.43 to 0.79 V), because the 64 output units' C_bc coupled TAIL into a base that the 20 uA hv-nMOS beta-helper did not hold. A rising amplitude lifted TAIL and with it the tail current, a positive envelope loop. The mirror now has 16 output units in four legs with 75 ohm of degeneration each, and an npn beta-helper at about 0.4 mA holds the base at about 60 ohm. The admittance from TAIL to the tail current fell from about 20 mS to 2.5 to 3.9 mS over the corners (`bias_ac`, schematic), and the same tune run reads spur_dbc = -51 dBc in both bands at tt.

## Tail mirror helper over 1.6 V with EN low

With the npn beta-helper and EN low, the mirror is off, the helper's base and emitter sit near 0 V and its collector at VCC, so its V_CE read 2.52 V (tune, tt, start of the run, schematic). A 1.5 kohm rppd in the helper collector and about 4 uA from VCC into the reference node keep the helper conducting with EN low, and its peak fell to 1.54 V.

## Mirror bandwidth fell with a larger reference copy

Feeding the mirror reference at the tail current over 16 doubled the fold copy to 160 um and loaded the fold gate, so the MIRROR to tail-current bandwidth fell to 57 MHz (`bias_ac`, ss_cold, schematic). The reference now runs at the tail current over 32, at half the output density, with its emitter resistor scaled to match. The bandwidth is 77 to 89 MHz over the corners, still short of 100 MHz, because the ceiling device shows about 10 kohm at the mirror input node.

## Bias bench singular

The first `bias_ac` deck named the third terminal of an rppd VSS at the top level, where no VSS net exists, and the operating point was singular with NaN in the npn thermal nodes. The terminal is now tied to ground.

## Stale npn list voided the tune runs

After the mirror lost four legs, the generated `benches/vce.inc` still measured nets of the removed devices, and ngspice voided the tune run. `make vce` regenerates the list after any npn change, and `make test` fails while it is stale.

## Drawn tuning network carries 93 fF per side

The first extraction of `tune_net` (`signoff extract signoff/tune_net.toml`) put 92.7 fF on each of TP and TN, against the 8 fF that the schematic estimated, 41 fF of it to VSS and 49 fF to VTUNE, mostly fringe between the varactors' gate bars and their source and drain strips. The bands move down by it, so the fixed capacitance across the primary is re-centred against the extracted blocks.

## Bank nodes coupled through the switch straps

The first strapping of the band switch ran alternating Metal2 lines up to Metal3 bars above the device, and put 97 fF between BANKP and BANKN, enough to pull the high band down. BANKP now taps the lower half of the strips and BANKN the upper half, with both Metal3 bars over the device, and the coupling is 27 fF.

## Layout rule faults in the first drawings

KLayout's deck refused via arrays larger than 3 by 3 at 0.22 um spacing (V*.b1 needs 0.29 um), via arrays whose origins were off the 5 nm grid, two stacked Via2 arrays on the tail bar, the heads of the stacked TC divider resistors 0.28 um apart (pSD.b, EXTB.b), and gate contacts that overhung the switch's poly bar (Cnt.g). Each was mended in the drawing script, and both blocks now have zero DRC errors.

## Per-finger extraction triples the tune run

`signoff extract` lists the 560 varactor fingers and the 75 switch fingers of `tune_net` as 635 PSP devices, and four tune runs at tt had not finished after 9 CPU-min each, against 3.3 for the schematic. `make extracted` now keeps Magic's capacitance and passives and puts back the schematic's multi-finger devices (`vco/merge_fingers.py`), and `signoff/vco.toml` names that netlist as the extracted view of `tune_net`.

## Start-up bench began enabled

The first full sign-off run gave no start-up figure. The bench gave the EN source a DC value for the `.noise` operating point, and ngspice then used that DC value for the transient's initial point too, so the run started with EN already high and no EN edge. The EN source now takes its initial level from a parameter that is high for the `.noise` run and low for the transient. A rerun at ss_cold, low band, VTUNE = 2.2 V (`signoff sim`, schematic) gave t90 = 110.4 ns.

## Slow corners still read growing records

In the corner run of the extracted blocks (`.ci/run` on a clean clone of commit f443084), every ss_hot tune point reads 1.39 mA of tail current over its 80 to 110 ns window and every ss_cold point 2.5 mA, the same at every band and VTUNE, so the tail loop is still ramping when the window opens. The low band at ss_hot has not started by 110 ns, and the amplitude moves 31 to 200% between the halves of the window. The raw files of that run (low band, VTUNE 1.2 V) show three parts. MIRROR stays near 0 V until 15 to 20 ns, 10 to 15 ns after the EN edge, while `ota_tail`'s own bias comes up through IOTA1. It then reaches 1.0 V (ss_hot) to 1.2 V (tt) by 30 ns, and from there climbs at 7 to 9 mV/ns, about 0.07 mA/ns of tail current at the mirror's 9.5 mS. The tank starts near 55 ns at tt (MIRROR 1.5 V), between 80 and 100 ns at ss_cold (MIRROR 1.6 to 1.7 V) and only at 110 ns at ss_hot (1.72 V), where R_T is lowest and the start-up current highest. A floor nearer the ss onset and an earlier enable of the OTA bias are the next fixes, keeping the ramp at or under 0.1 mA/ns. The rows function, amplitude, spur, amp_settle, startup and the ss figures of the band edges stay pending on it.

## Beta-helper npn over 1.6 V at the start of the run

The npn beta-helper of the tail mirror reads 1.69 V at ff_hot and 1.70 V at ss_cold in the same corner run, against 1.536 V at tt. A rerun of the ss_cold tune point (low band, VTUNE 1.2 V) with the helper's collector and base written to the raw file shows why. Its 1.5 kohm collector rppd carries only a few uA while the tail current is small, so the collector sits at 2.09 V and the emitter (the mirror base) at 0.48 V, 1.61 V across the device, from the start of the run until the tail current rises after 50 ns. The peak of 1.70 V is a spike at the EN edge (5.1 ns) on top of that. A larger standing current in the helper, or a second series drop in its collector, is the fix. vce_peak stays pending on it.

## Amplitude set point above the window at the fast corners

The same corner run reads 0.69 to 1.03 V of tank amplitude at ff_cold and ff_hot, above the 0.65 to 0.80 V that the loop should hold, and Q4 peaks at 1.63 V at ff_cold in the low band at VTUNE 0.2 V. The tail current there is 4.9 to 6.4 mA, under the ceiling, so the loop is regulating at too high a set point. Which term of the set point moves (the replica's V_BE against the core's peak V_BE, or the base divider n) has not been read from the waveforms yet, and the set point (x in `cells/bias.sp`) is not re-trimmed.

## Fixed capacitor resized under fixed straps

Lowering the fixed capacitor across the primary from 14.1 to 12 um a side left the TANKP and TANKN straps of `layout/vco_core.py` where the old plates were, and `signoff run signoff/vco_core.toml --only drc,lvs` failed with one unconnected plate on each tank net and a TopMetal1 spacing fault to the MIM. The script now places the capacitor by its top edge, which stays under the straps at any size, and both checks pass at 11.4 um.

## First re-centring moved the low band too far

The first re-centring after extraction took the fixed capacitor to 216 fF and widened the bank to 470 fF a side. A tune run at tt on the extracted blocks (`signoff sim signoff/vco.toml tune --corner tt --at band=0,1 --at vtune=0.2,2.2`) read the low band at 16.97 to 19.44 GHz, whose top had only 2.3% of margin, and the high band at 18.70 to 22.19 GHz. The bank went back to 430 fF and the fixed capacitor to 196 fF, which gave 17.32 to 19.97 and 18.93 to 22.66 GHz at tt in the corner run.

## Loop margins not readable in the oscillating state

In the corner run the loops bench gave a tail-loop figure only at ss_hot (-32 deg) and none at tt, ss_cold and ff_cold, where the three injected tones read |T| of 0.63, 1.05 and 0.09 at 15, 30 and 60 MHz (ff_cold), so the gain does not fall through unity and the extractor refuses it. At the slow corners the 130 to 197 ns window falls in a record whose tail current is still ramping (see the slow-corner entry above), and at tt the tune records show the amplitude still moving 2 to 14% within 30 ns, which points to a tail loop that rings near 25 to 30 MHz. The common-mode figure is missing wherever the tail-loop run of the same bench gave none. Both loop rows stay pending until the start is fixed and the window is settled.

## Fold gate pulled to the supply before the tail current starts

A tune run at tt (low band, VTUNE 1.2 V, 50 ns, with the enable chain, the fold and the mirror legs written to the raw file) showed no tail current until 30 ns after the EN edge, although MIRROR crossed the mirror's DC onset (1.19 V, from a DC sweep of the bias block and `ota_tail` with MIRROR forced) 15 ns after it. The mirror input's 35 uA standing current had nowhere to go while MIRROR sat below the onset, so it lifted the fold diode's gate to VCC through the ceiling device. About 0.6 pF of pMOS gates on that node then had to be discharged by the small excess current of the input device before any current reached the tail mirror. The standing current is gone. A 2 uA rhigh keep-alive now holds the fold gate biased at either EN level (0.26 mA of tail current with EN high), and `ota_tail`'s floor replica copies the input device at 6 uA, which puts the floor at 0.80 to 1.35 mA of tail current over the five corners. The same run also showed MIRROR reaching its floor only 25 ns after the edge, because the 25 uA bias diode and the OTA's 20 uA reference slewed large gate loads. The bias diode now runs at 100 uA, the OTA reference at 40 uA with 0.5 um gates, and the floor gate at 20 uA, so MIRROR reaches the floor about 8 ns after the edge. With these changes the tank starts 30 to 35 ns after the edge at tt and ff and about 45 ns after it at ss_hot, against 55 and 110 ns before.

## Tail current ramps at half the allowed rate

After the fix above, the scratch tune runs at the five corners (low band, VTUNE 1.2 V, 110 ns) read the tail current rising at only 0.05 to 0.08 mA/ns. The first cause was the OTA's 20 uA slew current into 1.94 pF. The OTA's tail went to 30 uA with its degeneration raised to 2 kohm, which keeps its transconductance at 0.27 mS, and the floor source was widened to match. The second cause is in the loop itself. Before the tank oscillates, TAIL sits at VB12 minus one V_BE, only (1 - x) V_BE, 0.05 to 0.1 V, under VTAIL_REF, which is inside the OTA's linear range, so the OTA never slews at full rate. The floor was raised from 0.6 to about 1 mA so that the ramp starts nearer the start-up current. After these three attempts the tank still settles slowly: at tt the amplitude moves 7.4% within the 80 to 110 ns window and at ss_hot 20%. The rows amp_settle, spur, startup and the slow-corner amplitude stay pending on this.

## Amplitude set point moved with x

x was 0.85, which gave 0.69 to 1.03 V of settled amplitude and a set point above the window at the fast corners. In the scratch runs at low band and VTUNE 1.2 V, x = 0.89 read 0.77 V at tt and 0.82 V at ff_hot, both still rising at 110 ns; x = 0.94 read 0.57 V at tt and 0.58 V (settled) at ff_cold; x = 0.915 reads 0.68 V at tt, 0.72 V at ff_hot, 0.70 V at ff_cold and 0.57 V at ss_hot (still rising). A larger x lowers the set point but also the OTA's drive before oscillation (see the entry above), so the start slows as the amplitude falls. x stays at 0.915.

## Beta-helper V_CE at the EN edge

With the keep-alive above, the helper's emitter sits at 0.68 to 0.77 V with EN low instead of 0.48 V, and its collector resistor was raised from 1.5 to 1.8 kohm with 0.5 pF to VSS, which holds the collector through the EN edge. In the scratch tune runs the helper's V_CE peaks at 1.41 V at tt and 1.50 V at ff_cold, against 1.70 V before (ss_cold and ff_hot), and vce_peak is now set by the followers and the buffer, 1.38 to 1.50 V.

## Extracted core without sw_nqs

Magic writes the core's npn13G2 as `npn13g2 nx=2` and drops `sw_nqs=1`, so every extracted tune, startup and loops run before this entry simulated Q1 to Q4 without their excess phase. `make extracted` now writes the core's extraction with the schematic's npn lines (`vco/merge_fingers.py --devices npn`), and both `signoff/vco.toml` and `signoff/vco_core.toml` name it. The scratch runs quoted in the three entries above still used the old extraction.

## Phase noise set by the tail current's noise at ss_hot

The pnoise bench (estimate, extracted core with the schematic bias, OTA and buffer blocks) reads -112.2 and -110.8 dBc/Hz at tt, VTUNE 1.2 V, in the high and low band, and -118.2 dBc/Hz at ff_cold, but -102.7 dBc/Hz at ss_hot in the low band, against the row's -106. At ss_hot the bench's ideal-loop search runs the tail current into the ceiling (6.24 mA, TAIL 13 mV under its target), where the frequency moves -140 MHz/mA with the tail current against -43 MHz/mA at tt, so the FM term of the tail current's noise (-103.0 dBc/Hz) sets the figure; Leeson's term is -122.0 dBc/Hz. The tail current's noise comes through the mirror's gain of 128 from the mirror input. The whole-VCO tune run at the same point regulates at 5.0 mA with the window still moving, so the two disagree on whether ss_hot reaches the ceiling. phase_noise and phase_noise_mid stay pending on it. In the same clean-clone run seven phase_noise points give no figure, because the bench's ideal-loop search drives the tail to its floor and reports no oscillation to regulate (tt, high band, VTUNE 2.2 V, and five fast-corner points), and its `.noise` deck fails at ff_hot, low band, VTUNE 1.2 V.

## VB12 filter does not act at 10 MHz

Leaving the 2 pF VB12 filter out of the bias block moved the pnoise figure at tt by 0.01 dB (VB12's noise at 10 MHz went from 65 to 58 nV/rtHz, lower without the capacitor), so the 2 pF sets no pole below 10 MHz at the amplifier's output impedance (inferred from that run, not simulated apart), and the VB12 term (-128 to -139 dBc/Hz at tt) is small anyway. That slip therefore cannot serve as the planted phase-noise fault. Of four other slips tried in the bias block and `ota_tail` at tt (VTAIL_REF's capacitor left out, the mirror input degeneration, the reference degeneration and the OTA degeneration each at a tenth), none moved both bands past -106 dBc/Hz; the nearest, the mirror input degeneration at a tenth, gave -106.2 dBc/Hz in the low band.

## Low band bottom 2.5 MHz over its row at ff_cold

In the clean-clone `.ci/run` of commit 75891ad the low band reaches 17.7025 GHz at ff_cold, VTUNE 0.2 V, against the row's 17.7 GHz (17.71 GHz before this session's changes). The fixed capacitor and the bank were centred on the earlier extraction, which had no excess phase on Q1 to Q4 and the older bias, and they were not re-centred after either change, so the bottom edge keeps no margin at the fast cold corner. A re-centring on the present extraction is the fix, and the row stays pending until it is done.

## Reference string pulled down by ota_cm at enable

A tune run at tt (low band, VTUNE 1.2 V, `signoff sim` in a scratch copy with VTAIL_REF, VCM_REF and `ota_cm`'s pair, cascode and tail nodes written to the raw file) showed VTAIL_REF falling from 0.576 to 0.526 V in the 40 ns after the EN edge and then climbing back with the reference string's 40 ns time constant through the whole window. The amplitude set point moved with it during the measurement. `ota_cm`'s tail current came on with its pin, about 10 ns before its cascode gate, so the input pair's collectors fell to 0.3 V, the pair saturated, and its bases drew the tail current from VCM_REF (1.54 down to 1.18 V) and, through the string, from VTAIL_REF. The cascode gate now gets 30 uA and settles about 12 ns after the pin, and the tail's shield device follows the pin through a 60 kohm, 180 fF delay. In the same run VCM_REF now dips 14 mV and VTAIL_REF stays within 3 mV.

## VB12 amplifier slower than the tail loop

With VTAIL_REF held, the same run (tt, high band) showed VB12 creeping 40 mV over the 60 ns after the tank onset, so the amplitude peaked at 80 ns and fell 7% by 110 ns. `bias_ac` read the VB12 loop crossing at 5.5 MHz, slower than the tail loop that it feeds. The Miller capacitor went from 1 pF to 0.22 pF and the output sink to 40/0.5 um at 150 uA, which puts the second pole near 130 MHz on the 2 pF output capacitor (a hand estimate). The feedback divider also went from 100 to 50 kohm a leg, and its top capacitor from 0.25 to 0.32 pF to allow for about 65 fF of input gate on the tap (also estimated, not simulated apart), since the uncompensated gate sets a slow pole-zero pair in the divider. `bias_ac` now reads the loop crossing at 25 to 28 MHz with 89 to 95 degrees (tt, ss_cold, ff_hot). A first try also cut the 2 pF output capacitor to 0.5 pF, and the amplitude rang at about 20 MHz: the tank's common-mode step at the onset couples through C_bias into the bases and lifted VB12 by 0.1 V. The 2 pF stays.

## Spur readings set by the extractor's window

After both fixes, settled tune records still read spurs of -43 to -55 dBc. A clean 20.988 GHz sine on the tune bench's 2 ps grid read -49.8 dBc in the extractor: a Hann window leaks -50 dB four bins from a carrier that does not fill a whole number of cycles, and linear interpolation on a 2 ps grid errs by up to 0.9% of the amplitude. The extractor now resamples with four-point Lagrange interpolation and uses a four-term Blackman-Harris window with a five-bin guard, and a test holds that clean sine below -70 dBc. The same records now read -68 to -81 dBc. The 300 MHz sideband test still reads its -40 dBc.

## Amplitude set point with VB12 settled

With VB12 at its target, x = 0.915 gave 0.485 V in the high band and 0.60 V in the low band at tt, under the 0.6 V row, because the earlier figures had been read while VB12 was still 10 to 30 mV low. x went back to 0.85, which reads 0.69 V (high band) and 0.81 V (low band, still rising 2.8%) at tt, 0.69 V at ss_cold and ss_hot in the high band, 0.64 V at ff_hot (high band, VTUNE 2.2 V) and 0.87 V at ff_cold (low band, VTUNE 0.2 V, vce_peak 1.52 V), in scratch tune runs at those points.

## Soft-start clamp in place of the OTA floor

The tail loop's crossing is set by its slew limit: with the start-up ramp held to 0.1 mA/ns, the OTA's transconductance over its compensation is bounded by the slew rate over its linear range, so the loop settles with a time constant of about 25 ns (tt, low band, read from the tail error at 70, 90 and 110 ns). A fourth attempt separated the two: an undegenerated input pair (0.58 mS) on 1.3 pF for a 20 MHz loop, and a clamp that holds MIRROR under a ramp rising at 10 mV/ns from EN, in place of the floor. In scratch tune runs at five points it settled the tt low band to 0.6%, but at ss_cold (high band, VTUNE 1.2 V) MIRROR left 0 V only 15 ns after EN, the tank started at 70 ns, and the envelope rang at 25 MHz with +-27% depth, so the loop's margin is too small at the slow corners and the ramp has no start level without the floor. The change was not kept. A ramp that starts at the floor's level and a loop crossing nearer 12 MHz are the next step.

A fifth attempt kept the floor and limited only the OTA's pull-up, through a 20 uA pMOS source in series with the output mirror, with the input pair undegenerated or at 0.5 kohm. In scratch tune runs at tt (low band, VTUNE 1.2 V) MIRROR then rose at 5.5 mV/ns, the amplitude was still moving 8.7% in the window and read 0.63 to 0.66 V against 0.81 V without the change; ss_cold (high band) settled to 0.25 to 1.0%. The pull-up mirror delivered only about 11 uA: the limiter's source sat 0.09 V under VCC (UPS, written to the raw file), and that drop came off the output device's V_SG against its diode, so the mirror no longer copied the 28 uA that a fully steered pair puts into the diode. The change was not kept.

## Low band re-centred on the present extraction

The fixed capacitor across the primary went from 196 to 206 fF (11.7 um a side, drawn by the same script, DRC and LVS of vco_core clean with `signoff run signoff/vco_core.toml --only drc,lvs`), which lowers both bands by about 1%. The whole run of the working tree below reads the low band bottom at 17.58 GHz at ff_cold against 17.7025 GHz before.

## Tail loop speed after the fixes

A scratch tune run of commit 2df2ba6 at tt (low band, VTUNE 1.2 V, 60 ns, with `ota_tail`'s pair, load, pull-down and shift nodes written to the raw file) shows the pair fully steered before the onset (55 mV across the P-side degeneration, 3 mV across the N side, TAIL 0.13 V under VTAIL_REF), MIRROR slewing at 12 to 18 mV/ns from 15 to 40 ns, and the tail current ramping at 0.15 mA/ns from 25 to 30 ns and 0.11 to 0.13 mA/ns up to 50 ns (5 ns averages of the tail devices' collector currents in that run). The ramp is therefore no longer the limit, and it now runs above the 0.1 mA/ns that the start-up plan allows for the common-mode loop to follow the onset; vce_peak stays at or under 1.57 V over the corner run. The slow part is the small-signal approach once TAIL is within about 20 mV of VTAIL_REF: the loops bench reads the tail loop crossing at 8.6 to 12.2 MHz, with 0.27 mS of OTA transconductance on 1.94 pF, 8.7 mS of mirror transconductance and about 36 ohm from tail current to TAIL (the pnoise bench's dTAIL/dI at ff_hot). Raising the transconductance would shorten the approach, but the same bench reads only 41.8 degrees of margin at ff_hot and 51.0 at ss_hot at those crossings, so a lag below 20 MHz that the mirror's 76 to 87 MHz pole does not explain must be found first. amp_settle, spur and tail_loop_margin stay pending on it.

## Model bench without a figure at five fast-corner points

In the clean-clone `.ci/run` of commit 2df2ba6 the model bench gives no figure at ff_cold (high band, VTUNE 2.2 V; low band, VTUNE 1.2 V) and ff_hot (high band, VTUNE 0.2 and 2.2 V; low band, VTUNE 2.2 V). Its logs show three failures of the simulator, not of the circuit's figures: the core deck's operating point finds a singular matrix at the buffer's tap nodes (TAPP or TAPN) at the three ff_hot points, the core deck's transient stops on a time step too small in the tail mirror's npns at ff_cold, high band, and the whole-VCO transient's operating point stops on Q3A at ff_cold, low band. Those decks drive the core through the buffer from ideal sources at the transient's waveforms, so a starting point (.nodeset) for the buffer's taps and the mirror, taken from the transient, is the next step; the bench was not changed after that run. The sixth point (ss_cold, high band, VTUNE 1.2 V) fails the bench's own check that the core's admittance settles within its drive.

## Start-up floor held the loop in the running state

In a scratch tune run of commit 3f31024 at tt (high band, VTUNE 2.2 V) TAIL settled at 0.579 V, 5 mV over VTAIL_REF, with 2.14 mA of tail current: ota_tail's floor follower still sourced current into MIRROR, so the OTA's output was loaded and the loop kept a fixed share of its error. The floor now lets go once the start is under way. A 1 uA copy of the OTA's reference charges 60 fF, and about 35 ns after IBIAS comes up a release device pulls the floor gate to VSS. The same point then read under 1e-20 A in the floor device over the window (`floor_ua`), with TAIL within 2 mV of VTAIL_REF. Released on its own, the floor left the high band's amplitude at 0.604 V (tt, VTUNE 2.2 V), which the set point below raises.

## Set point climbed with the band's tail current

With the floor released, scratch tune runs at tt read 0.604 V at 2.07 mA (high band, VTUNE 2.2 V) and 0.862 V at 5.01 mA (low band, VTUNE 0.2 V), still rising 2.3% in its window. The replica that sets VB12 ran at tail/16 with no resistance, so the set point only rose as V_T ln of the tail current, while the core's drop at the pulse peaks rose about 16 mV per mA. The replica is now fed at tail/64, off the fold gate, through 1 kohm in its emitter (16 mV per mA of tail current), and x went from 0.85 to 0.832. In the clean-clone run of commit 7439d05 the same points read 0.644 V at 2.21 mA and 0.782 V at 4.44 mA, settled to 0.3%. Most of the rest is the base divider's ratio, which is lower in the low band at VTUNE 0.2 V, so the detector asks for more tank swing there, and a resistor cannot take that out.

## Summing node pulled the reference string

Halving the summing resistors for a faster VB12 path made VTAIL_REF rise 17 mV over the first 100 ns at ss_hot (low band, VTUNE 1.2 V, scratch tune run with VTAIL_REF written to the raw file), because the replica's 135 mV climb during the ramp reached the 23 kohm tap of the reference string through the sum. The amplitude followed it and the window still moved 2.5%. The string now carries 100 uA (a 4.65 kohm tap with 5 pF), and the same run reads VTAIL_REF within 1.1 mV over the last 40 ns.

## Ceiling reference switched off with its filter

A 5 pF filter on the ceiling reference's gate kept the VCO from starting, because the reference's enable switch left the capacitor uncharged until EN, and XQL's V_CE reached 1.91 V while the tail current stayed at 0.25 mA (scratch tune run at tt, low band, VTUNE 0.2 V). The reference is now always on, 38 uA with EN low, and its cascode and switch are gone.

## Buffer without its header

A buffer without its enable logic and header switch, biased from its IBIAS pin alone, was tried so that it would draw no current and need no MOS devices with EN low. Its block bench met 0.46 V of swing at ss_hot, but in a scratch tune run at ff_cold (low band, VTUNE 2.2 V) its followers reached 1.64 V of V_CE at the EN edge, because the sinks came on before the followers' bias pin had risen and pulled the outputs low, and its sink current followed the npns' beta from 5.7 mA (ss_hot) to 12 mA (ff_cold). The buffer with its header was kept.

## Floor release in the middle of the settling

The first release timer (1 uA on 60 fF) turned the release device on only near 0.95 V, about 60 ns after the EN edge, and the floor device's C_gs then stepped MIRROR down while the low band was settling: a scratch tune run at tt (low band, VTUNE 2.2 V, floor gate and timer written to the raw file) read the amplitude falling 2.5% between 70 and 85 ns. The timer now charges at 2.5 uA, so the release comes about 30 ns after the edge while MIRROR is still slewing up.

## Faster VB12 loop rang with the tail loop

With the VB12 amplifier's Miller capacitor at 0.15 pF (35 MHz loop) the running low band rang at about 36 MHz with a slow decay: in a scratch tune run at tt (low band, VTUNE 2.2 V) the amplitude swung 0.713, 0.664, 0.697 and 0.679 V at 40, 56, 68 and 84 ns, with VB12, TAIL and SC moving together, because TAIL follows VB12 one for one and the replica path closes the tail loop through the VB12 amplifier. With 0.22 pF (27 MHz) the same run settled by 68 ns; halving the summing resistors' speed instead made the ringing worse.

## Faster tail ramp stressed the core at the slow cold corner

An OTA tail of 60 uA (0.3 mA/ns of tail current) settled the low band at ss_hot to 0.6 to 0.9% within 100 ns, but a scratch tune run at ss_cold (low band, VTUNE 0.2 V) read 1.63 V on Q3. The tank's common mode sagged to 0.93 V before `ota_cm` woke, about 20 ns after the EN edge, and the amplitude grew while it was low. Holding SC at 0.85 VCC while disabled brought ss_cold to 1.58 V but put 1.61 V on Q2 at ff_cold (low band, VTUNE 0.2 V), where `ota_cm` overshot to 2.41 V at the onset. The OTA tail went back to 30 uA (0.15 mA/ns) and SC to 0.75 VCC, which keeps vce_peak at every corner and leaves amp_settle open at the slow corners. A common-mode loop that wakes with the tail current is the next step.

## Low band loop gain at the slow hot corner

In the low band at ss_hot TAIL moves only about 25 ohm per unit of tail current (scratch tune run at VTUNE 1.2 V, MIRROR, TAIL, VB12, the replica, the x tap and SUM written to the raw file), against about 100 ohm in the high band at tt, so the tail loop crosses near 5 MHz there and the amplitude creeps. BAND now shorts the OTA's degeneration for differential signals, which lifts its transconductance 1.3 times in the low band. A larger step (1.9 times, with the faster ramp) still left the low band at tt crossing below the high band (scratch loops runs at VTUNE 2.2 V: 82.6 degrees at 20.5 MHz against 83 degrees at 24.8 MHz), and settled ss_hot within its record, but needs the faster ramp above.

## Start-up operating point held by a stale starting point

In the clean-clone run of commit 6e34433 the start-up bench's EN-high operating point failed at ss_cold in the high band at VTUNE 0.2 V (gmin and source stepping, then the transient fallback, all failed), and at the same point in the low band until its `.nodeset` was moved to the new fold and mirror levels. Without any `.nodeset` the operating point converged at all eight ss_cold points of both start-up rows in scratch runs, so the bench no longer sets one.

## Phase noise and the model bench after the loop repair

In the clean-clone run of commit 7439d05 the phase-noise estimate reads -104.7 to -105.0 dBc/Hz at tt at VTUNE 1.2 V, against -108.3 to -110.9 in the run of commit 2df2ba6, and -101.9 at ss_hot (high band). The tail current's FM term sets each figure within 1 dB. The faster fold (tail/32 with 1.8 kohm at the mirror input) and the OTA with less degeneration are the changes on that path; which device now sets the tail current's noise has not been read yet. The model bench gives a figure at 12 of 30 points (0.14 to 0.81%), against 24 before: its own checks of the transient (VTUNE 60 mV off its setting, the frequency moving 0.23 to 0.53% in its window) and simulator stops at the fast corners end the others. Both rows were pending before and stay pending. The tail current's noise budget of 0.3 nA/rtHz and a model bench started from the running state are the next step.

## Tank common mode low at the onset, slow transistors at 2.625 V

At ss, 2.625 V and -20 C (VTUNE 0.2 V, `signoff sim crossings/vco_top_crossings.toml tune --corner ss_cold_high`, vco_core and tune_net extracted, with PC, VCM_REF and `ota_cm`'s cascode gate, tail gate, collectors and loads written to the raw file) Q3 and Q4 reached 1.623 V (high band) and 1.632 V (low band). The tail current flowed from about 5 ns after the EN edge and pulled the tank common mode to 1.11 to 1.17 V against VCM_REF at 1.61 V, while SC stayed at the keeper's 0.75 VCC (1.97 V) until 40 ns after the edge. `ota_cm`'s cascode gate charged on 30 uA and settled 20 ns after the edge, and its tail shield, 60 kohm and 180 fF behind the pin, let the tail current flow only after 30 ns. The swing grew from 25 ns on the low common mode, so the followers saw VCC less a low trough. The cascode gate now charges at 60 uA through shorter pMOS devices, the shield gate follows the cascode gate through 60 kohm and 50 fF, and the keeper holds SC near 0.85 VCC. Scratch runs of the same bench read 1.469 V (high band) and 1.467 V (low band) at ss_cold_high and 1.545 and 1.537 V at ff_cold (VTUNE 0.2 V), and `make crossings` on commit 12e2d38, with the fixed capacitor below, reads 1.470 and 1.464 V at ss_cold_high.

Four sizings were read on the way, each in the same two runs. A 90 uA cascode gate with the shield still fed from the pin let the tail flow before the gate, so the pair saturated and VCM_REF fell from 1.611 to 1.371 V at ss_cold_high. With the shield fed from the cascode gate, that gate sat at 0.99 V with EN low at ff_cold (pMOS leakage), the shield conducted before the cascodes, and VCM_REF fell 190 mV, so the gate got a 1 Mohm bleed to VSS. With the keeper still at 0.75 VCC, a wake fast enough for ss_cold_high (1.515 V) corrected the 0.45 V step at ff_cold just as the swing grew, the common mode overshot to 1.80 V, and Q2 read 1.582 V.

## Steered-off collector of ota_cm floated to the cascode gate

In the same ss_cold_high runs `ota_cm`'s XQINN read 1.594 to 1.639 V while the pair was fully steered at the onset. The off side's cascode carries no current, so its source (COLN) floated up to within 50 mV of the cascode gate (2.1 V) while the shared emitters sat at 0.51 V. A 1 Mohm rhigh from each collector to TAILN now keeps about 1 uA in each cascode, and XQINN reads 1.09 V. A first try returned the bleeds to VSS, which pulled the collectors to 0 V with EN low, forward-biased the pair's base-collector junctions and stopped the simulator 20 fs into every run.

## Band edges read low at the 2 ps step

The low band at ff_cold (VTUNE 0.2 V) read 17.60 GHz at the tune bench's 2 ps step, 17.737 GHz at 0.5 ps and 17.750 GHz at 0.25 ps, and ff_hot 17.699 and 17.708 GHz at 0.5 and 0.25 ps (`signoff sim crossings/vco_top_crossings.toml tune --corner ff_cold,ff_hot` with `tmax` set). Trap at 2 ps reads the frequency about 0.8% low near 17.7 GHz, and the bands had been placed on the 2 ps figures, so the converged bottom edge missed its row by 0.3%. A MIM bank of 17.5 um a side in place of 16.9 um lowered the low band by 1.0% at the bottom and 1.5% at the top (2 ps), but raised amp_settle at ss_hot (low band, VTUNE 1.2 V) from 6.63 to 7.60% through the switch's loss in series with the larger bank, and was left out. The fixed capacitor across the primary went from 11.7 to 12.05 um a side (207 to 220 fF), which lowers both bands with no switch in series: `make crossings` on commit 12e2d38 reads the low band bottom at ff_cold at 17.611 GHz (0.5 ps) and 17.624 GHz (0.25 ps), and scratch runs read the low band top at ss_cold 19.153 GHz and the high band top at ss_hot 21.598 GHz at 2 ps, and amp_settle 6.34% at ss_hot (the core with the earlier `ota_cm`).

## Held operating point of the pnoise noise deck

With the new `ota_cm` the pnoise bench gave no figure at ss_hot (high band, VTUNE 1.2 V): the noise deck's first held operating point converged, but the second, after the servos' aims moved by 1.1 mV (MIRROR) and 38 mV (SC), failed through gmin and source stepping on Q3A, and the deck then ran every analysis on an empty plot until the bench's time-out. The same deck with the earlier `ota_cm` converged, and with `.option noopiter` the new one converged where the earlier one failed, so the failure is the solver's path and not the circuit. The deck now quits when an operating point leaves no solution, and the bench runs it once more with `noopiter`. The point reads -102.00 dBc/Hz (`signoff sim signoff/vco.toml pnoise --corner ss_hot`, scratch copy with a longer time-out), against -101.9 dBc/Hz in the corner run of commit 7439d05.

## Spur from the 2 ps step near 17.86 GHz

In the clean-clone `.ci/run` of commit 0ab63aa the spur row reads -47.6 dBc at ff_hot (low band, VTUNE 1.2 V, 17.869 GHz), where the run of commit 7439d05 read at most -61.6 dBc at every point. In that record (extracted core and tuning network) the tank envelope moves by 0.85% and the frequency by about 3.6 MHz at 335 MHz, and TAIL, VB12, MIRROR, SC and the mirror base follow at the same rate. ff_cold (17.83 GHz) shows the same at 735 MHz. The modulation comes from the simulation and not from the circuit. It sits at |28 f0 - 1/h|, where h is the record's 2 ps step: at 17.857 GHz a carrier period is exactly 28 steps, so near that frequency the class-C current pulses drift slowly across the time grid and the integration error repeats at the beat. Lowering the low band by 0.6% had moved the VTUNE 1.2 V point onto it.

Scratch tune runs of the same tree at ff_hot in the low band (`signoff sim signoff/vco.toml tune` with `tmax` set) show this. At VTUNE 1.2 V the point reads -74.4 dBc at 1 ps, -77.0 dBc at 1.9 ps and -101.2 dBc at 0.5 ps, with no modulation. At VTUNE 1.1 V (17.729 GHz, -65.6 dBc at 2 ps) a 2.013 ps step puts the carrier on the grid's 28th harmonic, and the point reads -48.1 dBc with the modulation at 335 MHz. A 0.995 ps step on the 56th harmonic reads -74.7 dBc at 1.2 V, with 0.11% of envelope modulation against 0.85% at 2 ps. In 14 scratch records at steps near 2 ps the modulation frequency, from 195 to 1385 MHz, matched |28 f0 - 1/h| within 25 MHz, as close as the 1 MHz rounding of f0 allows.

Two circuit changes looked like cures before the step was found, because both moved f0 off 17.857 GHz. A 50 ohm rppd stopper in each follower base lowered f0 by 0.9% and raised the tail current by 10%, and amp_settle at ss_hot (low band, VTUNE 1.2 V) went from 6.32 to 8.88%. A 12 fF capacitor across the secondary, with the primary's capacitor 48 fF smaller, cut the tank's third harmonic from 22 to 7% and the amplitude at ff_hot from 0.74 to 0.64 V at 11% more tail current. Neither was kept. `make crossings` now reads the spur at a 0.5 ps step at ff_cold and ff_hot (row spur_fine), -101.2 dBc at the point above and -76.1 dBc at worst on the tree of commit d30cc29, and the corner run's 2 ps figure stays pending.

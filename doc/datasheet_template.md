# 20 GHz push-pull VCO on IHP SG13G2

This block is a differential VCO for a 70/80 GHz backhaul transceiver. It runs from one 2.5 V supply
and drives a frequency quadrupler, which brings its two bands onto the two halves of the E-band.
The core is an npn-only push-pull class-C oscillator. The cross-coupled pair Q1/Q2 sinks current at
the tank troughs, and the emitter followers Q3/Q4, driven through a step-up transformer of ratio 2,
push current at the peaks. At equal current this gives about twice the swing of one cross-coupled
pair. Inversion-mode varactors and a switched MIM bank on a third winding of the transformer set the
frequency, and the BAND pin selects one of two bands.

Two feedback loops hold the bias. The tail loop regulates the amplitude by holding the tail node,
which rides on the peak of the base drive, at a reference that tracks a replica of Q1. The
common-mode loop holds the tank common mode through the followers' bases. An emitter-follower buffer
drives the quadrupler input. You supply the reference current, EN and BAND are static pins, and the
block contains no logic.

## Block diagram

```
                         VCC
              +-----------+-----------+
             Q3                       Q4       followers, bases on SECP and SECN
              | TANKP           TANKN |
              +---- L1 (primary) -----+------> buffer --> OUTP, OUTN (quadrupler load)
             Q1                       Q2       cross-coupled through C_bias, R_bias from VB12
              +-------- TAIL ---------+
                        |-- C_tail to VSS
                   tail mirror <-- MIRROR <-- ota_tail (TAIL against VTAIL_REF)

  L2 secondary, SECP to SECN, centre tap SC <-- ota_cm (PC against VCM_REF)
  L3 third winding, TP to TN, centre tap TC -- tune_net (varactors on VTUNE, MIM bank on BAND)
```

| Block | Contents |
|---|---|
| vco_core (drawn) | Q1 to Q4, C_bias 150 fF, R_bias 500 ohm, C_tail 300 fF, 220 fF across the primary |
| tune_net (drawn) | 2 x 56 hv nMOS varactors, 430 fF MIM bank with a 150 um lv nMOS switch, TC divider and filter |
| bias | IREF leg, EN gating, tail mirror with rppd degeneration and an npn beta-helper, VB12 replica amplifier, references, OTA and buffer currents |
| ota_tail, ota_cm | degenerated npn OTAs with a level shift and dominant-pole compensation |
| buffer | emitter followers behind a capacitive divider, with a switched rail |
| coil | lumped three-winding transformer model, primary Q of 15 at 20 GHz, k of 0.8, kept outside the drawn core |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VCC | supply | 2.5 V nominal |
| VSS | supply | ground |
| IREF | input | reference current, 100 uA sourced into the pin; the pin sits near 1.3 V |
| EN | input | high enables the oscillator, its loops and the buffer |
| BAND | input | high selects the low band, low selects the high band |
| VTUNE | input | tuning voltage, 0.2 to 2.2 V; the frequency rises with VTUNE |
| OUTP, OUTN | output | differential output into the quadrupler input |

## Absolute limits

The peak collector-emitter voltage of every npn must stay under 1.6 V over the whole run, start-up
included, at every corner. This is the specification's limit, and the `vce_peak` rows below give
the figures of the run named there. No other
absolute rating has been characterised, so you must keep the block inside the operating conditions
below.

EN and BAND drive the gates of thin-oxide (sg13_lv) nMOS switches. Drive them at the 1.2 V logic
level and never at VCC.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VCC | 2.375 | 2.5 | 2.625 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current into IREF | | 100 | | uA |
| VTUNE | 0.2 | | 2.2 | V |
| EN and BAND high level | 1.08 | 1.2 | 1.32 | V |
| Load on each of OUTP and OUTN | | 50 | | fF |
| Load between OUTP and OUTN | | 1 | | kohm |

The load stands for the quadrupler input. The testbenches feed EN, BAND and VTUNE through 1 kohm and
IREF from a current source with 1 Mohm in parallel. The figures in this datasheet are read at the
following corners.

<!-- generated: corners -->

## Using EN, BAND and VTUNE

**EN.** With EN low, the bias block switches off the tail mirror, the mirror input, the ceiling
reference and the bias diode that feeds the OTA and buffer currents. An always-on leg keeps VB12
valid, a 2 uA keep-alive holds the mirror's fold gate biased so that the tail current can start
at once, about 4 uA keeps the mirror's beta-helper conducting so that its V_CE stays low, and a keeper
holds SC near 0.85 VCC while ota_cm is off. The buffer senses its bias pin and turns its switched
rail on about 5 ns after the bias current arrives, and the rail ramps in about 10 ns. When you raise
EN, the tail loop ramps the tail current and the oscillation starts from noise. The specification
asks for 90% of the final amplitude within 100 ns of the EN edge at the slow corner, 2.375 V and
-20 C. The start-up rows below give the measured times.

Every figure is read with VCC already at its level when EN rises, because each testbench starts
from the DC operating point with EN low. No supply ramp has been characterised. A supply stepped
up in nanoseconds was seen to put more than 1.6 V across npns, before and after EN rises, and to
delay and overshoot the first start.

**BAND.** BAND high turns on the 150 um switch between the two halves of the 430 fF MIM bank, which
puts half of it differentially across the third winding and gives the low band. BAND low leaves the
bank on its 20 kohm pull-downs and gives the high band. BAND is a static pin, and no run has
switched it while the block oscillates.

**VTUNE.** The varactors have their gates on the third winding, whose centre tap TC sits near
0.87 VCC, and their sources and drains on VTUNE. Raising VTUNE lowers the gate-channel voltage and
the capacitance, so the frequency rises. VTUNE is decoupled inside the block by 2 pF, and noise on it
frequency-modulates the output, so drive it from a quiet source. The table gives the frequency at
the ends of the VTUNE range over the corners, from the <!-- generated: run name -->. Its tune
testbench runs at a 2 ps step, which reads the band edges 0.5 to 0.8% low against the 0.5 ps
step of `doc/crossings.md` (make crossings on commit 12e2d38, extracted), where every band edge is
given.

| Band | VTUNE = 0.2 V | VTUNE = 2.2 V |
|---|---|---|
| Low (BAND high) | <!-- range: low_band_bottom --> | <!-- range: low_band_top --> |
| High (BAND low) | <!-- range: high_band_bottom --> | <!-- range: high_band_top --> |

## Electrical characteristics

Each figure is marked by the netlist it comes from. "Extracted" means vco_core and tune_net as
their capacitance-only extraction with the coil model re-attached, and the bias, OTA and buffer
blocks as schematics. "Schematic" means the block's schematic alone, and "model" means the Python
model. Min and max are taken over every corner, point and mismatch sample of a row. Typ is the
worst point of the row at the typical corner (tt). A stretch row is printed and gates nothing.
signoff's values file leaves out a row for which any run gave no figure, so such a row reads "not
measured in this run", and its entry under Open items gives the figures of its other runs.

<!-- generated: run -->

<!-- generated: electrical -->

## Design margins

The worst figure of each row is the least for a row with a minimum and the greatest for a row with
a maximum, over every corner, point and sample. The margin is its distance from the limit, positive
where the row is met.

<!-- generated: margins -->

## Power

The whole block draws <!-- range: power --> from the supply and the IREF pin at the typical corner,
over both bands and three VTUNE points, in the <!-- generated: run name -->.

| Part | Power at tt | Source |
|---|---|---|
| Oscillator current path (Q3/Q4 through Q1/Q2 to the tail mirror) | 5.35 to 14.61 mW | VCC times `itail_ma` of the six tune runs at tt, clean-clone .ci/run of commit 2df2ba6, extracted |
| Bias, OTAs and buffer together | 25.37 to 26.34 mW | total power less the line above, same runs |
| Buffer alone | not yet measured | |
| Bias block and each OTA alone | not yet measured | |

The oscillator's share follows the tail current, which the tail loop sets from 2.1 mA at the top of
the high band to 5.8 mA in the low band at tt.

## Curves

The Python model will make the following curves. Each one names the run and netlist that it comes
from.

<!-- figure: tuning.png | Frequency against VTUNE, both bands, every corner -->

<!-- figure: amplitude.png | Peak differential amplitude against VTUNE, both bands, every corner -->

<!-- figure: phase_noise.png | Phase noise against offset frequency -->

<!-- figure: startup.png | Tank amplitude after the EN edge -->

## Layout

vco_core and tune_net are drawn in KLayout's Python from the kit's cells. Both are mirror-symmetric
about the differential axis, with their coil ports on the top edge. The exceptions are vco_core's
port order on its top edge (SECP, TANKP, SECN, TANKN from left to right) and its single substrate
tap, and tune_net's band switch.

| Block | Width | Height | Area |
|---|---|---|---|
| vco_core | 49.2 um | 79.5 um | 3911 um2 |
| tune_net | 119.9 um | 135.1 um | 16,192 um2 |

The areas are the bounding boxes of the top cells that `make gds` writes, read with the Python
that has KLayout's module (`KLAYOUT_PYTHON` in the Makefile):

```
$KLAYOUT_PYTHON -c "import klayout.db as db
for name in ('vco_core', 'tune_net'):
    layout = db.Layout(); layout.read(f'build/gds/{name}.gds'); box = layout.top_cell().dbbox()
    print(name, box.width(), box.height(), box.width() * box.height())"
```

<!-- figure: vco_core_layout.png | Layout of vco_core -->

<!-- figure: tune_net_layout.png | Layout of tune_net -->

## Open items

No release is cut while an item stands in `signoff/pending`. The list below is that file as it
stood when this datasheet was generated.

<!-- generated: pending -->

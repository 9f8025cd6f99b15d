# itakband-pushpull: 20 GHz push-pull VCO on IHP SG13G2

This is a differential VCO hard block for a 70/80 GHz backhaul transceiver, on IHP SG13G2 from one
2.5 V supply. A frequency quadrupler follows it. The core is an npn-only push-pull class-C
oscillator: the cross-coupled pair Q1/Q2 sinks current at the tank troughs while the followers Q3/Q4,
driven through a step-up transformer of ratio 2, push current at the peaks. The tail loop regulates
the amplitude by holding the tail node, which rides on the peak of the base drive, at a reference
that tracks a replica of Q1. A second loop holds the tank common mode through the followers' bases.
Inversion-mode hv nMOS varactors and a switched MIM bank on a third winding tune two bands.

vco_core and tune_net are drawn, and the whole-VCO benches run them as their capacitance-only
extractions with the coil model re-attached in the top level. The bias, OTA and buffer blocks are
schematics. The rows that are not met yet are listed in `signoff/pending`.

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

## Blocks

| Block | File | Contents |
|---|---|---|
| vco_core | `cells/vco_core.sp`, drawn by `layout/vco_core.py` | Q1 to Q4 (npn13G2, each two Nx = 2 halves drawn ABBA), C_bias 150 fF, R_bias 500 ohm, C_tail 300 fF, 196 fF across the primary |
| tune_net | `cells/tune_net.sp`, drawn by `layout/tune_net.py` | 2 x 56 hv nMOS varactors, 430 fF MIM bank with a 150 um lv nMOS switch, TC divider and filter |
| bias | `cells/bias.sp` | IREF leg, EN gating, tail mirror (4 legs of Nx = 4, 75 ohm rppd each, npn beta-helper at 0.4 mA), 75 uA TAIL floor, VB12 replica amplifier, VTAIL_REF and VCM_REF string, OTA and buffer currents |
| ota_tail | `cells/ota_tail.sp` | degenerated npn OTA, PMOS source-follower level shift, +-20 uA output limit into 1.94 pF, floor that tracks the mirror onset |
| ota_cm | `cells/ota_cm.sp` | degenerated npn OTA, output-side level shift, 1.73 pF, SC keeper while disabled |
| buffer | `cells/buffer.sp` | emitter followers behind a capacitive divider, 4 mA degenerated sinks, switched rail |
| coil | `models/coil.sp` | lumped three-winding transformer model, Q = 15 at 20 GHz, k = 0.8 |
| top level | `cells/vco_top.sp` | joins the blocks and the coil, with the loop-gain injection points |

## Pins

| Pin | Meaning |
|---|---|
| VCC, VSS | 2.5 V supply (2.375 to 2.625 V), ground |
| IREF | 100 uA sourced into the pin from the bench; the pin sits near 1.3 V |
| EN | vlogic level; high enables the mirrored branches |
| BAND | vlogic level; 1 gives the low band, 0 the high band |
| VTUNE | 0.2 to 2.2 V; the frequency rises with VTUNE |
| OUTP, OUTN | buffer outputs into the quadrupler load (50 fF each, 1 kohm between them) |

## Results

RESULTS_TABLE

## Set-up and use

The project needs the `signoff` command, the project's sign-off tool, ngspice, KLayout's Python
module and Magic with the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

```
make test        # installs the Python packages, checks the generated bench includes, runs the unit tests
make gds         # draws vco_core and tune_net into build/gds/
make extracted   # extracts tune_net and writes the netlist that the whole-VCO benches use
make run         # tune bench at the typical corner, both bands at VTUNE = 1.2 V
make signoff     # every row of signoff/vco.toml at every corner, as CI does
make crossings   # block benches at the crossings of the ranges, into doc/crossings.md (not in CI)
```

`.ci/run` installs what it uses, runs `make test` and `make extracted`, then `signoff run` on each
configuration in `signoff/` (`tune_net.toml` and `vco_core.toml` are the drawn blocks' DRC, LVS and
own rows), prints the pending list and its own elapsed time.

`make extracted` keeps Magic's capacitance and passives of tune_net and puts back the schematic's
multi-finger varactor and switch devices (`vco/merge_extracted.py`), because the extraction lists
635 single fingers and a tune run did not finish in three times its schematic time with them.
`signoff/vco.toml` names that netlist as tune_net's extracted view. vco_core runs as Magic's
extraction unchanged.

## Simulation notes

The benches run ngspice with `method=trap reltol=1e-3`, with a 2 ps step limit in `tune` and
`loops` and 1 ps in `startup`. In a scratch run of the core with ideal bias, these settings read
the frequency 0.5% low and the amplitude 3.6% low against a 0.25 ps gear run.

`tune` runs 110 ns from an EN edge at 5 ns and reads its figures over the last 30 ns. Tank noise
for start-up comes from a `trrandom` current source across the tank with 10 ps samples, from 10 ns
after the EN edge. Every bench's extractor fails the run when the ngspice log shows that the
operating point needed the transient fallback. `tune` also prints the tail mirror's collector
current (`itail_ma`, from `benches/tail.inc`), MIRROR (`mirror_v`) and the amplitude change between
the halves of its window (`amp_settle_pct`).

`startup` sizes its tank noise from a `.noise` run at the EN-high operating point and runs 150 ns.
With `hold = 1` a bench switch holds TAIL at 0.8 V, above VTAIL_REF, until the EN edge.

`bias_ac` breaks the beta-helper loop and the VB12 amplifier loop on bench copies of their
sub-circuits (Middlebrook's voltage and current injection) and reads the tail mirror's admittance
from TAIL and its bandwidth from MIRROR.

CPU_TABLE

## Layout

| Block | Area | DRC | LVS | Own row (extracted, tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| vco_core | 49.2 x 79.5 um (3911 um2) | 0 errors | match | net negative conductance with the coil at 20 GHz, 2 mA tail, at least 10 mS: LAYOUT_CORE |
| tune_net | 119.9 x 136.9 um (16,409 um2) | 0 errors | match | differential capacitance swing at 20 GHz, low band, at least 180 fF: LAYOUT_TUNE |

![vco_core](doc/vco_core_layout.png) ![tune_net](doc/tune_net_layout.png)

Both blocks are mirror-symmetric about the differential axis, with their coil ports on the top
edge. The exceptions are the port order of vco_core on the top edge (SECP, TANKP, SECN, TANKN from
left to right), its single substrate tap, and tune_net's band switch, whose interleaved fingers
take BANKP from the lower half of the strips and BANKN from the upper half. The first extraction
put 93 fF of wiring on each of TP and TN and 34 fF on each tank node, and the fixed capacitor
across the primary was lowered from 300 to 196 fF to re-centre the bands against it.

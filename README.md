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

Every figure below comes from one `signoff run signoff/vco.toml` inside `.ci/run` on a clean clone
of commit f443084 (later commits change no circuit), at the five corners tt, ss_cold, ss_hot,
ff_cold and ff_hot. "Extracted" means vco_core and tune_net as their capacitance-only extraction
with the coil model, and the bias, OTA and buffer blocks as schematics; "schematic" means every
block as its schematic. No figure comes from the model yet, because it is not built.

| Row | Limit | Worst figure, where | Netlist | State |
|---|---|---|---|---|
| function_typical (load swing, tt, VTUNE 1.2 V) | at least 0.4 V | 0.589 V, low band | extracted | met |
| function (every corner) | at least 0.4 V | 0.239 V at ss_hot, high band; the low band at ss_hot has not started by 110 ns | extracted | pending |
| low_band_bottom (VTUNE 0.2 V) | at most 17.7 GHz | 17.71 GHz at ff_cold; none at ss_hot | extracted | pending |
| low_band_top (VTUNE 2.2 V) | at least 19.0 GHz | 19.54 GHz at ss_cold; none at ss_hot | extracted | pending |
| high_band_bottom | at most 20.2 GHz | 19.09 GHz at ff_cold | extracted | met |
| high_band_top | at least 21.5 GHz | 22.14 GHz at ss_hot (record still growing) | extracted | met |
| amplitude | at least 0.6 V | 0.30 V at ss_hot (still growing); 0.71 to 0.91 V at tt | extracted | pending |
| vce_peak | at most 1.6 V | 1.70 V, the mirror's beta-helper at ss_cold; 1.536 V at tt | extracted | pending |
| amplitude_mismatch (6 samples) | at least 0.6 V | 0.794 V | extracted | met |
| vce_peak_mismatch (6 samples) | at most 1.6 V | 1.544 V | extracted | met |
| startup (ss_cold) | at most 100 ns | 113.6 ns, low band, VTUNE 2.2 V; no figure at VTUNE 0.2 V (EN-high op failed) | extracted | pending |
| startup_high_tail (ss_cold, project row) | at most 100 ns | 113.6 ns, low band | extracted | pending |
| tail_loop_margin | at least 55 deg | -32 deg at ss_hot; no figure at tt, ss_cold, ff_cold | extracted | pending |
| cm_loop_margin | at least 55 deg | 70 deg at ss_hot; no figure elsewhere | extracted | pending |
| power (tt) | at most 60 mW | 40.2 mW | extracted | met |
| spur (project row) | at most -50 dBc | -4.5 dBc at ss_cold; -27.3 dBc at tt, low band, VTUNE 0.2 V | extracted | pending |
| amp_settle (project row) | at most 1% | 200% at ss_hot; 13.6% at tt | extracted | pending |
| helper_loop_margin (project row) | at least 55 deg | 91.0 deg at ff_hot | schematic | met |
| vb12_loop_margin (project row) | at least 55 deg | 94.4 deg at ff_hot | schematic | met |
| mirror_feedthrough (project row) | at most 3 mS | 3.90 mS at ss_hot | schematic | pending |
| mirror_bandwidth (project row) | at least 100 MHz | 76.8 MHz at ss_hot | schematic | pending |
| phase_noise, phase_noise_mid, model_agreement | -106 dBc/Hz, 1.5% | model and pnoise not built | | pending |
| stretch band edges | 17.5 / 19.2 / 20.0 / 21.7 GHz | high band 19.09 and 22.14 GHz met; low band not measured at ss_hot | extracted | printed |

At tt the extracted low band spans 17.32 to 19.97 GHz and the high band 18.93 to 22.66 GHz, with
the tail current between 2.4 and 5.6 mA and spurs of -48 to -57 dBc except the low band at
VTUNE 0.2 V. The slow corners read records in which the tail current is still ramping at 110 ns,
so their amplitude, spur and frequency figures are not settled values. The fault that swaps the
secondary's dots drops the load swing to 0.005 V at tt and is caught by function_typical, and the
fault that opens Q1A's emitter strap is caught by vco_core's LVS.

## Set-up and use

The project needs the `signoff` command, the project's sign-off tool, ngspice, KLayout's Python
module and Magic with the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

```
make test        # installs the Python packages, checks the generated bench includes, runs the unit tests
make gds         # draws vco_core and tune_net into build/gds/
make extracted   # extracts tune_net and writes the netlist that the whole-VCO benches use
make pictures    # renders doc/vco_core_layout.png and doc/tune_net_layout.png (layout/picture.py)
make run         # tune bench at the typical corner, both bands at VTUNE = 1.2 V
make signoff     # every row of signoff/vco.toml at every corner, as CI does
make crossings   # block benches at the crossings of the ranges, into doc/crossings.md (not in CI)
```

`.ci/run` installs what it uses, runs `make test` and `make extracted`, then `signoff run` on each
configuration in `signoff/` (`tune_net.toml` and `vco_core.toml` are the drawn blocks' DRC, LVS and
own rows), prints the pending list and its own elapsed time.

`make extracted` keeps Magic's capacitance and passives of tune_net and puts back the schematic's
multi-finger varactor and switch devices (`vco/merge_fingers.py`), because the extraction lists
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
operating point needed the transient fallback. `tune` also prints the collector current of
every npn on TAIL, the mirror legs and the 75 uA floor (`itail_ma`, from `benches/tail.inc`), MIRROR (`mirror_v`) and the amplitude change between
the halves of its window (`amp_settle_pct`).

`startup` sizes its tank noise from a `.noise` run at the EN-high operating point and runs 150 ns.
With `hold = 1` a bench switch holds TAIL at 0.8 V, above VTAIL_REF, until the EN edge.

`bias_ac` breaks the beta-helper loop and the VB12 amplifier loop on bench copies of their
sub-circuits (Middlebrook's voltage and current injection) and reads the tail mirror's admittance
from TAIL and its bandwidth from MIRROR.

CPU time of the whole `signoff run` on each configuration, read from the same clean-clone run
(each run's time from its deck to its log, one ngspice thread, eight runs sharing eight cores):

| Bench or configuration | Runs | CPU-min a run | CPU-min |
|---|---|---|---|
| tune (30 corner points, 12 mismatch samples) | 42 | 2.7 to 5.2 | 159 |
| startup (4 points, 2 with TAIL held) | 6 | 9.0 to 11.8 | 61 |
| loops | 5 | 12.6 to 18.2 | 72 |
| bias_ac | 5 | 0.05 | 0.2 |
| fault reruns (function_typical at tt) | 2 | about 4 | 8 |
| tune_net.toml and vco_core.toml (DRC, LVS, extraction, rows, layout fault) | | | about 2 |
| Total | | | about 302 |

The total is over the 240 CPU-min budget, and tune, startup and loops are each over their own
budgets of 2, 3 and 4 CPU-min. The clean-clone `.ci/run` took 2756 s on eight cores, and 2462 s in a second run of commit c15f767, which ended SIGNOFF OPEN for vco.toml and SIGNOFF PASS for the two drawn blocks.
`signoff/pending` lists this as cpu_budget.

## Layout

| Block | Area | DRC | LVS | Own row (extracted, tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| vco_core | 49.2 x 79.5 um (3911 um2) | 0 errors | match | net negative conductance with the coil at 20 GHz, 2 mA tail, at least 10 mS: 20.0 / 15.3 / 25.5 mS (clean-clone run) |
| tune_net | 119.9 x 135.1 um (16,192 um2) | 0 errors | match | differential capacitance swing at 20 GHz, low band, at least 180 fF: 215.7 / 203.1 / 227.8 fF (clean-clone run) |

![vco_core](doc/vco_core_layout.png) ![tune_net](doc/tune_net_layout.png)

Both blocks are mirror-symmetric about the differential axis, with their coil ports on the top
edge. The exceptions are the port order of vco_core on the top edge (SECP, TANKP, SECN, TANKN from
left to right), its single substrate tap, and tune_net's band switch, whose interleaved fingers
take BANKP from the lower half of the strips and BANKN from the upper half. The first extraction
put 93 fF of wiring on each of TP and TN and 34 fF on each tank node, and the fixed capacitor
across the primary was lowered from 300 to 196 fF to re-centre the bands against it.

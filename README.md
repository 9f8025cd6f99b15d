# itakband-pushpull: 20 GHz push-pull VCO on IHP SG13G2

This is a differential VCO hard block for a 70/80 GHz backhaul transceiver, on IHP SG13G2 from one
2.5 V supply. A frequency quadrupler follows it. The core is an npn-only push-pull class-C
oscillator: the cross-coupled pair Q1/Q2 sinks current at the tank troughs while the followers Q3/Q4,
driven through a step-up transformer of ratio 2, push current at the peaks. The tail loop regulates
the amplitude by holding the tail node, which rides on the peak of the base drive, at a reference
that tracks a replica of Q1. A second loop holds the tank common mode through the followers' bases.
Inversion-mode hv nMOS varactors and a switched MIM bank on a third winding tune two bands.

The circuits are first-cut schematics. No block is drawn yet, and the rows that the specification
states on extracted transistors are judged on schematics for now (see `signoff/pending`).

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
| vco_core | `cells/vco_core.sp` | Q1 to Q4 (npn13G2, Nx = 4), C_bias 150 fF, R_bias 500 ohm, C_tail 300 fF, 300 fF across the primary |
| tune_net | `cells/tune_net.sp` | 2 x 56 hv nMOS varactors, 430 fF MIM bank with a 150 um lv nMOS switch, TC divider and filter |
| bias | `cells/bias.sp` | IREF leg, EN gating, tail mirror (8 x Nx = 8, rppd degeneration, beta-helper), 73 uA TAIL floor, VB12 replica amplifier, VTAIL_REF and VCM_REF string, OTA and buffer currents |
| ota_tail | `cells/ota_tail.sp` | degenerated npn OTA, PMOS source-follower level shift, +-20 uA output limit into 1.94 pF |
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

Every figure below is from a schematic transient of the whole VCO (`benches/tune.sp`) at the typical
corner (tt, 2.5 V, 27 C), from the tune runs of one `signoff run signoff/vco.toml` on this
machine, which was stopped while its loops runs were still going. No figure comes from an extracted
layout or from the model yet. The corner figures and every unmet row are in `signoff/pending` and in
the table that signoff prints.

| Row | Limit | Low band (BAND = 1) | High band (BAND = 0) | Met at tt |
|---|---|---|---|---|
| Frequency at VTUNE = 0.2 V | low at most 17.7, high at most 20.2 GHz | 17.03 GHz | 18.84 GHz | yes |
| Frequency at VTUNE = 1.2 V | (none) | 17.99 GHz | 19.99 GHz | |
| Frequency at VTUNE = 2.2 V | low at least 19.0, high at least 21.5 GHz | 19.55 GHz | 22.12 GHz | yes |
| Tank amplitude, peak differential, VTUNE 0.2 / 1.2 / 2.2 V | at least 0.6 V | 0.87 / 0.85 / 0.77 V | 0.72 / 0.74 / 0.68 V | yes |
| Load swing at VTUNE = 1.2 V (function_typical) | at least 0.4 V | 0.66 V | 0.60 V | yes |
| Peak npn V_CE over the run, worst VTUNE | at most 1.6 V | 1.62 V | 1.70 V | no |
| Strongest spur, worst VTUNE (project row) | at most -50 dBc | -42.6 dBc | -6.5 dBc | no |
| Power, worst VTUNE | at most 60 mW | 39.4 mW | 35.0 mW | yes |
| Start-up at ss_cold, VTUNE = 2.2 V (see below) | at most 100 ns | 110.4 ns | not run outside CI | no, at ss_cold |
| Tail and common-mode loop margins | at least 55 deg | | no settled loop (squegging) | no |
| Phase noise and model agreement | -106 dBc/Hz, 1.5 % | model not built | model not built | no |

Over the four extreme corners the band tops reach only 18.90 GHz (low band) and 21.37 GHz
(high band) at the slow corners, the low band at ss_hot holds only 0.42 V of tank amplitude and
0.33 V at the load, and the high band squegs. `signoff/pending` lists each of these with its worst
figure. The start-up figure is from `signoff sim signoff/vco.toml startup --corner ss_cold` at one of
the row's four points, a schematic run.

## Set-up and use

The project needs the `signoff` command, the project's sign-off tool, and ngspice with the IHP SG13G2
kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failing item is listed in `signoff/pending`.

From a fresh clone, two commands do all the set-up and work:

```
make run     # tune bench at the typical corner, both bands at VTUNE = 1.2 V: frequency, amplitude, power
make test    # installs the Python packages, checks benches/vce.inc, runs the extractor tests
```

`make signoff` runs every row at every corner, as CI does. `.ci/run` installs what it uses, runs
`make test` and then `signoff run` on each configuration in `signoff/`, prints the pending list and its
own elapsed time.

## Simulation notes

The benches run ngspice with `method=trap reltol=1e-3`, with a 2 ps step limit in `tune` and `loops` and 1 ps in `startup`. In a scratch run of the
core with ideal bias, these settings read the frequency 0.5% low and the amplitude 3.6% low against a
0.25 ps gear run. Gear at `reltol=1e-4` read 0.5% and 5% low and stopped with "timestep too small"
in the whole VCO, and gear at `reltol=1e-3` read 1.5% and 13% low.

Tank noise for start-up comes from a `trrandom` current source across the tank with 10 ps samples,
switched on 30 ns into the run. Its samples are breakpoints, and in the first 15 ns after the EN
edge they made the solver stop on the enabling OTA. The tail current cannot reach the start-up
threshold (1 to 1.5 mA at tt) before 30 ns, so the delay does not hide a start-up.

Measured CPU time of one run, one ngspice thread, on this machine with four runs sharing it:
`tune` (150 ns) 250 to 280 s. In the full sign-off run with eight runs sharing the machine, one
`loops` run (two windows of 197 ns) did not finish within 20 minutes, so its time-out is now 45.
The plan's budgets of 2.5 CPU-min for `tune` and 4 for `loops` are not met, and `signoff/pending`
lists that. The 99 PSP MOS devices of the bias, OTA and buffer blocks take most of the time.

## Layout

Nothing is drawn yet.

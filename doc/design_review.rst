Design review
=============

The plan was reviewed before any design work, by reviewers who had only the specification and the
plan. Each row below is a failing case that was shown, its severity, the fix that the design carries
or the reason for none, and the run that covers it. A second review of the plan added the cases
S1 to S4. The runs named here are schematic runs at the typical corner unless a row says otherwise.
Results of the corner runs follow in a later stage and are not claimed here.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - R_T spans about 1.8 times inside one band, so no fixed tail current keeps the amplitude between
       0.6 and 0.82 V peak differential.
     - serious
     - The tail loop regulates the amplitude. ``ota_tail`` holds TAIL at VTAIL_REF through the tail
       mirror, and TAIL is the peak of the base drive less the peak V_BE.
     - ``tune`` rows ``amplitude`` and ``vce_peak`` at both bands and three VTUNE points.
       Result: see *Runs at the typical corner*.
   * - R2
     - The third winding's 36 pH leakage magnifies its capacitance, so the plan's split puts both band
       tops below their rows.
     - serious
     - Capacitance budgeted per winding. A 300 fF MIM across the primary sets the band centres,
       because the third winding stops tuning near 700 fF (see ``doc/failures.md``).
     - Transient frequency sweeps of the core with the coil and ``tune_net`` (scratch runs, ideal
       bias) and the four band-edge rows of ``tune``. The .ac of coil, ``tune_net`` and the biased
       core was not run.
   * - R3
     - Follower and sink of the buffer share one stack, so their peaks add past 1.6 V.
     - serious
     - Capacitive divider at the buffer input (gain about 0.82), 55 ohm collector rppd, 0.36 to
       0.41 V of sink degeneration, and a switched rail so that no stack floats while IBIAS is off.
     - ``vce_peak`` counts the buffer npns (``benches/vce.inc``).
   * - R4
     - With a beta-helper the IREF leg sits at two V_BE and loses current to the bench.
     - serious
     - The beta-helper is a thin-oxide nMOS, so the pin sits at 1.25 to 1.45 V with 1 kohm of rppd.
     - Operating point listing every npn's V_CE (see *Runs at the typical corner*).
   * - R5
     - The followers' class-C shift at onset lifts V_CM faster than TAIL, so Q1 passes 1.6 V for a
       few ns.
     - serious
     - ``ota_cm`` runs at 35 to 60 MHz, the tail current ramps at about 0.1 mA/ns, and VTAIL_REF was
       raised to 0.23 VCC.
     - ``vce_peak`` over the whole ``tune`` run from the EN edge.
   * - R6
     - With EN low IREF has no path and the pin rises above VCC.
     - serious
     - The IREF leg and the VB12 amplifier stay biased with EN low. EN gates only the mirrored
       branches. ``ota_cm`` holds SC near 0.75 VCC through 600 kohm of rhigh while disabled, so the
       followers never see 2 V at zero current.
     - Operating point with EN low listing every npn's V_CE. MOS terminal voltages were not listed.
   * - R7
     - ``ota_cm`` has no headroom before oscillation at ss_cold, with SC 55 to 105 mV below VCC.
     - moderate
     - Level shift on the output side, PMOS pull-up and a cascoded hv nMOS pull-down. OUT reaches
       VCC - 0.012 V with 30 uA sourced.
     - Block bench of ``ota_cm`` (scratch), ``startup`` at ss_cold.
   * - R8
     - Loop settling, slewing and the class-C shift add to about 120 ns against 100.
     - moderate
     - ``ota_cm`` at 36 to 60 MHz. ``ota_tail`` holds its output a little under the mirror onset
       while enabled, so the slow ramp starts at once.
     - ``startup`` row at ss_cold.
   * - R9
     - The tank's odd mode near 55 to 62 GHz can meet the start-up condition.
     - moderate
     - None yet.
     - ``tune`` prints ``spur_dbc``; the .ac of the core admittance was not run.
   * - R10
     - The TC filter had no block, and the tank nets shared names with the output pins.
     - moderate
     - ``tune_net`` holds the TC divider and filter. The tank nets are TANKP and TANKN.
     - ``tune`` prints V(TC) and measures ``out_amp_v`` at the buffer outputs.
   * - R11
     - With source and drain on VTUNE the C-V transition sits high in the VTUNE range.
     - moderate
     - TC sits at 0.87 VCC, which puts the transition between 1.2 and 1.7 V. Varactors use
       ``rfmode=1``.
     - .ac of ``tune_net`` at tt over VTUNE (scratch) and the band-edge rows.
   * - R12
     - CI time, and a layout fault that a models configuration cannot run.
     - moderate
     - Layout is not drawn yet, so there is no layout fault. ``.ci/run`` prints its elapsed time.
     - ``.ci/run``.
   * - R13
     - A fixed VB12 puts Q1 over 1.6 V at every onset.
     - serious
     - Ramp of about 0.1 mA/ns from ``ota_tail``'s current limit into 1.94 pF, tune runs from an EN
       edge.
     - ``vce_peak`` over the whole ``tune`` run.
   * - R14
     - No fixed clamp both regulates ss_hot and bounds the ff_cold overshoot.
     - serious
     - The ceiling is now about 6.5 mA, above the plan's 5 mA, because the hv varactors lower R_T
       (see ``doc/failures.md``). The ramp bounds the overshoot.
     - The tail current peak during start-up was not measured.
   * - R15
     - The amplitude loop has a stable off state.
     - serious
     - A 73 uA floor sink on TAIL, enabled with EN. ``ota_tail``'s inputs see only gates, so no
       level-shift current offsets the floor.
     - Operating points from ``.nodeset`` TAIL at 0 V and 0.8 V.
   * - R16
     - The set point moves one for one with the peak V_BE.
     - serious
     - VB12 = VTAIL_REF + x V_BE(replica), with the replica fed at the tail current over 16 and
       x = 0.85 from an rppd ratio.
     - The 10 mV step of VTAIL_REF was not run.
   * - R17
     - The loops bench does not fit in 3 CPU-min.
     - moderate
     - One deck, two runs of 197 ns, high band at VTUNE = 2.2 V.
     - CPU time recorded in ``README.md``.
   * - S1
     - Phase noise is judged only at the VTUNE ends, where the tuning slope is lowest.
     - moderate
     - Project row ``phase_noise_mid`` at VTUNE = 1.2 V, both bands, every corner.
     - Commit 2df2ba6, model estimate: -103.2 and -103.4 dBc/Hz at ss_cold and -102.8 at ss_hot,
       where the tail current's FM term sets the figure, against -108.3 to -110.9 at tt and the
       fast corners. Open.
   * - S2
     - The level-shift current of ``ota_tail`` can cancel the TAIL floor.
     - moderate
     - ``ota_tail`` shifts its inputs with PMOS source followers, so INN draws no current.
     - Block bench of ``ota_tail`` (INN current 0 at DC over 0.2 to 0.9 V). The start-up run from
       TAIL above VTAIL_REF (project row ``startup_high_tail``) reads 33.8 and 71.5 ns at ss_cold
       in the clean-clone .ci/run of commit 2df2ba6.
   * - S3
     - A squegging VCO passes every locked row.
     - moderate
     - Project row ``spur`` limits ``spur_dbc`` to -50 dBc at every tune point and corner.
     - ``tune`` row ``spur``.
   * - S4
     - The tail loop's ramp, bandwidth and linear range contradict each other.
     - moderate
     - ``ota_tail`` has its own figures: about 0.27 mS, +-30 uA limit at about 0.1 V of error,
       1.94 pF. In commit 2df2ba6 the loops bench reads the tail loop crossing at only 8.6 to
       12.2 MHz, under the 20 MHz that was planned. ``ota_cm`` keeps 0.6 V of linear range and
       36 MHz or more.
     - Block benches (scratch), ``loops``.

Runs at the typical corner
--------------------------

Each figure is from a schematic run at tt (2.5 V, 27 C). The ``tune`` figures come from
``signoff run signoff/vco.toml``; the operating points come from the ``op`` of the whole VCO with the
bench pins of ``benches/tune.sp`` and the V_CE list of ``benches/vce.inc``.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - #
     - Run
     - Figure
     - State
   * - R1
     - ``tune``, tank amplitude, low band at VTUNE 0.2 / 1.2 / 2.2 V and high band at the same points
     - 0.87 / 0.85 / 0.77 V and 0.72 / 0.74 / 0.68 V
     - closed at tt, open at ss_hot (0.42 V)
   * - R2
     - ``tune`` frequencies, both bands, VTUNE 0.2 and 2.2 V (the .ac was not run)
     - 17.03 to 19.55 GHz and 18.84 to 22.12 GHz
     - closed at tt, open at the slow corners
   * - R3
     - ``tune``, ``vce_peak_v`` with the buffer npns counted
     - buffer followers 1.41 V (low band) and 1.56 V (high band, squegging); Q3/Q4 at 1.70 V
     - open in the high band
   * - R4
     - Operating point with EN high, every npn's V_CE
     - did not converge at tt; 1.24 V worst at ss_cold and 1.15 V at ff_cold
     - open at tt
   * - R5, R13
     - ``tune``, ``vce_peak_v`` over the whole run from the EN edge
     - 1.56 to 1.62 V (low band), 1.63 to 1.70 V (high band)
     - open
   * - R6
     - Operating point with EN low, every npn's V_CE
     - 1.10 V worst; SC 1.87 V, TAIL 0.77 V, IREF pin 1.29 V
     - closed for the npns; MOS terminal voltages not listed
   * - R14
     - Peak tail current during start-up
     - not measured
     - open
   * - R15
     - Operating points from ``.nodeset`` TAIL at 0 V and 0.8 V
     - same state (TAIL 0.381 V) from both at ss_cold; no convergence at tt
     - closed at ss_cold, open at tt
   * - R16
     - 10 mV step of VTAIL_REF
     - not run
     - open

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms, which gave the cases C1 to C8, and a
review of the next two stages gave D1 to D5. The figures below come from these runs, each named
in its row: ``bias_ac`` at the five corners (``signoff sim signoff/vco.toml bias_ac``, schematic),
the corner run (``signoff run signoff/vco.toml`` inside ``.ci/run`` on a clean clone of commit
f443084, vco_core and tune_net extracted, the other blocks schematic), and ``make crossings``.
Rows that name commit 2df2ba6 come from the whole run of ``signoff/vco.toml`` on that tree (same
blocks extracted), which set its pending list, and which the clean-clone ``.ci/run`` of that commit
repeated with the same figures.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - C1
     - The tail mirror's base follows TAIL through the output devices' C_bc, so the high band
       squegs (spur -6.5 dBc at tt, VTUNE 2.2 V).
     - serious
     - 16 output units in four legs of Nx = 4 with 75 ohm each, in place of 64 units, and an npn
       beta-helper at about 0.4 mA that holds the base near 60 ohm. The floor sink is npn too,
       with less capacitance on TAIL.
     - ``bias_ac``: admittance from V(TAIL) to the tail current, 100 MHz to 3 GHz, 3.09 mS (tt),
       3.13 (ss_cold), 3.90 (ss_hot), 2.50 (ff_cold), 3.11 (ff_hot), against 3 mS and about 20 mS
       before. Commit 2df2ba6: spur -54.6 to -90.6 dBc at 29 of 30 points and -47.1 dBc at ss_hot,
       low band, VTUNE 1.2 V, whose window still moves 9.2%; the extractor now uses a
       Blackman-Harris window and cubic resampling, since its Hann window read -50 dBc on a clean
       sine (``doc/failures.md``). Tail-loop margin 41.8 (ff_hot) to 92.7 degrees (tt) at 8.6 to
       12.2 MHz. Open: the admittance row misses by up to 20% at ss_hot, mostly the mirror's own
       collector capacitance at 2.9 GHz.
   * - D1
     - A capacitor on the mirror base slows the mirror and the onset.
     - serious
     - No capacitor on the base; the helper's current holds it.
     - ``bias_ac``: MIRROR to tail current -3 dB at 82 (tt), 88 (ss_cold), 77 (ss_hot), 87
       (ff_cold), 77 MHz (ff_hot), against 100 MHz. Open: the ceiling device shows about
       10 kohm at the mirror input node. Tail-loop margin: see the loops rows in ``README.md``.
   * - C2
     - The tail current starts 65 ns after EN, so the slow corners read growing records.
     - serious
     - The mirror input's standing current is gone and a 2 uA keep-alive biases the fold gate
       at either EN level, so the fold no longer has to be discharged after the edge (see
       ``doc/failures.md``). The bias diode runs at 100 uA and ``ota_tail``'s reference at 40 uA
       with short gates, and its floor copies the input device at 6 uA (0.80 to 1.35 mA of tail
       current over the corners, from a DC sweep). The OTA slews 30 uA into 1.94 pF.
     - Scratch tune runs (low band, VTUNE 1.2 V): MIRROR at its floor 8 ns after EN and tail
       current from the edge on, the tank starting 30 to 35 ns after EN at tt and ff and 45 ns
       at ss_hot, against 55 and 110 ns before. Commit 2df2ba6: start-up at ss_cold 33.8 to
       77.6 ns (row 100 ns), and from TAIL held high 33.8 and 71.5 ns. Open: the ramp reaches
       0.15 mA/ns at tt (scratch run with the tail devices' currents written), above the 0.1 mA/ns
       of this case, and the tail loop approaches its set point with a time constant near 25 ns, so the low band, where the tail current climbs to 5 to 6 mA, is not settled by the
       window (two attempts to separate ramp and loop in ``doc/failures.md``).
   * - C3
     - The onset overshoots and the window is not settled.
     - serious
     - ``tune`` prints ``amp_settle_pct``, held to 1% by the project row ``amp_settle``. The
       beta-helper's collector got 1.8 kohm and 0.5 pF, and the keep-alive lifts its emitter with
       EN low.
     - Commit 2df2ba6: vce_peak 1.41 to 1.57 V over every point and corner (row 1.6 V).
       amp_settle 0.04 to 9.2%, over 1% at 12 of 30 points, ten of them in the low band. The
       VTAIL_REF dip at enable (``ota_cm``'s saturated pair) and VB12's slow creep are gone
       (``doc/failures.md``). Open, with C2's ramp.
   * - C4
     - The operating point with EN high does not converge, and a failed op runs on silently.
     - serious
     - The extractor fails any run whose ngspice log shows the transient-op fallback
       (``vco/extract.py``, tested). The startup bench gives the EN-high op a starting point
       that follows the supply.
     - An op check at the five corners, both bands and three VTUNE points converged with EN low
       everywhere and with EN high at 28 of 30 points (two ss_hot points of the high band fell
       back to a transient op). The startup bench converged at all six ss_cold points. Open at
       those two ss_hot points, which no locked row runs.
   * - C5
     - The amplitude spread exceeds the window and the tail current is not printed.
     - moderate
     - ``tune`` prints ``itail_ma`` (the collector current of every npn on TAIL, the mirror legs and the
       75 uA floor, from ``benches/tail.inc``)
       and ``mirror_v``. x is 0.85, read with VB12 settled at its target.
     - Commit 2df2ba6: 0.62 to 0.86 V at tt, 0.64 to 0.83 V at ss, 0.64 to 0.89 V at ff, with tail
       currents of 2.1 to 6.1 mA, none at the ceiling; the amplitude row is met. The high band
       still sits about 0.1 V under the low band.
   * - C6
     - CPU time: tune 4.5 CPU-min, loops over 20.
     - moderate
     - ``tune`` runs 110 ns in place of 150, and the mirror has four fewer MOS switches.
     - tune about 3.3 CPU-min a run. Open, see the CPU table in ``README.md``.
   * - C7
     - The band tops miss at the slow corners before the wiring is drawn.
     - moderate
     - After the first extraction (93 fF on TP and TN, 34 fF on TANKP and TANKN) the fixed
       capacitor across the primary went from 300 to 196 fF.
     - Commit 2df2ba6, fixed capacitor 206 fF: low band 17.20 to 19.82 GHz at tt, bottom 17.58 GHz
       at ff_cold (row 17.7) and top 19.31 GHz at ss_cold (row 19.0); high band 18.82 to 22.42 GHz
       at tt, top 21.87 GHz at ss_hot (row 21.5). Every band-edge row is met.
   * - C8
     - The buffer takes about 8.6 mA.
     - moderate
     - Not changed yet.
     - Power 31.4 to 40.2 mW at tt in the corner run (row 60 mW). Open.
   * - D4
     - The low band's ratio leaves no margin at both edges after extraction.
     - serious
     - Ranged on the extracted blocks (C7).
     - tt low band ratio 1.153 extracted. Open at the corners with C2.
   * - D5
     - The VB12 amplifier and the beta-helper loop have no stability shown.
     - serious
     - ``bias_ac`` breaks each loop on a bench copy of its sub-circuit; project rows
       ``helper_loop_margin`` and ``vb12_loop_margin``, at least 55 degrees.
     - ``bias_ac`` in commit 2df2ba6: helper 90.2 to 90.6 degrees (356 to 556 MHz), VB12 89.0
       to 94.9 degrees at 21 to 32 MHz (its Miller capacitor went from 1 pF to 0.22 pF so that
       VB12 settles faster than the tail loop). Met. The crossings table predates that change.

Corner runs of the first table
------------------------------

The same corner run read these cases of the first table at the five corners. Each figure is the
worst over both bands and the three VTUNE points of that corner.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - #
     - Run and figure
     - State
   * - R1
     - Tank amplitude: 0.71 to 0.91 V (tt), 0.69 to 1.03 V (ff_cold, ff_hot); the ss corners are
       not settled at 110 ns.
     - open: the ff set point is above the window, the ss set point is not measured
   * - R2, R11
     - Band edges on the extracted blocks: low band 17.32 to 19.97 GHz at tt, 17.65 to 20.59 GHz
       at ff; high band 18.93 to 22.66 GHz at tt, 18.82 to 23.21 GHz over the corners.
     - open for the low band bottom at ff_cold (17.71 GHz) and the ss_hot low band
   * - R3
     - Buffer npns' peak V_CE: 1.53 V (ff_cold follower), 1.45 V (ff_hot sink), 1.51 V (tt).
     - closed
   * - R5, R13
     - Q1 to Q4 peak V_CE over the whole run: 1.54 V (tt), 1.63 V (Q4, ff_cold), 1.62 V (ff_hot),
       1.41 V (ss_cold), 1.30 V (ss_hot).
     - open at ff
   * - R14
     - Peak tail current during start-up: not measured.
     - open
   * - R15
     - ``startup_high_tail``: from TAIL held at 0.8 V the start at ss_cold takes 87.0 ns (high
       band) and 113.6 ns (low band), the same as from the EN-low state, so the loop leaves the
       high-TAIL state.
     - closed for the off state, open for the start-up time
   * - R16
     - 10 mV step of VTAIL_REF: at tt (low band, VTUNE 1.2 V) TAIL follows to about 1% of the
       step (section "Repair of the amplitude loop"); at ss_hot the step landed on the loop's
       approach and gives no figure.
     - closed at tt, open at ss_hot

Repair of the amplitude loop
----------------------------

The corner run of the drawn core gave the findings E1 to E10, and a review of the repair plan gave
F1 to F5. The rows below close the amplitude loop's share of them. Figures named "scratch" come
from ``signoff sim signoff/vco.toml BENCH --corner C`` runs of the working tree (vco_core and
tune_net extracted, the other blocks schematic) before the final sizes were fixed; figures named
"corner run" come from the clean-clone ``.ci/run`` of commit 7439d05, with the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 40

   * - #
     - Failing case
     - Fix
     - Run and figure
   * - E1
     - The loop rests on ota_tail's floor in the high band and on the mirror's ceiling in the low
       band, so it regulates nowhere.
     - The floor is released about 25 ns after IBIAS comes up (a 2.5 uA timer on 60 fF turns on a
       device that pulls the floor gate to VSS). The replica runs at tail/64, off the fold gate,
       through 1 kohm, and x = 0.832, which flattens and raises the set point. The ceiling sits near
       9.2 to 10 mA (tail/32 fold, reference always on with 5 pF on its gate). The
       OTA's gain rises 1.3 times in the low band, where TAIL moves least
       with the tail current.
     - Corner run: floor current at most 2.5e-16 uA (ff_hot, high band, VTUNE 2.2 V) over every window (row floor_current, at most 0.3 uA);
       ceiling at least 64.6% above the tail current (ss_hot, low band, VTUNE 1.2 V, 5.71 mA of tail current) (row ceiling_margin, at least 15%); amplitude 0.636 to 0.782 V at the corner points.
       ``bias_ac``: ceiling 9.22 (ss_hot) to 9.96 mA (ff_cold). A tt mismatch sample in the high
       band at VTUNE 2.2 V reads 0.586 V, which no row judges (the mismatch rows read the
       amplitude in the low band at VTUNE 0.2 V).
   * - E2
     - The loops bench read its margins from a drifting, aliased and extrapolated record.
     - One injected and one same-seed reference run for both loops; each record is averaged over
       whole carrier cycles before the tones are read from the difference; tones on a 10 MHz
       grid bracket both crossovers in a 100 ns window that opens 60 ns after the tones start; a
       crossover outside the tones fails. ``tests/test_loops.py`` holds a synthetic record with a
       known loop gain, a drift and a 45 GHz ripple.
     - Corner run: tail loop 77.9 (ff_hot) to 85.6 degrees (ss_cold), crossing at 11.8 (ss_hot) to 33.4 MHz (ff_cold); common-mode loop 64.3 (ff_cold) to 69.7 degrees, crossing at 36.7 to 51.9 MHz. Scratch, low band at tt (VTUNE
       2.2 V): 82.6 degrees at 20.5 MHz, under the high band's 24.8 MHz, so the high band at VTUNE
       2.2 V stays the highest-gain point.
   * - E4
     - The fold pole is 60 MHz at the running current, and the replica leg loads it.
     - The fold runs at tail/32 (XMP1 1:1 with XMP2), the mirror input at 1.8 kohm, the replica
       off the fold gate, and 2 pF on the mirror base divides the C_bc ripple from TAIL.
     - Corner run, ``bias_ac`` at 1.8 and 7 mA: mirror bandwidth at least 193.6 MHz and fold pole
       at least 205.6 MHz (both ss_hot or ff_hot, 1.8 mA); feedthrough at most 1.63 mS (ss_hot);
       helper loop at least 70.1 and VB12 loop at least 89.0 degrees.
   * - E7
     - CI took 51 to 57 minutes.
     - tune 100 ns with a 25 ns window; startup at 2 ps and 100 ns; loops as one pair of 165 ns
       runs for both loops.
     - Corner run: 2270 s and 228.5 CPU-min for the whole ``.ci/run`` (under 240); tune 2.3 to 3.5 CPU-min a run, loops 8.3 to 10.9 a corner and pnoise up to its 5-minute time-out stay over their own budgets. Startup at ss_cold (low band, VTUNE 0.2 V, scratch): t90 39.68 ns at
       1 ps and 39.81 ns at 2 ps (39.75 and 39.86 ns with TAIL held), so the bench now runs at
       2 ps.
   * - F1
     - A loops row read at a fifth of the crossover needs a 140 to 185 ns window.
     - The floor row shows the integration; the tones start with the EN edge.
     - See E2.
   * - F2
     - At 0.1 mA/ns the low band at ss_hot needs a 125 ns record.
     - The ramp stays at 0.15 mA/ns, which vce_peak allows at every corner; twice that rate put
       1.63 V on Q3 at ss_cold (``doc/failures.md``).
     - Corner run: vce_peak at most 1.573 V (ff_cold, high band, VTUNE 0.2 V); amp_settle 0.004 to 0.70% at 22 of the 30 corner points, and 1.3 to 6.6% at the other eight (ss_hot, high band at VTUNE 0.2 and 1.2 V and low band; ss_cold, low band), which stay open.
   * - F5
     - An open floor-current limit passes a loop with 12% residual error.
     - Row floor_current at most 0.3 uA.
     - See E1.
   * - R16
     - 10 mV step of VTAIL_REF.
     - Scratch tune runs with 2.15 uA stepped into the 4.65 kohm tap at 100 ns (170 ns record, x = 0.835 before the last trim).
     - tt, low band, VTUNE 1.2 V: VTAIL_REF rose 9.4 mV and TAIL 9.5 mV between 90 and 160 ns, so TAIL minus VTAIL_REF stayed at -9.1 and -9.0 mV, a residual of about 1% of the step; the amplitude moved from 0.718 to 0.726 V. At ss_hot the step landed on the loop's slow approach (TAIL still 20 mV under VTAIL_REF at 100 ns) and gives no residual.

Crossing runs of the whole VCO
------------------------------

``make crossings`` runs the whole VCO (vco_core and tune_net extracted, the other blocks
schematic) at supply crossings and at a converged time step (``crossings/vco_top_crossings.toml``).

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 40

   * - #
     - Failing case
     - Fix
     - Run and figure
   * - X1
     - ss, 2.625 V, -20 C: followers at 1.63 V, swing growing on a low tank common mode.
     - ota_cm wakes within about 15 ns of EN, keeper at 0.85 VCC.
     - Row vce_peak at ss_cold_high, ``doc/crossings.md``.
   * - X2
     - Low band bottom 17.75 GHz at ff_cold once the step converges.
     - Fixed capacitor 207 to 220 fF.
     - Rows low_band_bottom_fine and _finer, and spur_fine, since the 2 ps step beats with the
       28th harmonic near 17.86 GHz, ``doc/crossings.md``.

Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan and the specification
followed. Each finding below is a failing case worked through the plan. The table gives its severity, the fix
that went into the design (or why there is none yet) and the run or test that shows its state now. Figures are
from the schematic unless marked otherwise, and name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - state and the run that shows it
   * - R1
     - Detector output common mode at VDD - 0.2 V leaves the V-I output in triode at ss_cold, 1.62 V.
     - high
     - One shared res_high_po Rcm above both loads puts the common mode at VDD - 0.43 V; the V-I is folded
       through a PMOS cascode into an NMOS output mirror.
     - Fixed. vi_headroom (project row, at least 0.1 V): 0.120 V at ss_cold, 0.400 V tt, 0.672 V ff_hot
       (full_nunloop); 0.121 and 0.122 V at the slow-cold crossings (full_crossed).
   * - R2
     - Four codes of 12 % cannot cover the free-running spread over process and temperature.
     - high
     - Geometric band legs on the whole of ICTL (0.82, 1.00, 1.22, 1.40), one bias reference for the V-I and
       the detector, a reference current made flat over temperature.
     - Fixed for the sign-off corners: band_fit 3.40-9.76 % with the f_test-keyed table and the 1.16 step
       (full_nunloop). With the passives crossed, band_fit_crossed is 11.65 % at one point of 32 and stays
       in signoff/pending with three recorded attempts (full_crossed).
   * - R3
     - No pull-in from a 10 % offset at the lowest loop gain.
     - high
     - Kpd and Kvco come from one reference. The loop bench prints K at every corner and code, and the
       model runs lock from +-10 % at each corner's lowest K (`make model-study`).
     - Fixed. K 204-406 MHz over every corner and code, 264-295 MHz at the codes the host picks; the model
       locks from +-10 % at the lowest K (code 0) within 43.3 ns of the ring's start (model_study2);
       lock_time in CI.
   * - R4
     - The host's switch-over temperature is never tested and the bench cannot pick a code at 27 C.
     - medium
     - The host's rule (cold below 25 C, hot from 25 C, 5 C of hysteresis) is in nunloop/bands.py; the lock
       bench applies it and stops on a missing entry; band_fit runs at -40, 25 (both codes) and 85 C.
     - Fixed. pytest ``test_f_test_outside_the_table_fails_naming_the_figure``,
       ``test_hysteresis_band_allows_both_ranges`` and ``test_running_codes_at_the_switch_over``.
   * - R5
     - A start-up figure that passes a wrong or dead state.
     - high
     - settle_ns is taken after VDD reaches 90 %, against a final value 500 ns after the ramp that must match
       the operating point, from all nodes at 0 V, worst of 20 ns and 10 us ramps. The start-up leg is off
       once running.
     - Fixed. The startup bench now loads the outputs with the blocks themselves and judges each output's
       voltage as well as its current, after the loop model showed the detector starting 20 ns after the
       ring (doc/failures.md); the detector's bias was reworked to meet it. bias_startup 24.3-43.1 ns
       (ci_clean6); the fault startup_leg_cut is caught by bias_startup (f2, ci_clean6).
   * - R6
     - A model of gain and offset alone cannot track lock time.
     - medium
     - The model integrates the nonlinear phase equation from the detector's measured curve, the VCO's
       measured curve, the lead-lag filter and ripple pole as state equations, from the ring's start in the
       transistor run.
     - Fixed. model_agreement 1.6 % (tt) and 3.4 % (ss_cold) (md10); the attempts are in
       doc/failures.md.
   * - R7
     - The bench plan may overrun CI's 30 minutes.
     - medium
     - One run per distinct code, free-running runs from .ic over 30 ns, filter pre-charged in pd_offset.
     - Met. The clean-clone CI with the loop and model benches took 1479 s on 8 cores (ci_clean6), after
       the block runs went to a 10 ps largest step (1587 s before, ci_clean5). A 245 ns lock run takes
       82-97 CPU s (lk7); the loop bench about 76 CPU s a corner and the model bench about 83 (st10).
   * - R8
     - A PMOS-pair buffer has no tail headroom at ss_cold.
     - medium
     - csa_buf uses AC-coupled self-biased inverters (MIM coupling, res_high_po feedback), no PMOS pair.
     - Fixed. duty_cycle 50.2 to 52.7 % over the nine lock runs, and ss_cold at 1.62 V locks at all three
       references (run2).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - state and the run that shows it
   * - S1
     - The host reads only temperature, so it cannot tell which process row of the band table fits its part.
       The sign-off corners move R and C with the transistors, so a part with typical transistors and
       passives 15 % high is never simulated.
     - high
     - A production step that counts CLK with the reference parked at a stated code and temperature and stores
       the part's row; each row's frequency limits published and checked with passives crossed against
       transistors.
     - Fixed. Every part is counted (f_test) and the host keys the table on it; lock_crossed locks every
       crossed part at the three references (full_crossed, CI). band_fit_crossed misses at one point and
       stays in signoff/pending.
   * - S2
     - Mismatch in the free-running frequency has no budget: bias, V-I and ring mismatch add several percent
       at 3 sigma on top of the table's error and the detector offset.
     - high
     - A project row for the 3 sigma free-running spread over seeded samples of bias, V-I and ring, with table
       error plus spread plus detector offset held inside the control and pull-in ranges at the lowest K.
     - Open, listed in signoff/pending (f_free_mismatch): 0.0234 sigma/mean over 30 samples at tt
       (full_nunloop, extracted ring), mostly from the V-I; attempts in doc/failures.md. Every part is
       counted, so the spread moves the code the host picks, and lock_mismatch is met.
   * - S3
     - The ring slows 10-25 % once extracted, which pushes slow parts past the top band.
     - high
     - Raise the schematic ring-node loads to the expected layout slowdown before the ring current and band
       legs are sized, and replace them with extracted parasitics once drawn.
     - Fixed. The ring is drawn and every loop bench simulates its extraction (8-9 % slower than the
       schematic, layout1); the band table was redrawn on it (bands_run2).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - state and the run that shows it
   * - T1
     - A code cannot absorb the drift that its step allows; additive band legs give no geometric steps.
     - high
     - Band pins as cascaded ratios (BAND0 adds an output leg of g - 1, BAND1 drops a diode leg of g^2 - 1,
       g = 1.205 in current); V-I fold reference cascoded so its ratio holds over temperature; the V-I's
       supply share taken out by RS.
     - Partly. Codes step 1.161-1.164 in frequency (c_free, tt); one code's window is 5.9-7.1 % peak to
       peak in the hot range and 7.7-13.9 % in the cold range (bands_run2, extracted ring); band_fit is met
       at the sign-off corners (9.76 %, full_nunloop) and the population's worst is 11.65 % (tt with R and
       C low). A third range was judged on the population and not added: the cold window is set at -40 C
       itself (doc/failures.md).
   * - T2
     - The crossed-corner rows never run a part where it fails.
     - high
     - signoff/crossed.toml: band_fit_crossed at -40, 20, 30 and 85 C and both supplies; each crossed corner
       sits at its worst edge for lock_crossed; the table keeps a 2 % guard and names its netlists.
     - lock_crossed 81-189 ns; band_fit_crossed 11.65 % at tt with R and C low, -40 C, 1.62 V, in
       signoff/pending (full_crossed). The blocks' crossings are rows too (bias_startup_crossings,
       vi_headroom_crossings), met.
   * - T3
     - The frequency-matching budget does not close.
     - medium
     - Vgs/R bias core (IVI 0.41 % sigma); f_free_mismatch is the spread of f_test.
     - Open. f_test sigma/mean 0.0234 over 30 samples at tt (full_nunloop); the V-I alone gives 3.1-3.3 %
       and the ring 1.3 % (c_match30, c_match100, ring_match30); in signoff/pending.
   * - T4
     - A large resistor drop and a flat current need different cores.
     - medium
     - IVI = Vgs(MN1)/RB with 0.85 V across RB; MN1's W/L sets the slope (about -3 % from -40 to 85 C).
     - Done for the bias (bias_fin: -3.2 % tt, -4.3 % ss_cold, -1.4 % ff_hot). The ring at ff process slows
       12 % over temperature at fixed current while tt rises 3 %, so no one slope flattens every corner.
   * - T5
     - The CI time budget is undercounted.
     - medium
     - Lock runs shortened to 260 ns, later 245 ns; every command bench prints its ngspice CPU seconds (cpu_s).
     - Measured: the extracted lock run costs about 0.39 CPU s per simulated ns (lkn); the two
       configurations take about 185 CPU min (full_crossed, full_nunloop), so `make signoff` runs them side
       by side; .ci/run prints its total time (doc/runs.md). With the lock decks at a 10 ps largest step (the
       same lock times, run st) the clean-clone CI took 1373 s on 8 cores (ci_clean3), within the 25 minutes.
       The loop and model benches and the model fault brought it to 1587 s (ci_clean5); with the block runs
       at a 10 ps largest step it took 1479 s (ci_clean6), within the 25 minutes.
   * - T6
     - A fast supply step moves the locked phase three times more than the static sensitivity predicts.
     - high
     - Every PMOS gate node that sets a current held to VDD by a MIM (ring ICTL and G2, V-I VBP and VBC, bias
       PG); supply_step bench and project row.
     - Open. 20.85 deg at tt, 33.66 at ss_cold, 17.79 at ff_hot for a 50 mV step (full_nunloop), with the
       static sensitivity down to 0.09-0.15; attempts in doc/failures.md; supply_step in signoff/pending.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - state and the run that shows it
   * - U1
     - A 50 mV supply step with a 1 ns edge moves the locked CLK 21.6 / 34.4 / 18.2 deg (tt / ss_cold /
       ff_hot); the kick was thought to enter at the bias-to-V-I crossing.
     - high
     - The crossings made ideal one at a time (doc/failures.md, supply_step). The bias units cascoded (IVI's
       step on the edge 4.2 to 1.2 %); 150 fF from the V-I's fold node XN to VSS, whose charge on the edge
       balances VBP's lag; the buffer's front ends, which turned out to move CLK and LO by 13-16 deg in the
       first cycles at ss_cold (their self-biased inputs lag their rails' trip point), on a 1 kohm / 40 pF
       rail with a power-up bypass. Datasheet plot of P1, ICTL and CLK through the edge.
     - Fixed. supply_step 5.57 / 9.54 / 6.42 deg at tt / ss_cold / ff_hot (sig3, extracted ring); the edge
       plot doc/supply_step.png from sig3; the ripple sweep in the datasheet, worst 28.0 deg at 70 MHz at
       ss_cold (ripple2, no row). Each crossing's share is in doc/failures.md (scratch runs).
   * - U2
     - The end codes cannot reach a 3 sigma part at the slow or the fast end.
     - high
     - Corners at both ends' worst edges (signoff/ends.toml) with lock_mismatch_slow and
       lock_mismatch_fast, 30 samples each; the table's outer thresholds from the end codes' reach;
       `make bands` with ten samples at each edge and the reach printed as an inequality; `make ends`.
       The end codes' span widened (code 0 about 7 % slower, code 3 6 % faster) and the V-I's fold
       drawn at four times its area (f_test's sigma 3.0 to 2.1 %).
     - Fast end met: 1.00 % + 3 x 1.79 % = 6.37 % (bands_run3), 30 of 30 lock in 71.2-86.6 ns (sig4).
       Slow end open: 4.03 % + 3 x 2.07 % = 10.24 %, 27 of 30 lock in 95.2-118.5 ns and three samples
       lie below code 3's reach (sig4, pending, three attempts in doc/failures.md). band_fit_crossed rose
       to 12.62 % with the wider end steps (pending).
   * - U3
     - Matching bought by area meets ND's pole, headroom, power and start-up; the loop bench did not see ND's
       pole.
     - high
     - The loop bench's linear loop takes the V-I's measured control-to-ring AC response (nunloop/blocks.py,
       vi_deck). The margin it showed (39-44 deg) was won back by the loop filter: no ripple capacitor, R2
       1.15x, R1 1.3x, C 1.05x (doc/failures.md, Whole loop).
     - Done. Each group of the V-I at four times its area measured for its share of ICTL's mismatch
       (scratch mm); the fold's two groups taken (ICTL 3.25 to 1.76 %), at 0.65 deg of margin, 13-26 ns
       later ring start and no power; the output mirror at L 0.75 with the table redrawn gave 3.2 deg
       back. loop_stability 52.1 / 55.5 / 48.2 deg, vi_headroom 0.120 V at ss_cold, power 5.85 mW,
       bias_startup 47.8 ns at ss_cold (sig4).
   * - U4
     - The top's wire loads cannot pass LVS, and every bench includes the top's schematic.
     - high
     - The estimated inter-block loads are in benches/nunloop_wires.spice, which every deck that places the
       top includes after ip/nunloop.spice (nunloop/deck.py); ip/nunloop.spice holds its six instances only
       (tests/test_top.py). Every block is drawn and signed off on its own extraction; the whole-circuit
       benches simulate the ring extracted and the other five on their schematics, whose inner estimated
       wire loads the same file holds (signoff/pending, blocks_in_loop).
     - In part: the top is not drawn yet, so its LVS and the rows on the whole extracted macro are still to
       come (architecture, Order of work, item 7).
   * - U5
     - The yield rows overrun the CI budget before any block is drawn.
     - medium
     - One part bench call a population part that counts once and sweeps its own temperatures and
       supplies; the end samples' free-running sweep is `make ends`, no row; the budget table of each
       bench's CPU minutes (`make budget`) in doc/runs.md; lock runs at a 20 ps step (a third less CPU).
     - Fixed. `make signoff` 21 min 57 s wall, 156 CPU min with the 60 added lock runs (sig4), against
       about 185 CPU min before them; clean-clone CI exit 0 in 1419 to 1790 s on 8 cores (ci_clean9 to ci_clean11, doc/runs.md), near the
       30 minutes aimed at and under 35. With the five other blocks drawn and their configurations added,
       and the ring's fingers merged for the whole-circuit benches, `make signoff` took 17 min 18 s wall and
       121.6 CPU min (sig6) and clean-clone CI 1211 s (ci_clean12).
   * - U6
     - `make demo` fails on a fresh clone.
     - medium
     - demo, sim and crossed build the layout first; the demo writes its plot under build/demo; the
       committed plots have their own targets (lock-plot, edge-plot) that name their run.
     - Fixed. `make demo` on a fresh clone: exit 0 in 90 s (demo3), and again after the supply-edge rework (demo4, doc/runs.md).
   * - U7
     - All six blocks extracted, the loop fails beyond ss_cold; the transistor loop rings more than its
       linear margin says; the buffer's LO drive moves pd_offset.
     - high
     - Redo in blocks_in_loop; margin and LO drive stated beside their figures.
     - Open (signoff/pending).

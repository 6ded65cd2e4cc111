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
     - Fixed. vi_headroom (project row, at least 0.1 V): 0.122 V at ss_cold, 0.383 V tt, 0.641 V ff_hot, run2.
   * - R2
     - Four codes of 12 % cannot cover the free-running spread over process and temperature.
     - high
     - Geometric band legs on the whole of ICTL (0.82, 1.00, 1.22, 1.40), one bias reference for the V-I and
       the detector, a reference current made flat over temperature.
     - Partly. Every corner locks at all three references (lock_time, run2), but band_fit is 12.7 % at tt,
       -40 C, 1.62 V, 5 of 18 points over 10 % (run2); open in signoff/pending.
   * - R3
     - No pull-in from a 10 % offset at the lowest loop gain.
     - high
     - Kpd and Kvco come from one reference. The loop bench that prints K at every corner and code is not
       built yet.
     - Open: no loop bench yet (loop_stability and loop_bench in signoff/pending). The lock runs pull in
       from power-up at all nine corner and reference points (run2).
   * - R4
     - The host's switch-over temperature is never tested and the bench cannot pick a code at 27 C.
     - medium
     - The host's rule (cold below 25 C, hot from 25 C, 5 C of hysteresis) is in nunloop/bands.py; the lock
       bench applies it and stops on a missing entry; band_fit runs at -40, 25 (both codes) and 85 C.
     - Fixed. pytest ``test_lookup_fails_on_a_missing_entry`` and ``test_hysteresis_band_allows_both_codes``.
   * - R5
     - A start-up figure that passes a wrong or dead state.
     - high
     - settle_ns is taken after VDD reaches 90 %, against a final value 500 ns after the ramp that must match
       the operating point, from all nodes at 0 V, worst of 20 ns and 10 us ramps. The start-up leg is off
       once running.
     - Fixed. bias_startup 21.7 to 33.3 ns, worst ss_cold (run2), now 12.0 to 34.0 ns and 13.7 to 33.2 ns at six crossings (full_nunloop, full_crossed); the fault startup_leg_cut, which cuts the
       start-up leg, is caught by bias_startup (run2, faults).
   * - R6
     - A model of gain and offset alone cannot track lock time.
     - medium
     - The model integrates the nonlinear phase equation from the detector's measured curve.
     - Open: the model is not built yet (signoff/pending).
   * - R7
     - The bench plan may overrun CI's 30 minutes.
     - medium
     - One run per distinct code, free-running runs from .ic over 30 ns, filter pre-charged in pd_offset.
     - Met for now. A 300 ns lock run takes 0.21 to 0.25 CPU s per simulated ns; run2 took 200 s on 8
       threads, ``make bands`` 11 CPU minutes (doc/runs.md).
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
     - Open, listed in signoff/pending (band_process_key). With the 1.00 GHz code, tt with R and C high
       runs free at 0.833 GHz, ss_cold with them low at 1.180 GHz and ff_hot with them high at 0.827 GHz,
       and none of the three locks (``make crossed``, schematic).
   * - S2
     - Mismatch in the free-running frequency has no budget: bias, V-I and ring mismatch add several percent
       at 3 sigma on top of the table's error and the detector offset.
     - high
     - A project row for the 3 sigma free-running spread over seeded samples of bias, V-I and ring, with table
       error plus spread plus detector offset held inside the control and pull-in ranges at the lowest K.
     - Open, listed in signoff/pending (f_free_mismatch): 0.126 sigma/mean over 30 samples at tt, 0.71 to
       1.21 GHz (run2, schematic), nearly all from the bias core; three attempts at the core in
       doc/failures.md.
   * - S3
     - The ring slows 10-25 % once extracted, which pushes slow parts past the top band.
     - high
     - Raise the schematic ring-node loads to the expected layout slowdown before the ring current and band
       legs are sized, and replace them with extracted parasitics once drawn.
     - Open, listed in signoff/pending (ring_layout_slowdown). With 45 fF more on each ring node the ring
       runs 23 % slower and ss_cold's top code gives 0.915 GHz, 11 % under 1.03 GHz (free_run on a scratch
       copy, schematic); the rule is written at the head of ip/csa_ring.spice.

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
   * - T6
     - A fast supply step moves the locked phase three times more than the static sensitivity predicts.
     - high
     - Every PMOS gate node that sets a current held to VDD by a MIM (ring ICTL and G2, V-I VBP and VBC, bias
       PG); supply_step bench and project row.
     - Open. 20.85 deg at tt, 33.66 at ss_cold, 17.79 at ff_hot for a 50 mV step (full_nunloop), with the
       static sensitivity down to 0.09-0.15; attempts in doc/failures.md; supply_step in signoff/pending.

# Runs

The runs that the figures in README.md, doc/design_review.rst and doc/failures.md name. All are on the
schematic of every block (no layout is drawn), on the 8-thread chip machine, one ngspice thread a run.

| run | command | at | time | what it gave |
|---|---|---|---|---|
| run1 | `signoff run signoff/nunloop.toml -j 8 --out build/run1` | commit b94c17d | 171 s for the spec rows | the rows of run2 but f_free_mismatch, which was not yet a row; SIGNOFF FAIL then, since signoff/pending was still empty |
| run2 | `signoff run signoff/nunloop.toml -j 8 --out build/run2` | commit f1da0aa | 200 s wall, 22.5 CPU min | SIGNOFF OPEN; every figure of the README's table |
| crossed | `make crossed` (signoff sim design/crossed.toml f_free lock, four corners, 1.00 GHz) | commit f1da0aa | 75 s wall, 5.4 CPU min | f_free and lock with passives crossed against transistors; exits non-zero, as three corners do not lock |
| f_free_corners | `signoff sim signoff/nunloop.toml f_free --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/f_free_corners` | commit 73dd8eb | 9 s wall | the 1.00 GHz code's free-running frequency at the sign-off corners, nominal devices: 0.939 (tt), 0.903 (ss_cold), 1.054 GHz (ff_hot) |
| demo | `make demo` (signoff sim lock at tt, 1.00 GHz, then nunloop/plot.py) | commit f1da0aa | 59 s | doc/lock_tt.png, lock in 104 ns |
| bands | `make bands` | commit f1da0aa | 91 s wall, 11.3 CPU min | design/bands.csv and design/free_running.csv, unchanged from the committed files |

CPU time of the lock bench (review R7): the 300 ns whole-circuit transient took 0.205 to 0.254 CPU s per
simulated ns over the nine lock runs of run2 (printed by the bench as cpu_s_per_ns), so about 62 to 76
CPU s a run.

Scratch runs, made on copies of the project and not kept: the ring with 20 fF and 45 fF more on each of
CP1-CP3 (`signoff sim signoff/nunloop.toml free_run --corner tt,ss_cold`), and an operating-point deck of
bias_gen with its real loads, 30 mismatch samples at tt, for the core's three attempts in doc/failures.md.

## Production count and band table

Runs of the production count, the f_test-keyed band table and the benches that use it, on the schematic of
every block (ip/ as at commit 8dac1f3), one ngspice thread a run. The machine was shared with other
simulations (load average 6 to 9 on 8 threads), so wall times are long for their CPU time.

| run | command | at | time | what it gave |
|---|---|---|---|---|
| bands1 | `make bands` (BAND_JOBS=3: four `signoff sim design/crossed.toml` calls, f_free and free_run, 7 corners and 10 samples at tt, free_run at -40, 20, 30, 85 C and 1.62, 1.98 V) | sources of commit d121bfa | 20.0 min wall on 3 jobs, 55.3 CPU min | design/bands.csv and design/population.csv (commit 9893aa7); f_test 0.693 to 1.129 GHz over the 17 parts; code windows (f / f_test) 15.5 to 26.8 % peak to peak; worst error over the population 22.5 % (tt_sample_2), 6.8 % at best (ss_cold) |
| count_draw | `signoff sim design/crossed.toml f_free --corner tt --samples 2 --at temp=-40,85 -j 1 --out build/count_draw_a`, then `signoff sim design/crossed.toml free_run --corner tt --samples 2 --at temp=25 --at vdd=1.8 -j 1 --out build/count_draw_b` | commit 9893aa7 | 1.5 min | the count runs at its own 25 C under a header at -40 or 85 C (each count log: "Doing analysis at TEMP = 25"), and gives the same f_test under both: 0.82262 GHz (sample 1), 0.69334 GHz (sample 2); the free run of code 1 from a header at 25 C, 1.80 V (another deck, the same devices) gives 0.82229 and 0.69290 GHz, and over the same 15-30 ns window the count's waveform gives 0.82229 and 0.69290 too: the same mismatch draw, while the two samples differ by 17 % |
| check_lock | `signoff sim signoff/nunloop.toml lock --corner tt --at fref=1.00e9 -j 1 --out build/check_lock` | commit 9893aa7 | 62 s wall, 61.1 CPU s (count and lock) | f_test 0.85126 GHz, code 2, lock in 89.0 ns, 5.08 mW, duty 50.3 %, final phase 102.8 deg; 0.175 CPU s per simulated ns |
| check_benches | `signoff sim signoff/nunloop.toml band_fit vco_supply f_free --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/check_benches` | commit 9893aa7 | 3.4 min wall, 6.6 CPU min | band_fit 3.3 to 10.99 % over 18 points, worst ff_hot at 85 C, 1.62 V (code 1 at 0.917 GHz for 1.03 GHz), 3 over 10 %; vco_supply 0.242 (tt, code 2), 0.331 (ss_cold, code 2), 0.247 (ff_hot, code 1); f_free (f_test) 0.85126 (tt), 0.86758 (ss_cold), 0.96963 GHz (ff_hot); cpu_s 13.4 to 20.8 a band_fit run, 24.7 to 25.9 a vco_supply run, 7.9 to 8.2 a count |
| crossed2 | `make crossed JOBS=2` | commit 9893aa7 | 2.3 min wall, 4.6 CPU min | with the count, every crossed part locks at 1.00 GHz: tt_rchi (f_test 0.7554 GHz, code 3) 90.0 ns, tt_rclo (0.98187, code 1) 82.0 ns, ss_rclo (1.1287, code 0) 116 ns, ff_rchi (0.78674, code 3) 118 ns |

The count costs 7.9 to 9.3 CPU s a run (45 ns simulated); each code-using bench pays it once and reuses its
own f_test for its several codes.

## csa_ring layout

Runs of the drawn ring, on the 8-thread machine with two jobs at most. The layout is built by `make layout`
(layout/csa_ring.tcl in Magic); figures marked extracted are on build/extracted/csa_ring.spice (capacitance only).

| run | command | at | time | what it gave |
|---|---|---|---|---|
| layout1 | `rm -rf build/layout; make layout && signoff run signoff/csa_ring.toml -j 2` | commit c8e2f64 | 148 s wall, 3.7 CPU min (spec 145 s) | SIGNOFF PASS: DRC no violation in the KLayout deck (one thread) and Magic's full rules; LVS 21 devices and 6 ports match (netgen: circuits match uniquely); area 2172.7 um2 (bounding box 55.6 x 39.0 um); ring_free sens 0.0645 tt, 0.0747 ss_cold, 0.0749 ff_hot (at most 0.1), extracted; fault ring_layout_crossed caught by LVS |
| extract1 | `signoff extract signoff/csa_ring.toml csa_ring` | commit c8e2f64 | 1.3 s wall, 1.6 s user CPU (Magic's extraction and netgen) | build/extracted/csa_ring.spice; wiring per node: P1 34.97, P2 35.06, P3 35.40 fF (1.2 % apart), ICTL 53.8 fF, G2 52.7 fF (each besides its 10 x 10 um MIM), X1-X3 45.6-46.3 fF, XM 48.1 fF; 373.4 fF of wiring in all |
| ring_free_schematic | `signoff sim signoff/nunloop.toml ring_free --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/ring_free_schematic` | commit 0388a4a (ip/csa_ring.spice as at c8e2f64) | 62 s wall | schematic ring with its 20 fF node estimates |

ring_free at ICTL 300 uA, schematic (ring_free_schematic) against extracted (layout1):

| corner | f_ghz schematic | f_ghz extracted | change | f_lo / f_hi (200 / 400 uA) extracted | sens schematic | sens extracted |
|---|---|---|---|---|---|---|
| tt | 0.896 | 0.823 | -8.1 % | 0.590 / 1.039 | 0.071 | 0.064 |
| ss_cold | 0.810 | 0.747 | -7.8 % | 0.532 / 0.946 | 0.081 | 0.075 |
| ff_hot | 1.041 | 0.945 | -9.2 % | 0.696 / 1.178 | 0.092 | 0.075 |

## bias_gen

Runs of the bias core's rework, all on the schematic, one ngspice thread a run, in the bias worktree's build/.
Commit 8dac1f3 is the threshold-difference core, 846d16a the Vgs/R core with MN2 and MN3 at W16/L2; new_bias30
ran on the working tree before that commit, with MN2 and MN3 at W8/L1.

| run | command | at | what it gave |
|---|---|---|---|
| base_drift | `signoff sim signoff/nunloop.toml free_run --corner tt,ss_cold,ff_hot --at temp=-40,25,85 -j 2` | 8dac1f3 | code 1 at -40/25/85 C: tt 0.7915/0.8512/0.8857 GHz, ss_cold 0.8188/0.8487/0.8548, ff_hot 0.9978/0.9925/0.9613 |
| base_bias | `signoff sim signoff/nunloop.toml bias --corner tt,ss_cold,ff_hot -j 1` | 8dac1f3 plus the bias bench | IVI at -40..85 C: tt 48.8 to 49.8 uA (+2.0 %), ss_cold -5.2 %, ff_hot +11.7 %; sensitivity 0.023 (tt) |
| base_bias30 | as base_bias, `--corner tt --samples 30` | same | IVI sigma/mean 13.66 % (37.0 to 67.0 uA) |
| vi_drift | `signoff sim signoff/nunloop.toml vi_match --corner tt,ss_cold,ff_hot --at temp=-40,27,85 -j 1` | same | ICTL at a fixed 50 uA bias, code 1, mid control: tt 275.9/290.2/297.0 uA, ss_cold 272.4/287.9/295.3, ff_hot 277.2/292.2/299.2 |
| vi_match30 | `signoff sim signoff/nunloop.toml vi_match --corner tt --samples 30 -j 1` | same | ICTL sigma/mean 3.54 % (270.1 to 309.2 uA) |
| ring_match30 | `signoff sim signoff/nunloop.toml ring_free --corner tt --samples 30 -j 1` | 8dac1f3 | f_ghz sigma/mean 1.27 % (0.867 to 0.916 GHz), from the 30 run folders |
| new1_mc | bias, tt, 30 samples, on a scratch copy with core attempt (1) | scratch | IVI 0.27 % sigma; slope -8.0 % (tt), -8.6 % (ss_cold), -6.9 % (ff_hot); sensitivity 0.0017 (tt) |
| new_bias30 | bias, tt, 30 samples | 846d16a | IVI 0.50 % sigma (MN2/MN3 W8/L1) |
| new_bias30b | bias, tt, 30 samples | MN2/MN3 W16/L2 | IVI 0.35 %, IPD and IBUF alike |
| new_bias | bias at tt, ss_cold, ff_hot | MN2/MN3 W16/L2 | IVI 50.1, 41.3, 57.6 uA; -40 to 85 C: -7.3 % (tt), +1.0 % (ss_cold, 4.0 % span), -6.3 % (ff_hot); sensitivity 0.24 (tt), 0.95 (ss_cold), 0.13 (ff_hot) |
| new_su3 | `signoff sim signoff/nunloop.toml startup --corner tt,ss_cold,ff_hot -j 1` | MN2/MN3 W16/L2 | settle_ns 41.6 (tt), 833 (ss_cold, the 10 us ramp; 41.9 on the 20 ns ramp), 38.1 (ff_hot) |
| new_ffree30 | `signoff sim signoff/nunloop.toml f_free --corner tt --samples 30 -j 1` | MN2/MN3 W16/L2 | f_free_mismatch 0.0310 (0.796 to 0.936 GHz), against 12.6 % with the old core |
| fault_su | startup at tt, ss_cold, ff_hot on a copy with tests/faults/startup_leg_cut.patch applied | same | settle_ns has no value at all three corners: bias_startup catches the fault |
| ffree30_fe84 | `signoff sim signoff/nunloop.toml f_free --corner tt --samples 30 -j 2 --out build/ffree30_fe84` | fe84d1f (ratioed Vgs/R core) | f_free_mismatch 0.0295 (0.830 to 0.934 GHz, sigma 0.0259 GHz), 116 s wall |
| bias_fin | `signoff sim signoff/nunloop.toml bias --corner tt,ss_cold,ff_hot -j 2 --out build/bias_fin` | 441c9c6 | IVI 50.79 / 44.95 / 60.27 uA (tt / ss_cold / ff_hot); IVI at -40, 0, 25, 60, 85 C: tt 51.39, 51.12, 50.82, 50.25, 49.76 uA (-3.22 %); ss_cold 44.95, 44.57, 44.21, 43.57, 43.04 (-4.34 %); ff_hot 61.11, 61.12, 60.97, 60.60, 60.27 (-1.38 %, span 1.40 %); sensitivity over 1.62-1.98 V 0.0162 / 0.0212 / 0.0141 at the corner's temperature, worst over the five temperatures 0.0230 / 0.0212 / 0.0289; 50 mV supply step with 1 ns edges through 1 ohm: IVI peak 4.22 / 5.18 / 3.25 % (during the edge), from 5 ns after the edge 0.63 / 0.62 / 0.63 %; 1 uA step into X: overshoot 0.3 / 2.4 / 0.0 %, 5 % settling 28.3 / 23.2 / 34.0 ns; supply 278 / 242 / 335 uA |
| bias_fin30 | as bias_fin, `--corner tt --samples 30 --out build/bias_fin30` | 441c9c6 | IVI sigma/mean 0.41 % (sigma 0.206 uA, 50.35 to 51.23 uA); IPD 0.52 %, IBUF 0.51 %; slope -3.31 to -3.14 % |
| su_fin | `signoff sim signoff/nunloop.toml startup --corner tt,ss_cold,ff_hot -j 2 --out build/su_fin` | 441c9c6 | bias_startup 30.9 ns (tt), 16.3 (ss_cold), 31.8 (ff_hot), each on the 20 ns ramp; the 10 us ramp settles by its 90 % point (0 ns) at all three |
| fault_fin | startup at tt, ss_cold, ff_hot on a copy of 441c9c6 with tests/faults/startup_leg_cut.patch applied (`--out build/fault_fin`) | 441c9c6 plus the patch | settle_ns has no value at all three corners: bias_startup catches the fault |
| op_fin | operating point of ip/bias_gen.spice with the startup.sp loads at ss_cold, 1.62 V, -40 C (scratch deck with `show m`) | 441c9c6 | Vds - Vdsat: MN1 0.40 V, MN2 0.23, MN3 0.61, MP1 0.69, MP2 0.39, MPD 1.06, outputs MPA (IPD) 0.34, MPB (IVI) 0.59, MPC (IBUF) 0.53; PG at 0.30 V; clamp 30 nA; start-up pull-down off (S at 3 mV) |
| mc4 | bias, tt, 30 samples, scratch copy of the same circuit with the start-up devices in another order | before fe84d1f | IVI sigma/mean 0.47 %: the draw follows device order, so the 30-sample figure moves by about this much between equal netlists |

The sigma/mean figures of benches with no row (bias, vi_match, ring_free) were computed from the `name =
value` lines in each sample's run folder, since spec/values.csv lists rows only.

## Integration of the drawn ring, the count and the new bias core

All on the extracted ring (csa_ring from layout/csa_ring.tcl, capacitance only) with every other block on its
schematic, at the commit named.

| run | command | at | what it gave |
|---|---|---|---|
| bands_run1 | `make bands BAND_JOBS=6` | 6ccd886 (its output) | design/bands.csv; worst population error 12.58 % (ss_cold); 119 CPU min, 21.5 min on 6 jobs |
| crossings | `signoff sim design/crossings.toml startup vi_headroom ring_free bias pd_gain filter_ac ... -j 2 --out build/crossings` | 6ccd886 | bias_startup 18-42 ns but 65.1 ns at ff with R and C high; vi_headroom 0.096 V at ss with R and C low (1.62 V, -40 C); the other benches ran at every crossing |
| bfc | `signoff sim signoff/crossed.toml band_fit --corner tt_rchi,tt_rclo,ss_rclo,ff_rchi --at temp=-40,20,30,85 --at vdd=1.62,1.98 -j 8` | 6ccd886 | band_fit_crossed 3.2-11.7 %, worst tt_rclo at -40 C, 1.62 V; 23 CPU min |
| lkc | `signoff sim signoff/crossed.toml lock --corner (the four) --at fref=0.97e9,1.00e9,1.03e9 -j 8` | 6065453 | lock_crossed 70-162 ns, worst tt_rclo at 1.00 GHz |
| lkn | `signoff sim signoff/nunloop.toml lock --corner tt,ss_cold,ff_hot --at fref=0.97e9,1.00e9,1.03e9 -j 8` | 6065453 | tt 85-88 ns (5.70 mW at 1.00 GHz), ff_hot 74-89 ns, ss_cold 121 and 186 ns and no lock at 1.03 GHz; 30 mismatch samples at tt lock in 79-99 ns at each reference, f_test sigma/mean 0.031; about 0.39 CPU s per simulated ns |
| ss5 | `signoff sim signoff/nunloop.toml supply_step --corner tt,ss_cold,ff_hot -j 3` | before the final table | step 18.1 deg (tt), 30.0 deg (ss_cold); ripple 11.9 and 24.3 deg; ff_hot had no code in the earlier table |
| vsx | `signoff sim signoff/nunloop.toml vco_supply --corner tt,ss_cold,ff_hot -j 3` | 6065453 | supply sensitivity 0.165 (tt), 0.241 (ss_cold), 0.161 (ff_hot) |
| ci_clean | `bash .ci/run` in a fresh clone, empty HOME | e6de248 (later commits change documents only) | exit 0, 1507 s on 8 cores; crossed SIGNOFF OPEN, csa_ring SIGNOFF PASS, nunloop SIGNOFF OPEN with every failing row in signoff/pending; supply_step 15.97-30.02 deg, f_free_mismatch 0.0314 |

## bias_gen start-up at the crossings

The start-up rework of ip/bias_gen.spice, all on the schematic of bias_gen with the startup.sp or bias
bench loads, one ngspice thread a run. a068c75 is the circuit before it; 8e53e9e the reworked start-up;
"working tree" below is 8e53e9e's circuit with the start-up devices still in their old place in the
netlist. Scratch copies were made with `git archive` under build/scratch/ with build/venv linked in.

| run | command | at | what it gave |
|---|---|---|---|
| su_cross_base | `signoff sim design/crossings.toml startup --corner ss_cold_rnom,ff_hot_low,ss_rclo,ff_rchi,tt_rchi,tt_rclo --samples 0 -j 2 --out build/su_cross_base` | a068c75 | settle_ns 18.2 (ss_cold_rnom), 34.4 (ff_hot_low), 19.8 (ss_rclo), 65.1 (ff_rchi), 41.8 (tt_rchi), 22.9 (tt_rclo), all on the 20 ns ramp; the 10 us ramp 0 ns at each |
| su_base | `signoff sim signoff/nunloop.toml startup --corner tt,ss_cold,ff_hot -j 2 --out build/su_base` | a068c75 | 30.9 (tt), 16.3 (ss_cold), 31.8 (ff_hot) ns |
| su_extra_base | `signoff sim build/scratch/extra.toml startup --corner ss_cold_hi,ff_cold_hi,tt_hot_hi,ff_cold_low,ss_hot_low --samples 0 -j 2` in a copy of a068c75 (extra.toml: a scratch configuration including signoff/nunloop.toml with these five corners: ss -40 C 1.98 V, ff -40 C 1.98 V, tt 85 C 1.98 V, ff -40 C 1.62 V, ss 85 C 1.62 V) | a068c75 | 52.7, 32.7, 43.9, 12.5, 39.6 ns |
| scr_base, scr_final | scratch decks: the run folders' headers with the 20 ns ramp only, 200 ns long, PG, X, D1, S and SENSE saved, 13 corners: the sign-off three, the six crossings and the first four of extra.toml | a068c75; 8e53e9e's circuit | peak IPD over its final value 0.1-42 % before, 0-9 % after; the attempts in doc/failures.md ran in the same decks |
| su_cross2 | as su_cross_base, `--out build/su_cross2` | 8e53e9e | 33.2 (ss_cold_rnom), 26.8 (ff_hot_low), 31.5 (ss_rclo), 31.6 (ff_rchi), 13.7 (tt_rchi), 21.1 (tt_rclo) ns; the 10 us ramp 0 ns at each |
| su_new2 | as su_base, `--out build/su_new2` | 8e53e9e | 16.3 (tt), 34.0 (ss_cold), 12.1 (ff_hot) ns; the 10 us ramp 0 ns at each |
| su_extra2 | as su_extra_base, `--out build/su_extra2` | 91f6438 (circuit of 8e53e9e) | 11.4, 19.0, 23.6, 31.8, 20.0 ns |
| su_mc20 | `signoff sim signoff/nunloop.toml startup --corner tt --samples 20 -j 2 --out build/su_mc20` | 91f6438 | 12.8 to 26.2 ns over 20 mismatch samples |
| su_mc20_corners | `signoff sim signoff/nunloop.toml startup --corner ss_cold,ff_hot --samples 20 -j 2 --out build/su_mc20_corners` | 95f681e (circuit of 8e53e9e) | 20 mismatch samples each: ss_cold 29.4 to 40.3 ns, ff_hot 8.2 to 22.9 ns; the 10 us ramp 0 ns in every sample |
| su_mc20_cross | `signoff sim design/crossings.toml startup --corner ff_rchi,ss_cold_rnom --samples 20 -j 2 --out build/su_mc20_cross` | 95f681e | ff_rchi 9.3 to 37.2 ns, ss_cold_rnom 29.8 to 38.1 ns; the 10 us ramp 0 ns in every sample |
| bias_new2 | `signoff sim signoff/nunloop.toml bias --corner tt,ss_cold,ff_hot -j 2 --out build/bias_new2` | 8e53e9e | IVI 50.79 / 44.95 / 60.27 uA; slope -3.22 / -4.34 / -1.38 %; sensitivity 0.0162 / 0.0212 / 0.0141 (worst over temperature 0.0230 / 0.0212 / 0.0289); supply step peak 4.22 / 5.18 / 3.25 %, tail 0.62 / 0.61 / 0.63 %; loop step overshoot 0.3 / 2.5 / 0.0 %, settling 28.2 / 23.0 / 33.8 ns; supply 275 / 242 / 328 uA (bias_fin: 278 / 242 / 335) |
| bias_new1 | as bias_new2, `--out build/bias_new1` | working tree | the same figures as bias_new2 |
| bias_base30 | `signoff sim signoff/nunloop.toml bias --corner tt --samples 30 -j 2` in a copy of a068c75 | a068c75 | IVI sigma/mean 0.407 % (sigma 0.207 uA, 50.35 to 51.23 uA) |
| bias_new1_30 | as bias_base30, `--out build/bias_new1_30` | working tree | 0.532 % (sigma 0.270 uA, 50.21 to 51.27 uA) |
| bias_base100, bias_new1_100 | as bias_base30 with `--samples 100` | a068c75; working tree | 0.415 %; 0.459 % |
| mo, mn | as bias_base30 in copies of a068c75 (mo) and of 8e53e9e's circuit (mn), each with its start-up devices moved to the end of the subcircuit | scratch | 0.469 % each; every sample's IVI equal within 4 nA |
| bias_new2_30 | `signoff sim signoff/nunloop.toml bias --corner tt --samples 30 -j 2 --out build/bias_new2_30` | 8e53e9e | IVI 0.469 % (sigma 0.238 uA, 50.40 to 51.31 uA); IPD 0.474 %, IBUF 0.518 %; slope -3.32 to -3.16 % |
| fault_new | startup at tt, ss_cold, ff_hot (`--out build/fault_new`) in a copy of 8e53e9e with the recut tests/faults/startup_leg_cut.patch applied by `git apply` | 8e53e9e plus the patch | settle_ns has no value at all three corners: bias_startup catches the fault |
| faults_run | `signoff run signoff/nunloop.toml --only faults -j 2 --out build/faults_run` | 91f6438 | the planted copy's bias_startup run failed the row (its log: SIGNOFF FAIL, failed: spec); the clean copy's run of every row was stopped by hand after 11 minutes, so the faults check itself gave no verdict |

The sigma/mean figures were computed from the `ivi_ua = value` lines in each sample's command.log.

## vi_conv rework

Before is a068c75 (band step 1.175 in current); after is 49fdce0 (the commit after it changes only the
comments of ip/vi_conv.spice): step 1.205, mirror
1.25x with switches 2x their legs, start-up helper MQ1-MQ5, RS, VBP branch doubled. Whole-circuit runs are
the schematic V-I with the extracted ring (csa_ring from layout/csa_ring.tcl) and every other block on its
schematic; block runs are schematic. "Scratch" runs are copies of a lock run's deck in build/scratch with the
reference parked at its common mode and only the V-I netlist swapped (before: the a068c75 file), 90 ns, the
bias current, ND, ICTL (the output legs' drain current) and VBP saved.

| run | command | at | what it gave |
|---|---|---|---|
| b_gain | `signoff sim signoff/nunloop.toml vi_gain --corner tt,ss_cold,ff_hot -j 2 --out build/b_gain` | a068c75 | ratio0 0.8528 / 0.8534 / 0.8517, ratio2 1.1685 / 1.1717 / 1.1630, ratio3 1.3704 / 1.3732 / 1.3658 (tt / ss_cold / ff_hot); gm 0.5144 / 0.4982 / 0.5316 mA/V; V-I supply 0.373 mA (tt) |
| c_gain | as b_gain, `--out build/c_gain` | 49fdce0 | ratio0 0.8303 / 0.8309 / 0.8300 (g = 1.204-1.205), ratio2 1.2049 / 1.2077 / 1.2018, ratio3 1.4510 / 1.4532 / 1.4478; every code within 0.4 % of g, g^2, g^3 at -0.15, 0 and +0.15 V; gm 0.5153 / 0.5047 / 0.5318 mA/V; gmin_all 0.2395 mA/V at tt (0.2445 before); V-I supply 0.428 mA (tt) |
| b_free | `signoff sim design/crossed.toml free_run --corner tt --out build/b_free` | a068c75 | whole circuit, f0..f3 0.7779, 0.8856, 1.0053, 1.1424 GHz: steps 1.139, 1.135, 1.136 |
| c_free | as b_free, `--out build/c_free` | 49fdce0 | f0..f3 0.7645, 0.8899, 1.0353, 1.2019 GHz: steps 1.164, 1.163, 1.161 |
| b_hr, b_hrx | `signoff sim signoff/nunloop.toml vi_headroom --corner tt,ss_cold,ff_hot -j 2 --out build/b_hr`; `signoff sim design/crossings.toml vi_headroom --corner ss_cold_rnom,ff_hot_low,ss_rclo,ff_rchi,tt_rchi,tt_rclo -j 2 --samples 0 --out build/b_hrx` | a068c75 | margin 0.371 / 0.104 / 0.632 V; crossings 0.100, 0.272, 0.096, 0.643, 0.374, 0.366 V |
| c_hr, c_hrx | as b_hr, b_hrx, `--out build/c_hr`, `build/c_hrx` | 49fdce0 | margin 0.400 / 0.120 / 0.672 V; crossings 0.121, 0.300, 0.122, 0.672, 0.399, 0.402 V |
| b_lock_ss, b_lock_tt | `signoff sim signoff/nunloop.toml lock --corner ss_cold --at fref=1.00e9 --out build/b_lock_ss` (and tt); the 30 mismatch samples these started were stopped, the nominal part ran to its end | a068c75 | ss_cold: code 3, lock_ns 186, first full-swing CLK rise of the oscillation 64.8 ns; tt: code 2, lock_ns 85.0, first rise 45.7 ns, 5.70 mW |
| c_lock_ss, c_lock_tt, c_lock_ff | as b_lock, with `--samples 0`, `--out build/c_lock_ss` (tt, ff_hot likewise) | 49fdce0 | ss_cold: code 3, lock_ns 110, first rise 45.8 ns, 5.15 mW; tt: code 2, lock_ns 86.0, first rise 35.1 ns, 5.79 mW; ff_hot: code 0, lock_ns 74.0, 6.57 mW |
| su_b_ss, su_b_tt, b_ff | scratch, the lock decks of b_lock_ss, b_lock_tt and c_lock_ff with the a068c75 V-I | a068c75 V-I | ss_cold: bias (the V-I's bias diode current) within 5 % from 35.2 ns, ND at 95 % at 56.8 ns, ICTL within 5 % at 64.6 ns; tt: bias 51.1 ns (it overshoots 25 % first), ND 42.6, ICTL 51.5 ns; ff_hot: bias 51.3, ND 34.3, ICTL 52.6 ns |
| c_ss, c_tt, c_ff | as above with the 49fdce0 V-I | 49fdce0 V-I | ss_cold: bias first at 95 % 38 ns, within 5 % from 45.2 ns, ND 44.2 ns, ICTL 48.9 ns; tt: bias 50.4, ND 34.5, ICTL 52.8 ns; ff_hot: bias 50.9, ND 29.0, ICTL 53.1 ns |
| vsx | (listed above) | 6065453, same netlists as a068c75 | supply sensitivity 0.165 / 0.241 / 0.161 |
| c_vsup | `signoff sim signoff/nunloop.toml vco_supply --corner tt,ss_cold,ff_hot -j 2 --out build/c_vsup` | 49fdce0 | 0.0863 / 0.1512 / 0.0934 (codes 2, 3, 0) |
| b_match30, b_match100 | `signoff sim signoff/nunloop.toml vi_match --corner tt --samples 30 -j 1 --out build/b_match30` (and 100) in an export of a068c75 (git archive) with the same GDS | a068c75 | ICTL sigma/mean 3.78 % (30), 3.77 % (100), from each sample's `ictl_ua` |
| c_match30, c_match100 | as b_match, `-j 2`, in the worktree | 49fdce0 | 3.26 % (30, mean 326.7 uA), 3.12 % (100) |
| visup | scratch: the vi_match deck with four V-I, one per code, each into its own ring, ideal 50 uA bias, op at 1.62, 1.80, 1.98 V (and -40, 85 C at tt) | both | V-I alone, code 1, (dI/I)/(dV/V) low / high half: before 0.112 / 0.112 (tt), 0.145 / 0.125 (ss_cold), 0.119 / 0.124 (ff_hot); after 0.009 / -0.002, 0.052 / 0.013, 0.006 / 0.002; code 1 at tt over -40, 27, 85 C: 316.3, 328.2, 334.7 uA before, 317.4, 329.4, 334.6 after |
| h1-h6, vA, vB | scratch lock decks of b_lock_ss with the helper's trial netlists (doc/failures.md) | working tree | ICTL within 5 % at 65.5 (h1, h2: no change), 52.5 (h5), 51.0 (h6), 51.5 (vA), 51.9 ns (vB) at ss_cold |
| a2_match100, m_norc | vi_match, tt, 100 samples: the working tree with RS and MPS 141.2 um, and a scratch copy without RS and with MPS 128.8 um, the devices in the same order | before the VBP branch was doubled | 4.06 % against 3.79 %; paired samples differ by 0.97 uA sigma, correlation 0.999 |
| b_sstep | `signoff sim signoff/nunloop.toml supply_step --corner tt,ss_cold -j 2 --out build/b_sstep` in the a068c75 export | a068c75 | step 18.11 / 30.02 deg, ripple 11.94 / 24.30 deg (tt / ss_cold) |
| c_sstep | as b_sstep, `--out build/c_sstep`, in the worktree | 4113ec9 | step 20.86 / 33.66 deg, ripple 12.44 / 23.06 deg |
| d_sstep | as c_sstep, in a scratch copy of 4113ec9 with the VBP branch back at the first cut's sizes (MKP, MBP, MCP, MPB) | scratch | step 18.20 / 29.78 deg, ripple 12.36 / 22.91 deg |
| e_sstep | as c_sstep, in a scratch copy of 4113ec9 with XCBP 14 x 14 um (about 390 fF) instead of 10 x 10 | scratch, not taken into ip/ | step 19.29 / 31.28 deg, ripple 12.30 / 22.88 deg; start-up and lock not rerun |
| pytest | `build/venv/bin/python -m pytest -q tests` | the last commit of the branch | 89 passed |

## Integration of the 1.16 band step, the V-I rework and the bias start-up rework

All on the extracted ring (csa_ring from layout/csa_ring.tcl, capacitance only) with every other block on its
schematic. Commit 3a2d942 holds the circuit and the table of the runs up to full_nunloop. Later commits change the
crossing rows' corner lists, the Makefile, lock_mismatch's reference (0.97 GHz from 98e752e), the lock
decks' largest step (10 ps from adc3d9a), a comment of ip/vi_conv.spice and documents; the circuit is
the same.

| run | command | at | what it gave |
|---|---|---|---|
| g120 | scratch: the lkn lock decks of ss_cold at 1.00 and 1.03 GHz with the BAND0 output leg at 8.48 um and the BAND1 diode leg at 7.04 um (g = 1.20 in current), run with `ngspice -b` and measured by nunloop.bench.measure_lock | a068c75 plus the two widths | lock 109.0 ns (1.00 GHz) and 141.8 ns (1.03 GHz), against 186 ns and no lock |
| lk_bias | `signoff sim signoff/nunloop.toml lock --corner ss_cold --at fref=1.00e9 --samples 0 -j 1 --out build/lk_bias` | 800241d (the bias start-up rework, old V-I) | lock 183 ns: the new start-up does not delay the loop |
| xblk, xblk2 | `signoff sim signoff/crossed.toml startup vi_headroom --corner ss_cold_rnom,ff_hot_low,ss_rclo_cold,ff_rchi_hot,tt_rchi_nom,tt_rclo_nom --samples 0 -j 3` | 800241d; dcd01b9 | bias_startup 13.7-33.2 ns at the six crossings; vi_headroom 0.096 V at ss_rclo_cold before the V-I rework (xblk), 0.121-0.672 V after (xblk2); vi_headroom took 1-3 min a run, startup a few seconds |
| bands_run2 | `make bands BAND_JOBS=6` | dcd01b9 (its output is 3a2d942) | design/bands.csv; windows 7.7-13.9 % (cold) and 5.9-7.1 % (hot) peak to peak; worst part 11.65 % (tt_rclo), sign-off parts 7.36 (ss_cold), 7.49 (tt), 9.76 % (ff_hot); 116.0 CPU min, 20.8 min wall on 6 jobs |
| full_crossed | `signoff run signoff/crossed.toml -j 8 --out build/full_crossed` | 3a2d942 | SIGNOFF OPEN; band_fit_crossed 3.34-11.65 % (worst tt_rclo, -40 C, 1.62 V); lock_crossed 81.0-189.0 ns (worst tt_rclo at 1.00 GHz); bias_startup_crossings 13.7-33.2 ns; vi_headroom_crossings 0.121 and 0.122 V; 454 s wall, 50 CPU min |
| full_nunloop | `signoff run signoff/nunloop.toml -j 8 --out build/full_nunloop` | 3a2d942 | lock_typical 88.4-92.8 ns; lock_time 72.0-133.0 ns (ss_cold 107.2 / 115.0 / 133.0 at 0.97 / 1.00 / 1.03 GHz, ff_hot 72.0-84.5); band_fit 3.40-9.76 % (worst ff_hot, -40 C, 1.98 V); supply_sensitivity 0.0863 / 0.1512 / 0.0934; power 5.78 mW; bias_startup 16.3 / 34.0 / 12.0 ns; vi_headroom 0.400 / 0.120 / 0.672 V; duty 50.2-52.6 %; lock_mismatch 75.8-99.1 ns (30 samples, tt, 1.03 GHz, the reference the row then named; the row now names 0.97 GHz, which this run found slowest at tt); f_free_mismatch 0.0234; supply_step 20.85 / 33.66 / 17.79 deg; pd_offset -1.38 / +2.57 deg (3 sigma); the fault caught; 1317 s wall for the rows; ngspice CPU: lock 92 min (39 runs), band_fit 11, f_free 12, supply_step 15, vco_supply 3 |

CPU of the two configurations together is about 185 min; run one after the other they took 29.5 min of wall
on 8 jobs, with the last runs of each (supply_step, the mismatch locks) leaving cores idle. `make signoff`
therefore runs the configurations side by side.

| run | command | at | what it gave |
|---|---|---|---|
| ci_clean2 | `bash .ci/run` in a fresh clone, empty HOME (`env -i` with PATH and the kit's variables) | 98e752e | exit 0 in 1938 s on 8 cores, over the 25-minute budget; crossed SIGNOFF OPEN (band_fit_crossed 11.65 %), csa_ring SIGNOFF PASS, nunloop SIGNOFF OPEN with every failing row in signoff/pending; lock_mismatch 80.4-110.3 ns at 0.97 GHz (30 samples); ngspice CPU: nunloop lock 102 min, band_fit 13, f_free 12, supply_step 15, vco_supply 4; crossed band_fit 28, lock 31 |
| st | scratch: the full_nunloop lock decks of tt at 1.00 GHz and ss_cold at 1.03 GHz with `tran 10p` against `tran 5p`, run with `ngspice -b` outside signoff and measured by nunloop.bench.measure_lock | 98e752e | lock 99.03 and 116.53 ns both ways, final phase 90.60 / 90.44 and 84.33 / 84.21 deg, power and duty within 0.02 %; 52.8 / 92.3 and 53.7 / 93.0 CPU s (outside signoff the lock times differ from signoff's own runs, 90.0 and 133 ns, since its ngspice start-up file is not read) |
| step10 | `signoff sim signoff/nunloop.toml lock --corner tt,ss_cold --at fref=1.03e9 --samples 0 -j 2 --out build/step10` | 10 ps lock step | lock 88.38 ns (tt) and 133 ns (ss_cold), as full_nunloop; 83.8 and 81.9 CPU s (count included) against 145-158 |
| ci_clean3 | `bash .ci/run` in a fresh clone, empty HOME (`env -i` with PATH and the kit's variables) | adc3d9a | exit 0 in 1373 s on 8 cores, within the 25-minute budget; crossed SIGNOFF OPEN (band_fit_crossed 11.65 %), csa_ring SIGNOFF PASS, nunloop SIGNOFF OPEN with every failing row in signoff/pending; with the 10 ps lock step: lock_time 72.0-133.0 ns, lock_mismatch 80.4-110.3 ns, lock_crossed 82.0-190.0 ns, supply_step 17.8 / 20.9 / 33.6 deg, the other figures as full_nunloop and full_crossed; ngspice CPU: nunloop lock 58 min, crossed lock 20 min, supply_step 10 min |
| qchk | scratch: the vi_headroom decks of ci_clean3 (tt, ss_cold, ff_hot) with the V-I start-up node Q of each of the four codes saved over the whole control sweep (-0.33 to +0.41 V differential) | adc3d9a | Q at most 0.109 V (ss_cold, codes 0 and 1), 0.076 (tt), 0.074 V (ff_hot): the start-up pull-downs MQ3 and MQ5 stay off in use; ND at least 0.69 V |

## The loop bench, the model and the detector's start

All on the extracted ring with every other block on its schematic. The loop and model benches are
nunloop/loopbench.py with the block decks of nunloop/blocks.py; the model is nunloop/model.py.

| run | command | at | what it gave |
|---|---|---|---|
| lp1 | `signoff sim signoff/nunloop.toml loop --corner tt --samples 0 -j 1 --out build/lp1` | 5ccd0c3 plus the loop bench (old detector) | pm 59.5 deg, fn 42.5 MHz, zeta 0.753, phase noise -122.4 dBc/Hz; tau1 21.8 ns, tau2 5.12 ns, ripple pole 370 MHz; K 222-350 MHz over the codes; 158 CPU s |
| md1, md2 | `signoff sim signoff/nunloop.toml model --corner tt` (and `ss_cold`) `--at fref=1.00e9 --samples 0 -j 1` | as lp1 | model started at the first CLK edge: 47 against 90 ns (tt), 60 against 115 ns (ss_cold), 47.8 % both |
| probe | scratch: md1's tt lock deck with the detector's IPD, outputs and LO, the bias outputs and ICTL saved, `ngspice -b` | as lp1 | IPD 0.23 V at 29 ns, 0.95 V at 90 ns; the detector's outputs sit at 1.79 V with no current until about 60 ns while the ring runs from 43 ns |
| pdt1, pdo1 | `signoff sim ... lock --corner tt --at fref=1.00e9` and `pd_offset --corner tt,ss_cold`, `--samples 0` | detector tails and diode at W10/L0.5 | lock 65.0 ns at tt (was 90.0); offset 0.23 deg (tt), -0.03 deg (ss_cold) |
| md3 | `signoff sim ... model --corner tt,ss_cold --at fref=1.00e9 --samples 0 -j 2` | as pdt1, model from the steady ring's start | 65.0 / 60 ns (7.7 %), 100 / 75 ns (25.0 %) |
| pdt2 | `signoff sim ... lock --corner ss_cold,ff_hot --at fref=0.97e9,1.03e9 --samples 0 -j 3` | as pdt1 | ss_cold 86.6 and 122.4 ns, ff_hot 51.6 and 58.3 ns |
| pdo2 | `signoff sim ... pd_offset --corner tt --samples 30 -j 2` | as pdt1 | 2.17 deg at 3 sigma (30 samples) |
| su1 | `signoff sim ... startup --corner tt,ss_cold,ff_hot --samples 0 -j 3` | as pdt1, startup bench on the real blocks, voltages judged too | 37.9 (tt), 51.5 (ss_cold, over 50), 30.1 ns (ff_hot) |
| su2, su3 | as su1 at ss_cold; at tt, ff_hot | REF coupling capacitors at 0.2 pF | 44.7 (ss_cold), 31.6 (tt), 24.8 ns (ff_hot) |
| pdo3 | `signoff sim ... pd_offset --corner tt,ss_cold,ff_hot --samples 0 -j 3` | as su2 | -0.16, -0.39, +0.09 deg; Kpd 0.222, 0.242, 0.196 V/rad |
| md4 | as md3 | as su2 | 60.0 / 61 ns (1.6 %), 89.0 / 75 ns (15.8 %) |
| f1 | scratch copy with tests/faults/filter_zero_bypassed.patch applied, `signoff sim ... loop --corner tt` | as su2 | tau2 0, pm 8.9 deg, zeta 0.079: loop_stability and damping fail |
| f2 | scratch copy with tests/faults/startup_leg_cut.patch applied, `signoff sim ... startup --corner tt,ss_cold,ff_hot` | as su2, new startup bench | settle_ns has no value at every corner: bias_startup fails |
| lk7 | `signoff sim ... lock --corner tt,ss_cold,ff_hot --at fref=0.97e9,1.00e9,1.03e9 --samples 0 -j 3` | 56e2c58 | tt 70.1 / 60.0 / 60.2 ns, ss_cold 82.5 / 89.0 / 103.9 ns, ff_hot 53.6 / 55.0 / 55.4 ns at 0.97 / 1.00 / 1.03 GHz; power 5.77 mW (tt, 1.00 GHz); duty 50.1-52.7 %; 82-97 CPU s a run |
| lp7 | `signoff sim ... loop --corner tt,ss_cold,ff_hot --samples 0 -j 3` | 56e2c58 | pm 59.1 (tt), 60.3 (ss_cold), 56.0 deg (ff_hot); fn 41.2, 37.0, 44.1 MHz; zeta 0.73, 0.80, 0.64; phase noise -122.0 to -121.8 dBc/Hz |
| md7 | as md3 | 56e2c58, LO-to-CLK delay as a circular mean | 60.0 / 61 ns (1.6 %), 89.0 / 79 ns (11.3 %) |
| ss7 | `signoff sim ... supply_step --corner tt,ss_cold,ff_hot --samples 0 -j 3` | 56e2c58 | step 21.83, 34.76, 18.24 deg; ripple 13.83, 27.52, 10.58 deg |
| model_study | `make model-study JOBS=5` | 8d72126 | the loop and model benches as lp7 and md7, the same figures; the model's acquisition from +-10 % at each corner's lowest K (code 0: 209, 199, 257 MHz) within 38.7, 41.8, 40.1 ns of the ring's start, worst of eight starting phases; phase noise at 0.1 / 1 / 10 / 100 MHz -115.2 / -122.0 / -120.1 / -118.5 dBc/Hz at tt; control ripple 29.9 mV p-p (tt), 22.7 mV (ss_cold), spur at 2 f_ref -46.4 and -48.5 dBc; the plots doc/lock_transient.png, doc/vco_curves.png and doc/phase_noise.png (`make loop-plots RUN=model_study`, with nunloop/plotloop.py as committed beside the plots) |
| layout_png | `make layout-png` | 8d72126 | doc/csa_ring_layout.png, the same file as committed |
| ci_clean4 | `bash .ci/run` in a fresh clone, empty HOME (`env -i` with PATH and the kit's variables) | 8d72126 | pytest 173 passed; csa_ring SIGNOFF PASS; crossed SIGNOFF FAIL: lock_crossed gave no lock at tt_rclo, 1.00 GHz (code 0, final phase 185.9 deg) and band_fit_crossed 11.75 %; nunloop spec 11 of 13 items (f_free_mismatch 0.0233, supply_step 34.76 deg, both pending), in 1485 s with other runs sharing the machine. Stopped during the faults stage, as the detector was then reworked |
| cr4 | `signoff sim signoff/crossed.toml lock --corner tt_rclo --at fref=1.00e9 --samples 0 -j 1 --out build/cr4` | detector at 100 uA with W10/L0.5 tails and 0.4 pF REF capacitors | still no lock within 245 ns: the beat slows and the control creeps up, nearly locked at 232 ns |
| su4, pdo5 | `signoff sim ... startup --corner tt,ss_cold,ff_hot`; `pd_offset vi_headroom --corner tt,ss_cold,ff_hot` (pdo4 was the same before the detector benches fed 100 uA) | as cr4 | bias_startup 28.5, 41.3, 22.9 ns; Kpd 0.222, 0.239, 0.197 V/rad; vi_headroom 0.400, 0.121, 0.672 V |
| lk8 | `signoff sim ... lock --corner tt --at fref=1.00e9` | as cr4 | 62.0 ns, 5.86 mW |
| su5, cr5, pdo6 | as su4 (ss_cold, tt), cr4, pdo5's pd_offset | tails W20/L1, diode W40/L1 (commit 7ec6d26) | bias_startup 43.1 (ss_cold), 30.3 ns (tt); tt_rclo locks at 1.00 GHz in 186 ns; Kpd 0.228, 0.247, 0.202 V/rad; offset 0.34, 0.07, 0.76 deg |
| model_study2 | `make model-study JOBS=5` | 7ec6d26 | pm 59.3 (tt), 60.4 (ss_cold), 56.3 deg (ff_hot); fn 41.7, 37.5, 44.6 MHz; zeta 0.74, 0.81, 0.65; phase noise -122.2, -121.9, -122.5 dBc/Hz; K 204-406 MHz over every corner and code; the model's acquisition from +-10 % at the lowest K within 37.4, 43.3, 40.1 ns of the ring's start; phase noise at tt -115.4 / -122.2 / -120.3 / -118.6 dBc/Hz at 0.1 / 1 / 10 / 100 MHz; control ripple 31.1 mV (tt), 23.6 mV (ss_cold), spur -46.1 and -48.2 dBc; model_agreement 0.05 % (tt) and 24.7 % (ss_cold) with the model started once the periods were within 20 % |
| tol | scratch (a script over model_study2's model folders): the model's start at 20, 10, 5 and 3 % period tolerance over 4 and 8 periods | 7ec6d26 | tt: start 45-46 ns, model 62-63 against 62.0 ns; ss_cold: 57 ns and 67 ns at 20 and 10 %, 68-75 ns and 86-92 ns at 5 and 3 %, against 89.0 ns: the ss_cold ring runs about 10 % slow for 10 ns while its bias settles |
| md10 | `signoff sim ... model --corner tt,ss_cold --at fref=1.00e9 --samples 0 -j 2 --out build/md10` | 92f0b24 (5 % over 4 periods) | 62.0 / 63 ns (1.6 %), 89.0 / 86 ns (3.4 %) |
| lk9 | `signoff sim ... lock supply_step --corner tt,ss_cold,ff_hot --at fref=0.97e9,1.00e9,1.03e9 --samples 0 -j 3 --out build/lk9` (supply_step ran once per reference, and was stopped after the figures were in) | 7ec6d26 | lock tt 55.7 / 62.0 / 66.1 ns, ss_cold 83.5 / 89.0 / 104.9 ns, ff_hot 58.8 / 63.0 / 61.2 ns at 0.97 / 1.00 / 1.03 GHz; power 5.88 mW (tt, 1.00 GHz); supply_step 21.58 (tt), 34.41 (ss_cold), 18.17 deg (ff_hot), ripple 13.56, 25.97 deg |
| ci_clean5 | `bash .ci/run` in a fresh clone, empty HOME (`env -i` with PATH and the kit's variables) | 92f0b24 | exit 0 in 1587 s on 8 cores, over the plan's 25 minutes and within the specification's 30-minute aim; pytest 174 passed, 1 xfailed (the listed miss); crossed SIGNOFF OPEN (band_fit_crossed 11.66 %; lock_crossed 56.7-186.0 ns; bias_startup_crossings 28.2-38.9 ns; vi_headroom_crossings 0.121, 0.122 V); csa_ring SIGNOFF PASS; nunloop SIGNOFF OPEN, spec 11 of 13 in 1421 s, faults 2 of 2 (startup_leg_cut, filter_zero_bypassed); every figure of the README's table |
| ff30, ff30b | scratch copies: `signoff sim signoff/nunloop.toml f_free --corner tt --samples 30 -j 7`, with bias_gen's second IPD unit moved to the end of the cell, then also with the detector's tails back at W40/L2 (diode W80/L2) | 92f0b24 | f_free_mismatch 0.0298 and 0.0298 (ci_clean5: 0.0313): the detector's tails do not set the spread |
| step_blocks | scratch: ci_clean5's tt loop folder (header and netlist) with the detector deck and the code-2 VCO deck of nunloop/blocks.py at a 5 ps and a 10 ps largest step, `ngspice -b`, measured by nunloop.blocks | 2d52fda | VCO 649.48 / 1071.34 / 1430.18 MHz at -0.4 / 0 / +0.4 V at 5 ps against 649.41 / 1071.06 / 1429.77 at 10 ps (at most 0.05 % apart), 22.3 against 12.6 CPU s; detector within 0.1 mV at every phase, 18.7 against 13.0 CPU s |
| st10 | `signoff sim signoff/nunloop.toml loop model --corner tt --at fref=1.00e9 --samples 0 -j 2 --out build/st10` | 10 ps block runs | pm 59.24 deg (59.25 at 5 ps), fn 41.68 MHz, zeta 0.741, phase noise -122.2 dBc/Hz; model 63 against 62.0 ns (1.6 %) |
| demo2 | `make demo` (lock at tt, 1.00 GHz, `--samples 0`, then nunloop/plot.py) | 2d52fda plus the 10 ps block runs (the lock deck is unchanged) | doc/lock_tt.png: lock 62 ns, control ripple about 30 mV p-p, extracted ring |
| ci_clean6 | `bash .ci/run` in a fresh clone, empty HOME (`env -i` with PATH and the kit's variables) | f591cd7 | exit 0 in 1479 s on 8 cores, within the 25-minute budget; pytest 174 passed, 1 xfailed (the listed miss); crossed SIGNOFF OPEN (band_fit_crossed 11.66 %), csa_ring SIGNOFF PASS, nunloop SIGNOFF OPEN (spec 11 of 13 in 1326 s: f_free_mismatch 0.0313 and supply_step 34.41 deg, both pending; faults 2 of 2). Every figure as ci_clean5 but the loop bench's, which moved in the last digit with the 10 ps block runs (pm 59.24, 60.41, 56.27 deg; fn 41.68, 37.44, 44.61 MHz; zeta 0.741, 0.810, 0.646); doc/lock_transient.png from its model bench folders |
| su6 | `signoff sim signoff/nunloop.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/su6` | after ci_clean6: benches/startup.sp without the two probe vectors it saved and never used | 30.3, 43.1, 24.3 ns, as ci_clean6 |
| rv1 | `signoff sim signoff/nunloop.toml loop model --corner tt --at fref=1.00e9 --samples 0 -j 2 --out build/rv1` | after the review mends (the loop bench's detector helper returns two values; a comment in ip/pd_gilbert.spice) | pm 59.24 deg, fn 41.68 MHz, zeta 0.741, phase noise -122.2 dBc/Hz, model 1.566 %: as ci_clean6 |
| lv0 | `signoff sim signoff/nunloop.toml loop --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/lv0` | 4fa7967 (the linear loop of K and the filter) | pm 59.24 (tt, code 2), 60.41 (ss_cold, code 3), 56.27 deg (ff_hot, code 0); fn 41.68, 37.44, 44.61 MHz; zeta 0.741, 0.810, 0.646; phase noise -122.2, -121.9, -122.5 dBc/Hz; 170 s wall on 2 jobs; model from block runs, schematic blocks with the extracted ring |
| lv1 | as lv0, `--out build/lv1` | 6444c1a (the V-I's control-to-ring AC response in the open loop) | pm 41.40 (tt), 43.62 (ss_cold), 39.27 deg (ff_hot): loop_stability missed at every corner; the V-I's response 3 dB down at 330.3, 340.9, 333.4 MHz, lagging 17.96, 16.78, 17.31 deg at the 62.4, 59.5, 60.8 MHz crossover; the pin current alone 328.1, 315.2, 376.6 MHz and 13.44, 13.01, 11.75 deg; fn, zeta and phase noise as lv0; the V-I run about 1.5 CPU s a code; 166 s wall on 2 jobs; model from block runs, schematic blocks with the extracted ring |
| lv1_pin | scratch: a script over lv1's folders, the 1.00 GHz loop with the pin current's response in place of the stages' | 6444c1a | pm 46.04 (tt), 47.53 (ss_cold), 44.81 deg (ff_hot) at 60.8, 58.7, 58.9 MHz crossovers: ND's pole alone takes 11.5-13.2 deg of margin, the ring master and the stages' cascodes 3.9-5.5 deg more |
| mv1 | `signoff sim signoff/nunloop.toml model --corner tt --at fref=1.00e9 --samples 0 -j 1 --out build/mv1` | 6444c1a | lock 62.03 ns, model 63 ns, 1.566 %: as rv1 (the model bench does not take the V-I's response); 95 s wall; model against the extracted ring |

## The supply edge plot and the ripple sweep

On the extracted ring with every other block on its schematic, on branch edge before its first commit.

| run | command | at | what it gave |
|---|---|---|---|
| vec_check | scratch: the free-running deck (code 1, 5 ns) with `@m.xdut.xvi.xmo0.msky130_fd_pr__nfet_01v8[id]` and the XMO1 vector saved, once with a 0 V source in series with ICTL between the V-I and the ring, once with a leg named that does not exist, `ngspice -b` | edge, before its first commit | the legs' sum (289 + 59 uA) within 0.3 % of the series source's current; the wrong name gives "no such vector" in the log and no wave file, which spice.run and read_wrdata refuse |
| edge1 | `signoff sim signoff/nunloop.toml supply_step --corner tt --samples 0 -j 1 --out build/edge1`, then `make edge-plot RUN=edge1` | edge, before its first commit | step 21.58 deg, ripple 13.56 deg (as ci_clean6); P1 16.89 deg; ICTL 386.4 uA before the edge (code 2), its largest cycle-mean change after it 2.54 %; step run 69.5 CPU s with the extra vectors against 66.0 for the ripple run of the same length without them; doc/supply_step.png |
| ripple_try | `make ripple-sweep RIPPLE_CORNERS=tt RIPPLE_MHZ=10,40 JOBS=2` | edge, before its first commit | tt: 6.19 deg at 10 MHz, 30.94 deg at 40 MHz (13.56 at 20 MHz in edge1); 106 and 83 CPU s |
| demo3 | `make demo` in a fresh clone (`git clone` of 69f0f73, empty HOME): venv, layout, lock at tt, 1.00 GHz, plot | 69f0f73 | exit 0 in 90 s wall (venv install, Magic layout, 63 CPU s of ngspice); lock 62.03 ns, 5.878 mW; build/demo/lock_tt.png written, the clone's tree left clean |
| lock1 | `signoff sim signoff/nunloop.toml lock --corner tt --at fref=1.00e9 --samples 0 -j 1 --out build/lock1`, then `make lock-plot RUN=lock1` | 69f0f73 | lock 62.03 ns, 5.878 mW, duty 50.36 %: as demo2 and ci_clean6; doc/lock_tt.png redrawn, its title naming lock1 |

## The supply edge and the loop's margin

On the extracted ring with every other block on its schematic. Runs named s*, lp* and sig* ran in the
working tree of the commit given; the scratch runs ran ngspice on copies of a run's own step deck (build/var,
the cells patched one way each) or `signoff sim` in a copied tree (build/scr), and are not reproducible from
a commit alone: each row says what was changed.

| run | command | at | what it gave |
|---|---|---|---|
| s1 | `signoff sim signoff/nunloop.toml supply_step --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/s1` | c522be5 with the bias units cascoded | step 17.15 / 30.23 / 14.59 deg at tt / ss_cold / ff_hot (from 21.58 / 34.41 / 18.17); ripple 10.35 / 22.21 / 8.28 deg |
| c200, c300 | scratch: s1's step decks with 200 or 300 fF from the V-I's XN to VSS, `ngspice -b`, nunloop.disturb | as s1 | 7.57 / 16.40 / 8.52 and 8.78 / 15.75 / 8.29 deg; at ss_cold CLK jumps 16 deg within one cycle while P1 moves 1 |
| qb_front, qb_cmos, qb_all | scratch: c200 with the buffer's heads and PMOS reference, or its CMOS stages' PMOS, or both, on an ideal quiet rail | as s1 | front ends quiet 5.36 (tt), 7.93 (ss_cold), 5.52 (ff_hot); CMOS stages quiet 11.44, 19.73, 10.90; both 9.51, 15.34 (tt, ss_cold) |
| probe_c200, probe_qb_front | scratch: the ss_cold step deck to 240 ns with the buffer's P2-side nodes saved | as s1 | B2's rising edge 26-27 ps early in the first cycles after the edge while A2's mean lags its trip point (RC 10 ns); H2 follows VDD (heads in triode, 31 mV below VDDF) |
| e1, e1b, pbt, h1, h1h, s8, s11, s16 | scratch: c200 with the heads and reference at L 1 or L 0.5, the heads' gate ideally tracking VDD, one head and one foot, one head, the heads starved (W 8-16 at L 0.5) with 200 fF on each H | as s1 | ss_cold 15.8, 16.5, 15.7, 20.6, 20.8, 14.9, 15.8, 16.0 deg: none reaches the quiet front ends' 7.9 |
| r10, r20, av5, av7 | scratch: the self-bias resistors at l 10 or 20, or 50 or 100 fF from each front end's input to VDD | as s1 | the ring's loading moves, ICTL at lock 358-432 uA, and some corners do not lock: discarded |
| f20, f50, f100, f400, fk20, fk40 | scratch: c200 with the heads, reference and input wells on a rail through an ideal R and C: 200 ohm 20 pF, 200 ohm 50 pF, 200 ohm 100 pF, 400 ohm 50 pF, 1 kohm 20 pF, 1 kohm 40 pF | as s1 | tt / ss_cold / ff_hot 8.55 / 15.14 / 8.26; 7.49 / 12.51 / 7.25; 6.72 / 10.88 / 6.63; 6.74 / 10.98 / 6.67; 6.76 / 11.23 / 6.76; 6.19 / 9.92 / 6.38 deg; front-end current 85 uA (ss_cold) and 181 uA (ff_hot) |
| lp0 | `signoff sim signoff/nunloop.toml loop --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/lp0` | as s1 | pm 41.06 / 43.88 / 39.02 deg; V-I lag 18.4 / 16.4 / 17.7 deg at 63.2 / 58.1 / 61.4 MHz |
| s2, lp1 | as s1 and lp0, `--out build/s2`, `build/lp1` | 200 fF on XN; the rail's 1 kohm with its four MOS capacitors wired drain to VDDF, gate to VSS (22 fF in all) | step 7.69 / 18.00 / 8.19 deg; pm 37.66 / 40.83 / 36.25 deg, V-I lag 21.8 / 19.4 / 20.5 deg |
| s3 | as s1, `--out build/s3` | the MOS capacitors' gates on VDDF (9.4 pF each at 1.5 V, ac check) | step 6.15 / 9.61 / 6.43 deg; lock at ss_cold 147 ns |
| rnone | scratch tree: s3 without the loop filter's ripple capacitor; loop and supply_step at the three corners | as s3 | pm 45.79 / 50.32 / 42.44 deg, fn 43.4 / 37.9 / 46.3 MHz, zeta 0.76 / 0.81 / 0.66; step 5.59 / 7.98 / 5.82 deg; lock at ss_cold 138 ns |
| v1 - v4 | scratch trees on rnone: XN at 150 fF; R2 1.1x; R2 1.1x and MC twice as wide; R2 1.1x and the output mirror at L 0.75 | as rnone | pm at ff_hot 43.16, 43.77, 43.54 deg; v4: f_test 0.7121 GHz at ss_cold, outside the table, no code; lag 2.8 deg less at tt and ff_hot |
| v5, v6 | scratch trees: R1 and R2 1.15x, XN at 100 fF (v5) or 150 fF (v6) | as rnone | v5 pm 49.25 / 53.45 / 45.86 deg, zeta 0.86 at ss_cold, step 6.19 / 11.74 / 7.18 deg; v6 pm 48.35 / 52.62 / 45.14, step (scratch decks) 5.49 / 9.26 / 6.25; v6 crossed lock tt_rclo 85.0, tt_rchi 108.0 ns (79.0 on c522be5) with CLK's first edge at 76.5 ns (36.6) |
| v7, v8 | scratch trees: v6 with an 8 um, then a 40 um PMOS bypass across the rail's resistor on a 300 kohm / 200 fF power-up timer | as v6 | v7 step 5.41 / 9.11 / 6.23 deg, lock ss_cold 130 ns; v8 lock ss_cold 110, tt_rchi 93.0, tt_rclo 82.0 ns, steady CLK from 61 ns at ss_cold |
| sig1 | `make signoff` | b3fb2f9 | crossed SIGNOFF OPEN (band_fit_crossed 11.72 %, lock_crossed 61.0-135.0 ns, bias_startup_crossings 33.1-43.0 ns, vi_headroom_crossings 0.121 V); nunloop spec 11 of 14: supply_step 5.40 / 9.25 / 6.31 deg, met (its pending row then failed as empty), loop_stability 49.43 / 52.90 / 46.25 deg, damping 0.899 at ss_cold, model_agreement 9.2 % (tt) and 29.65 % (ss_cold) missed, bias_startup 47.8 ns at ss_cold, lock_time 66.0-127.2 ns, f_free_mismatch 0.0302 |
| v9, v10 | scratch trees of b3fb2f9: the bypass held on (gate to VSS); the rail's resistor at about 8 ohm; model (tt, ss_cold) and lock | b3fb2f9 | model 9.2 / 3.3 % and 8.0 / 1.1 %; v9 lock ss_cold 92.0 ns, final phase 87.21 deg (sig1 87.38), tt 76.0 ns, 96.98 deg (sig1 98.96) |
| v11 | scratch tree of b3fb2f9 with the bypass timer at 450 kohm; lock (three corners), model (tt, ss_cold), supply_step | b3fb2f9 | lock 77.0 / 91.0 / 67.0 ns; model 10.4 / 3.3 %; step 5.39 / 9.26 / 6.30 deg |
| sig2 | `make signoff` | c9881ff | crossed SIGNOFF OPEN (band_fit_crossed 11.72 %, lock_crossed 63.0-140.0 ns); nunloop spec 10 of 13: supply_step 5.69 / 10.09 / 6.65 deg (missed at ss_cold), bias_startup 50.44 ns at ss_cold (missed; the startup_leg_cut fault then could not be judged), loop_stability 49.63 / 53.19 / 46.12 deg, damping 0.869 at ss_cold, model_agreement 10.4 / 5.3 % |
| v12, v13 | scratch trees of sig2's circuit: the bypass driven through two minimum inverters (an edge) on a 600 kohm timer; no bypass; startup (and for v12 lock at 1.00 and 1.03 GHz, model, supply_step) | c9881ff | bias_startup at ss_cold 47.80 and 47.75 ns (50.44 with the bypass half on through 40-90 ns); v12 lock 67.0-112.7 ns, model 13.8 / 4.2 %, step 5.69 / 10.12 / 6.65 deg |
| v14 | scratch tree: v12 with 175 fF on XN; supply_step, loop at ff_hot | c9881ff | step 5.57 / 9.54 / 6.42 deg; pm at ff_hot 45.79 deg |
| sig3 | `make signoff` (the nunloop run is build/signoff/nunloop, which the edge plot names) | 24a2395 | csa_ring SIGNOFF PASS; crossed SIGNOFF OPEN (band_fit_crossed 11.72 %, pending; lock_crossed 64.0-142.0 ns, worst tt_rclo at 1.00 GHz; bias_startup_crossings 32.2-43.1 ns; vi_headroom_crossings 0.121, 0.122 V); nunloop SIGNOFF OPEN, spec 12 of 13 (f_free_mismatch 0.0302, pending) in 1318 s, faults 2 of 2 (filter_zero_bypassed caught at -5.8 to -4.8 deg); supply_step 5.57 / 9.54 / 6.42 deg (ripple at 20 MHz 5.30 / 13.61 / 5.26); loop_stability 49.23 / 52.77 / 45.79 deg; fn 38.97 / 35.31 / 41.64 MHz, zeta 0.786 / 0.869 / 0.679; model_agreement 14.85 % (tt, 69 against 81.0 ns), 5.29 % (ss_cold, 90 against 95.0 ns); bias_startup 35.5 / 47.8 / 30.1 ns; lock_time 67.0-117.5 ns; lock_mismatch 68.1-93.8 ns; band_fit 3.39-9.55 %; supply_sensitivity 0.0968 / 0.1578 / 0.1059; power 5.84 mW; duty 48.8 / 50.5 / 48.4 %; vi_headroom 0.400 / 0.120 / 0.672 V; pd_offset -2.17 to +2.87 deg |
| plots3 | `make doc-plots RUN=signoff/nunloop` after sig3 | 24a2395 | doc/lock_tt.png and doc/supply_step.png redrawn from sig3's lock and supply_step runs at tt |
| ripple2 | `make ripple-sweep JOBS=4` (run beside sig3's last benches) | 24a2395 | peak CLK deviation under 50 mV of ripple at 10 / 20 / 30 / 40 / 50 / 70 / 100 MHz: tt 3.20 / 5.30 / 7.21 / 8.57 / 9.51 / 10.39 / 10.38 deg; ss_cold 7.71 / 13.61 / 17.92 / 21.86 / 25.43 / 28.03 / 21.99; ff_hot 2.46 / 5.26 / 7.86 / 9.92 / 11.12 / 11.12 / 9.40; worst 70 MHz (tt, ss_cold), 50 MHz (ff_hot) |
| model_study3 | `make model-study JOBS=5`, then `make loop-plots RUN=model_study3` | 24a2395 | loop as sig3; model 69 / 81.0 ns (tt), 90 / 95.0 ns (ss_cold); acquisition from +-10 % at the lowest K within 38.8 (tt), 34.3 (ss_cold), 35.8 ns (ff_hot) of the ring's start; phase noise at 1 MHz -122.3 / -122.0 / -122.5 dBc/Hz; control ripple 132.9 / 123.1 mV p-p, spur estimate at 2 f_ref -33.5 / -33.8 dBc through the VCO's DC gain; the V-I's response 37.6 / 37.8 dB down at 2 GHz (a script over the vi folders); doc/lock_transient.png, doc/vco_curves.png, doc/phase_noise.png redrawn |
| ci_clean7 | `bash .ci/run` in a fresh clone, empty HOME (`env -i` with PATH and the kit's variables) | 7a82039 | exit 0 in 1356 s on 8 cores; pytest 227 passed, 1 xfailed (the listed miss); crossed SIGNOFF OPEN (band_fit_crossed 11.72 %, pending); csa_ring SIGNOFF PASS; nunloop SIGNOFF OPEN, spec 12 of 13 in 1237 s (f_free_mismatch 0.0302, pending), faults 2 of 2 |
| demo4 | `make demo` in a fresh clone of 7a82039, empty HOME, while ci_clean7 ran | 7a82039 | exit 0 in 297 s wall beside CI (90 s alone in demo3); lock 81.03 ns, 5.839 mW, duty 48.76 %; build/demo/lock_tt.png written, the clone's tree left clean |
| ci_clean8 | `bash .ci/run` in a fresh clone, empty HOME (`env -i` with PATH and the kit's variables), after the review mends | a36175c | exit 0 in 1285 s on 8 cores; pytest 227 passed, 1 xfailed; crossed SIGNOFF OPEN (band_fit_crossed 11.72 %, pending); csa_ring SIGNOFF PASS; nunloop SIGNOFF OPEN, spec 12 of 13 (f_free_mismatch 0.0302, pending), faults 2 of 2 |

## Yield at the ends

On the extracted ring with every other block on its schematic. Runs named e*, a*, tc*, cmp1 and the
bands and sig runs ran in the working tree of the commit given (a* with the change named); scratch runs ran
`signoff sim` in a copied tree under /work/scr with one change each, and are not reproducible from a commit
alone: each row says what was changed.

| run | command | at | what it gave |
|---|---|---|---|
| e0 | `signoff sim signoff/ends.toml band_fit --corner slow_edge,fast_edge --samples 30 -j 6 --out build/e0_fit` | cb05c42 with signoff/ends.toml | on bands_run2's table: 9 of 30 slow and 8 of 30 fast samples outside the table; coded slow samples 3.5-9.5 %, fast 4.7-12.6 %; f_test sigma/mean 3.26 % (slow), 2.66 % (fast) |
| tc1 | scratch bench: free runs at -40, 25 and 85 C, 1.98 V, codes 0 and 3, with IVI and ICTL probed, at seven corners | cb05c42 | from 25 to -40 C: ICTL / IVI falls 2.6-3.4 % at every corner; IVI rises 0.1 % (ss_rclo) to 2.4 % (ff_rchi); the ring at a fixed current runs -1.4 % (ss_cold) to +5.6 % (ff_rchi, code 0) |
| span | scratch script: bands_run2's population with codes 0 and 3 scaled, table redrawn with the reach | cb05c42 | 7 % down and 6 % up: sign-off parts' band_fit at most 8.6 %, crossed worst 14.9 %, nominal ends about 1.8 and 2.6 % |
| tc2, a1_hr, a1_loop | tc1's bench at five corners; `signoff sim signoff/nunloop.toml vi_headroom` and `loop`, tt, ss_cold, ff_hot | gA 1.31, gB 1.57 | code 0 7.4-7.6 % slower, code 3 5.7-5.8 % faster; vi_headroom 0.108 V at ss_cold; pm 48.87 / 51.19 / 45.65 deg, zeta 0.90 at ss_cold |
| mm | scratch trees: vi_conv with one device group at four times the area; `signoff sim signoff/nunloop.toml vi_match --corner tt --samples 30` | as a1 | ICTL sigma/mean at code 1: 3.25 % as drawn; NMOS mirror group 2.62 %; fold PMOS 2.54 %; both 1.76 %; output mirror 3.22 %; pair 3.26 %; cascodes 3.14 % |
| a2 | supply_step, loop, startup, vi_headroom at tt, ss_cold, ff_hot | a1 with both groups at four times the area | supply_step 4.58 / 5.34 deg (tt / ss_cold); ff_hot outside bands_run2's table (f_test 1.236 GHz: ICTL 7 % high); vi_headroom 0.091 V at ss_cold; bias_startup 35.5 / 47.8 / 29.9 ns |
| a2_vm | vi_match, tt, ss_cold, ff_hot, no mismatch, with MPS narrowed | a2 | ICTL 326.29 / 315.06 / 329.43 uA at MPS 269.7 um, against 326.29 / 317.36 / 326.29 uA as at cb05c42 |
| a2_ff, a2b | f_free with 30 samples at tt; loop and vi_headroom | a2 with MPS 269.7 um | f_test sigma/mean 0.0203; pm 48.06 / 50.43 / 45.00 deg (V-I pole 295 MHz at ff_hot); vi_headroom 0.1088 V |
| x0, x75 | scratch trees of a2b without the fold-node capacitor, or with 75 fF; supply_step (three corners), loop at ff_hot | a2b | x0: step 8.18 / 15.94 / 7.29 deg, pm 47.15; x75: step 3.50 / 9.52 / 4.21 deg, pm 46.23 |
| o75 | scratch tree of a2b with the output mirror at L 0.75, W three quarters; loop, supply_step, vco_supply | a2b | pm 52.08 / 55.53 / 48.24 deg, zeta 0.88 at ss_cold; step 4.81 / 6.99 / 4.50 deg; supply_sensitivity 0.108 / 0.180 |
| st10, st20 | scratch trees with the lock runs' step at 10 or 20 ps; lock at tt 1.00, ss_cold 1.03, ff_hot 0.97 GHz | o75 | lock 87.03 / 104.9 / 85.6 ns against 88.03 / 105.9 / 86.63; final phase within 0.5 deg; power within 0.1 %; CPU 60.4 / 61.9 / 64.2 s against 42.8 / 41.3 / 46.8 s |
| a3_ff, a3_hr, a3_hrx | f_free with 30 samples at tt, ss_cold, ff_hot; vi_headroom at ss_cold and at the two crossings of crossed.toml | o75 taken | f_test sigma/mean 0.0208 / 0.0223 / 0.0185; vi_headroom 0.1196 V, crossings 0.1195 and 0.1201 V |
| cmp1 | scratch bench: free runs at -40 C, 1.62 and 1.98 V, codes 0 and 3, ICTL and the ring master's nodes probed; ss_rclo, tt, ss_cold | a3 | ss_rclo code 3: ICTL 613.9 against 637.0 uA, f 1.339 against 1.406 GHz; ICTL's node 0.31 V, G2 0.045 V at 1.62 V |
| w13 | scratch tree of a3 with the output mirror and its switches 1.3 times wider; cmp1's bench at ss_rclo, ss_cold; loop at ff_hot | a3 | ss_rclo code 3 from 1.98 to 1.62 V: f -4.3 %, ICTL -3.0 %; pm 47.68 deg at ff_hot |
| bands_run3 | `make bands BAND_JOBS=8` | a3 (committed as b5c0b43) | 37 parts in 226.8 CPU min, 32.1 min wall on 8 jobs; the reach: slow 4.03 % + 3 x 2.07 % = 10.24 % (not met), fast 1.00 % + 3 x 1.79 % = 6.37 % (met); worst coded error 12.62 % (tt_rchi); one part outside (ss_cold_sample_7 at 1.03 GHz) |
| sig4 | `make signoff` | b5c0b43 | 21 min 57 s wall, 154 min user and 1.8 min system CPU (`time`); csa_ring SIGNOFF PASS; crossed SIGNOFF OPEN (band_fit_crossed 12.62 %, pending; lock_crossed 78.4-111.4 ns; bias_startup_crossings 33.4-43.6 ns; vi_headroom_crossings 0.1195, 0.1201 V); nunloop SIGNOFF OPEN, spec 12 of 13 (f_free_mismatch 0.0207, pending), faults 2 of 2; ends SIGNOFF FAIL before its pending row (lock_mismatch_slow: 27 of 30 locked in 95.2-118.5 ns, three samples with no code; lock_mismatch_fast 71.2-86.6 ns, met) |
| ends_check | `signoff run signoff/ends.toml -j 8`, alone on the machine | b5c0b43 with the pending row for lock_mismatch_slow | SIGNOFF OPEN in 340 s for the spec check; the same 27 of 30 and 30 of 30 as sig4 (it emptied sig4's build/signoff/ends, whose CPU figure below was read before) |
| ends1 | `make ends JOBS=8` | as ends_check | slow_edge: 3 of 30 outside the table, f_test sigma/mean 2.23 %, worst coded error 6.67 %; fast_edge: 0 of 30 outside, 1.85 %, worst 12.78 % (sample 14, f_test 1.1500 GHz, code 1 at 1.03 GHz); six fast samples over 10 %, each on code 1 at 1.03 GHz |
| model_study4 | `make model-study JOBS=8`, then `make loop-plots RUN=model_study4` | as ends_check | loop as sig4; model 82 / 88.03 ns (tt), 114 / 107 ns (ss_cold), ring at frequency from 62 and 93 ns; acquisition from +-10 % at the lowest K within 38.0 / 34.3 / 42.1 ns of the ring's start; phase noise at 1 MHz -123.9 / -123.9 / -124.0 dBc/Hz; control ripple 135.3 / 124.9 mV p-p, spur estimate -33.1 / -33.5 dBc through the DC gain; doc/vco_curves.png, doc/lock_transient.png, doc/phase_noise.png redrawn |
| ripple3 | `make ripple-sweep JOBS=8` | as ends_check | tt 3.00 / 4.95 / 6.79 / 8.05 / 9.34 / 10.87 / 12.19 deg at 10 / 20 / 30 / 40 / 50 / 70 / 100 MHz; ss_cold 8.50 / 14.12 / 19.12 / 22.13 / 23.14 / 20.03 / 11.37; ff_hot 2.41 / 5.03 / 7.11 / 8.12 / 8.23 / 7.43 / 6.49 |
| plots4 | `make doc-plots RUN=signoff/nunloop` after sig4 | b5c0b43 | doc/lock_tt.png and doc/supply_step.png redrawn from sig4's lock and supply_step runs at tt |
| ci_clean9 | `bash .ci/run` in a fresh clone, empty HOME (`env -i` with PATH and the kit's variables) | 55e8505 | exit 0 in 1419 s on 8 cores; pytest 247 passed, 1 xfailed (the listed miss); crossed SIGNOFF OPEN (band_fit_crossed, pending) in 788 s of spec; csa_ring SIGNOFF PASS; ends SIGNOFF OPEN (lock_mismatch_slow, pending) in 1079 s; nunloop SIGNOFF OPEN, spec 12 of 13 (f_free_mismatch, pending) in 1306 s, faults 2 of 2 |
| ci_clean10 | as ci_clean9 | 6a2cf03 (comments and records only since 55e8505) | exit 0 in 1727 s on 8 cores, with demo5 beside it in another clone for its first minutes; pytest 247 passed, 1 xfailed; crossed, ends and nunloop SIGNOFF OPEN (their pending rows), csa_ring SIGNOFF PASS |
| demo5 | `make demo` in a fresh clone of 6a2cf03, empty HOME | 6a2cf03 | exit 0; lock 88.03 ns, 5.85 mW, duty 48.73 %; build/demo/lock_tt.png written, the clone's tree left clean |
| ci_clean11 | as ci_clean9 | 30195b6 (the review's comment mends; no device line changed) | exit 0 in 1790 s on 8 cores, alone on the machine; pytest 247 passed, 1 xfailed; crossed, ends and nunloop SIGNOFF OPEN (their pending rows), csa_ring SIGNOFF PASS. The three clean-clone runs of this work took 1419, 1727 and 1790 s |

### CPU budget of the sign-off runs

Each bench's runs and CPU minutes in sig4, printed by `make budget` (nunloop/budget.py) from the run folders
of `make signoff` and the configurations; the ends line was read before ends_check emptied its folder. A
command bench is counted by the CPU seconds of its own ngspice runs (cpu_s); a deck bench prints none and
is counted by its run's wall time, which `make signoff` inflates, since it runs the four configurations side
by side with 8 jobs each on 8 cores: those lines are upper bounds. The whole of sig4 took 154 min of user
and 1.8 min of system CPU (`time make signoff`, which also counts DRC, LVS, extraction and Python) in
21 min 57 s of wall time.

| configuration | bench | rows | runs | CPU min | counted by |
|---|---|---|---|---|---|
| crossed | band_fit | band_fit_crossed | 32 | 16.4 | cpu_s |
| crossed | lock | lock_crossed | 12 | 9.9 | cpu_s |
| crossed | startup | bias_startup_crossings | 6 | 2.0 | wall |
| crossed | vi_headroom | vi_headroom_crossings | 2 | 4.6 | wall |
| crossed | all | | | 32.9 | |
| csa_ring | ring_free | ring_free | 3 | 14.4 | wall |
| csa_ring | all | | | 14.4 | |
| ends | lock | lock_mismatch_slow, lock_mismatch_fast | 60 | 49.5 | cpu_s (57), wall (the 3 with no code) |
| ends | all | | | 49.5 | |
| nunloop | loop | fault filter_zero_bypassed (spec:loop_stability) | 3 | 3.9 | cpu_s |
| nunloop | startup | fault startup_leg_cut (spec:bias_startup) | 3 | 0.3 | wall |
| nunloop | band_fit | band_fit | 18 | 8.9 | cpu_s |
| nunloop | f_free | f_free_mismatch | 30 | 8.2 | cpu_s |
| nunloop | lock | lock_typical, lock_time, power, duty_cycle, lock_mismatch | 39 | 30.2 | cpu_s |
| nunloop | loop | loop_stability, phase_noise, natural_frequency, damping | 3 | 4.4 | cpu_s |
| nunloop | model | model_agreement | 2 | 2.4 | cpu_s |
| nunloop | pd_offset | pd_offset | 30 | 8.8 | wall |
| nunloop | startup | bias_startup | 3 | 1.0 | wall |
| nunloop | supply_step | supply_step | 3 | 6.6 | cpu_s |
| nunloop | vco_supply | supply_sensitivity | 3 | 2.6 | cpu_s |
| nunloop | vi_headroom | vi_headroom | 3 | 7.7 | wall |
| nunloop | all | | | 85.1 | |

181.9 CPU minutes by this count, of which 38.8 are deck runs' wall time. The lock runs are the largest
share (89.6 CPU min over 111 runs); at the 20 ps step (st10, st20) each costs about two thirds of its CPU
time at 10 ps, which paid for the 60 runs of the ends.

## The drawn blocks

Commit of this section's runs: the tree that drew pd_gilbert, loop_filter, vi_conv, bias_gen and csa_buf
(the commit named "Five blocks drawn", whose parent is 34df4cd); scratch runs in trees outside the project.

| run | what | tree | result |
|---|---|---|---|
| base | `signoff sim signoff/nunloop.toml` pd_gain, vi_gain, filter_ac at the three corners | 34df4cd | schematic figures for the block rows: Kpd 0.228 / 0.247 / 0.202 V/rad; ratio3 1.5577 / 1.5561 / 1.5572; filter_ac failed (its excess-pole measure found nothing since the ripple capacitor went), rewritten as fac0 |
| fac0 | the rewritten filter_ac deck on the schematic filter | this work | tau2 / (tau1 + tau2) 0.1883 / 0.1887 / 0.1880; tau1 25.1 / 30.9 / 19.7 ns; tau2 5.81 / 7.19 / 4.55 ns |
| b0 | `signoff sim signoff/nunloop.toml bias` on the schematic bias | 34df4cd's bias | ivi_step 1.30 / 1.36 / 1.33 %; IVI 50.77 / 45.07 / 60.05 uA |
| dbg | scratch: bias_gen.toml's step deck at ss_cold with groups of extracted capacitance left out | first bias cut | all 3.70 %, none 1.48 %, without the sources' 2.13 %, without the K nodes' 3.12 % (then 2.12, 1.38 and 1.52 % with the resistors in their well; with 60 fF from each source to VDD 1.83 %) |
| run_o, run_m | scratch: one lock deck at tt, 1.00 GHz (ring and bias extracted) with Magic's netlist and with the fingers merged, signoff's start-up file | this work | 58.9 against 23.5 CPU s; lock 143.03 ns both, final phase 105.09 / 105.20 deg, power 5.8265 / 5.8285 mW, duty 48.74 / 48.74 % |
| pdoff1 | `signoff sim signoff/nunloop.toml pd_offset` with pd_gilbert extracted, 30 samples at each corner | this work | 3 sigma bounds -0.69 to +4.10 deg (worst ff_hot); sigma 0.67, 0.66, 0.68 deg |
| nob | scratch: f_free at tt with every block extracted and with each in turn on its schematic | this work | 0.8424 GHz all extracted; 0.8888 with the buffer's schematic; 0.842-0.843 with any other block's |
| ff2 | f_free at the three corners, every block extracted, IVI's unit at 213 um | this work | 0.8844 / 0.7309 / 1.1686 GHz |
| bands4 | `make bands BAND_JOBS=7` on the six extracted blocks, IVI at 213 um | this work | 37 parts, 235.8 CPU min, 38.9 min wall; reach slow 2.61 + 4.74 = 7.35 % (met), fast 0.30 + 3.41 = 3.71 % (met); worst coded error 13.73 % (ff_hot_sample_6); two ss_cold samples outside the table; not committed |
| sig5 | `make signoff` with the six blocks extracted and bands4's table | this work | 30 min 51 s wall, 214.5 CPU min user; the blocks' configurations PASS; nunloop FAIL: ss_cold no lock at 0.97 and 1.03 GHz, duty 43.69 %; bias_startup 78.3-96.4 ns; loop and model found no CLK at ss_cold; supply_step's and vi_headroom's probes failed on the extracted V-I; crossed bias_startup_crossings to 132.5 ns |
| su0-su5 | scratch: the startup bench with the bias extracted, and its deck with capacitance left out | this work | schematic bias 38.1 ns (su0); first cut 84.7 / 96.4 / 78.3 ns (su1); SENSE's wiring out 36-37 ns; SENSE and S local 86.4 / 44.6 / 39.7 ns (su4), the tt figure set by a 5.05 % dip of IPD at 104 ns as the buffer's bypass lets go (su5) |
| lk5, vddf2 | scratch: lock at the three corners and references, six blocks extracted, the bias's start-up mended; then ss_cold at 1.03 GHz with LO saved, and with E1's inverter 1.5 times wider (a) or E1's wiring left out (b) | this work | tt 103.9-104.2 ns, ff_hot 78.0-89.4 ns; ss_cold no lock at 0.97 and 1.03 GHz: LOP stops toggling about 140 ns, after the bypass lets go at 128 ns; a and b also stop |
| sig6 | `make signoff`, the ring extracted (fingers merged) and the other five on their schematics with their wire loads, bands_run3's table | this work | 17 min 18 s wall, 121.6 min user and 1.7 min system CPU; the six blocks' configurations SIGNOFF PASS; nunloop OPEN (f_free_mismatch 0.0145, pending; damping 0.903 at ss_cold, stretch); crossed OPEN (band_fit_crossed 13.41 %, pending); ends: both rows met (slow 30 of 30 in 99.1-123.3 ns), so its pending row was taken out; faults caught; figures in the datasheet |
| budget6 | `make budget` after sig6 | this work | 175.7 CPU min over the nine configurations, the deck benches counted by their wall time (upper bounds, as make signoff runs nine configurations side by side) |
| png6 | `make layout-png` | this work | doc/pd_gilbert_layout.png, loop_filter, vi_conv, bias_gen and csa_buf pictures |
| vddf2 v1-v7, m1, m2 | scratch: vddf2's deck (six blocks extracted, ss_cold, 1.03 GHz) with the extracted capacitance of a group of the buffer's or the detector's nets left out (v1 detector, v2 whole buffer, v3 A, B, H, F nodes, v4 E, FP, FN, LO, CLK, v5 A, v6 B, v7 H and F), or the front ends' heads and feet 1.5 times wider (m1), or the E inverters at two thirds (m2) | this work | LOP holds in v2 and v6 (and toggles at reduced swing in v3); it stops in v1, v4 (at about 200 ns), v5, v7, m1 and m2 |
| vddf2 e_vddf | scratch: as vddf2 with the three E inverters' PMOS on VDDF, the front ends' rail | this work | LOP stops at about 180 ns (stuck low); B1 0.30 to 0.97 V at 220 ns: the front end's own swing falls with VDDF |
| ci_clean12 | `bash .ci/run` in a fresh clone, empty HOME (`env -i` with PATH and the kit's variables) | 1cdc60f | exit 0 in 1211 s on 8 cores, with scratch runs of vddf2 (one to three ngspice at a time) beside it for its first half; pytest 262 passed, 1 xfailed (the listed miss); the six blocks' configurations and ends SIGNOFF PASS; crossed and nunloop SIGNOFF OPEN (their pending rows) |
| ci_clean13 | as ci_clean12 | 7a6c6c2 (the layout scripts' shared primitives; the same geometry) | exit 0 in 1131 s on 8 cores, alone on the machine; pytest 262 passed, 1 xfailed; the six blocks' configurations and ends SIGNOFF PASS; crossed and nunloop SIGNOFF OPEN (their pending rows) |
| vddf2 t1-t4 | scratch: vddf2's deck with the front ends' input pair twice as wide (t1), the coupling MIMs at 10 um (t2), the input pair twice as wide and the heads and feet 1.5 times (t3), the input pair and the MIMs (t4) | this work | t1, t2, t4: LOP stops, no lock; t3: lock 105.9 ns at 1.03 GHz, final phase 68.8 deg, duty 47.7 %, 5.64 mW |
| demo6 | `make demo` in a fresh clone, empty HOME | de8e5a9 | exit 0 in 56 s; lock 89.03 ns, 5.859 mW, duty 48.94 %; build/demo/lock_tt.png written, the clone's tree left clean |
| ci_clean14 | as ci_clean12 | de8e5a9 (comments and records since 7a6c6c2) | exit 0 in 1061 s on 8 cores, alone on the machine; pytest 262 passed, 1 xfailed; the six blocks' configurations and ends SIGNOFF PASS; crossed and nunloop SIGNOFF OPEN (their pending rows) |
| ci_clean15 | as ci_clean12 | 93b1e94 (documents and the pending row's text since de8e5a9) | exit 0 in 1105 s on 8 cores, alone on the machine; pytest 262 passed, 1 xfailed; the six blocks' configurations and ends SIGNOFF PASS; crossed and nunloop SIGNOFF OPEN (their pending rows) |
| demo7 | `make demo` in a fresh clone, empty HOME | ef4f03c | exit 0 in 56 s; lock 89.03 ns, 5.859 mW, duty 48.94 %; build/demo/lock_tt.png written, the clone's tree left clean |
| ci_clean16 | as ci_clean12 | ef4f03c (the pending row macro_layout added) | exit 0 in 1227 s on 8 cores, alone on the machine for all but its first minute; pytest 262 passed, 1 xfailed; the six blocks' configurations and ends SIGNOFF PASS; crossed and nunloop SIGNOFF OPEN (their pending rows) |

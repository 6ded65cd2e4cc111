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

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

# Design review

One line for each finding of the plan's first review, with its state and the run or test that shows it.
The failing cases in full, their fixes and the second review's cases S1-S3 are in doc/design_review.rst;
runs are listed in docs/runs.md. Figures are from the schematic.

| id | finding | state | run or test |
|---|---|---|---|
| R1 | detector common mode leaves the V-I output in triode at ss_cold | fixed | vi_headroom 0.122 V at ss_cold, at least 0.1 V (run2) |
| R2 | four codes cannot cover the free-running spread | partly: all nine corner and reference points lock, table error still over | lock_time 79.6-152 ns (run2); band_fit 12.7 %, pending (run2) |
| R3 | no pull-in from a 10 % offset at the lowest loop gain | open: no loop bench | loop_stability and loop_bench in signoff/pending |
| R4 | the host's switch-over temperature is never tested | fixed | pytest test_lookup_fails_on_a_missing_entry, test_hysteresis_band_allows_both_codes; band_fit at 25 C with both codes (run2) |
| R5 | a start-up figure that passes a wrong or dead state | fixed | bias_startup 21.7-33.3 ns (run2); fault startup_leg_cut caught (run2) |
| R6 | a model of gain and offset alone cannot track lock time | open: no model | model and model_agreement in signoff/pending |
| R7 | the bench plan may overrun CI's 30 minutes | met for now | 0.21-0.25 CPU s per simulated ns; run2 200 s on 8 threads (docs/runs.md) |
| R8 | a PMOS-pair buffer has no tail headroom at ss_cold | fixed | duty_cycle 50.2-52.7 %, ss_cold locks at all three references (run2) |

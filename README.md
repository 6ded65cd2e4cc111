# nunloop

nunloop is a 1.0 GHz phase-locked clock oscillator for SKY130, written as transistor-level SPICE for
ngspice. It locks a three-stage ring of current-steering amplifier (CSA) inverters to a differential
reference within 200 ns of power-up, from a 1.62-1.98 V supply over -40 to 85 C. The loop is the GaAs
MESFET loop of *A Study on the Design of a 20 GHz Phase-Locked Loop Using 0.8 um GaAs MESFETs* (ch. 3-5)
carried to CMOS: a Gilbert-cell detector, a passive lead-lag filter, a degenerated V-I converter with two
band pins, the CSA ring and a CSA-to-CMOS buffer. In a CSA stage an NMOS input device and a diode-connected
NMOS load share one PMOS cascode source, so the swing is small, the levels match stage to stage and the
supply current hardly switches.

```
 REFP/REFN --(MIM coupling)--> pd_gilbert --OUTP/OUTN--> loop_filter --VCP/VCN--> vi_conv --ICTL--> csa_ring
 (100 ohm, 50 ps)                 ^ LOP/LON                                      ^ BAND0/1           | P1 P2 P3
                                  +--------------------------- csa_buf <-----------------------------+
                                                                 +--> CLK (CMOS) --> next-stage inverter
 bias_gen (one reference, start-up leg) --> IPD, IVI, IBUF: detector tail, V-I tail, buffer bias
```

## Results

The datasheet, doc/datasheet.md, gives the IP's pins, conditions, every figure by corner, the band tables,
the loop's dynamics and noise, and the plots.

Every block is drawn by its own Magic script (layout/BLOCK.tcl, doc/BLOCK_layout.png) and signed off in a
configuration of its own (signoff/BLOCK.toml: DRC in KLayout and Magic, LVS in netgen, one row on the
extracted block). The whole-circuit figures below (run sig6, `make signoff` at the commit that drew the five
blocks) come from the ring's extraction (capacitance only, its fingers merged by nunloop/extracted.py) with
the other five blocks on their schematics and their estimated wire loads (benches/nunloop_wires.spice). With
all six extracted the buffer's LO path stops at ss_cold (run sig5), and the loop fails elsewhere too. At
-40 C and 1.62 V the buffer's LO swing falls beyond ss_cold as well, and slow transistors with typical R and
C do not lock there at 1.00 GHz. Every part counts lower (f_test at tt 0.842 against 0.889 GHz, run nob),
so the committed band table fails band_fit and lock at tt, -40 C, 1.62 V, 1.03 GHz and leaves the slow part
without a code at 1.03 GHz. supply_step fails its 10 deg at tt and ff_hot. The five blocks therefore stay
schematic in the loop until three things are redone: the buffer's front end, the band table on the drawn
blocks and the drawn V-I's supply step (signoff/pending, blocks_in_loop). The runs are listed in doc/runs.md.
Corners: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 85 C, R and C low);
the ends' worst edges slow_edge (ss_cold's part and conditions) and fast_edge (ff, 1.98 V, -40 C, R and C
low).

| row | limit | figure | state |
|---|---|---|---|
| lock_typical | at most 200 ns | 92.8, 89.0, 85.5 ns at 0.97, 1.00, 1.03 GHz (sig6, extracted ring) | met |
| lock_time | at most 200 ns | tt 85.5-92.8 ns, ss_cold 103.0-105.9 ns, ff_hot 83.5-88.0 ns (sig6, extracted ring) | met |
| band_fit | at most 10 % | 3.04-9.07 %, worst ss_cold at 25 C, 1.98 V (sig6, extracted ring) | met |
| supply_sensitivity | at most 0.3 | 0.134 tt, 0.219 ss_cold, 0.126 ff_hot (sig6, extracted ring) | met |
| pd_offset | 3 sigma within 6 deg | -2.23 to +2.81 deg, 30 samples at tt (sig6, schematic detector); -0.69 to +4.10 deg on the extracted detector, 30 samples at each corner (pdoff1); LO driven as 50 ps edges through 50 ohm in both | met |
| power | at most 7 mW | 5.86 mW at tt, 1.00 GHz (sig6, extracted ring) | met |
| bias_startup | at most 50 ns | 36.8, 48.6, 33.1 ns, the outputs loaded by the blocks themselves (sig6, schematic) | met |
| loop_stability | phase margin at least 45 deg | 52.2 tt, 55.5 ss_cold, 48.2 ff_hot, with the V-I's measured control-to-ring response in the loop (sig6, linear model from block runs with the extracted ring; lower on transistors, below) | met |
| model_agreement | at most 25 % | 3.3 % tt, 10.7 % ss_cold (sig6, model against the extracted ring) | met |
| natural_frequency (stretch) | 30-50 MHz | 39.2, 36.7, 40.4 MHz (sig6, linear model from block runs) | met |
| damping (stretch) | 0.5-0.9 | 0.79 tt, 0.903 ss_cold, 0.67 ff_hot (sig6, linear model from block runs; lower on transistors, below) | missed at ss_cold (stretch, gates nothing) |
| phase_noise (stretch) | at most -95 dBc/Hz | -124.1 to -124.0 dBc/Hz at 1 MHz, an estimate from .noise (sig6, model) | met |
| duty_cycle (stretch) | 45-55 % | 48.9, 50.7, 48.6 % (sig6, extracted ring) | met |
| vi_headroom (project) | at least 0.1 V | 0.398, 0.117, 0.669 V (sig6, schematic) | met |
| lock_crossed (project) | at most 200 ns | 79.0-113.0 ns, worst ff with R and C high at 1.00 GHz (sig6, extracted ring) | met |
| band_fit_crossed (project) | at most 10 % | 13.41 % at tt, R and C high, 20 C, 1.98 V (sig6, extracted ring) | missed, pending |
| bias_startup_crossings, vi_headroom_crossings (project) | 50 ns; 0.1 V | 35.8-45.0 ns at six crossings; 0.1167-0.1172 V (sig6, schematic) | met |
| lock_mismatch (project) | at most 200 ns | 81.5-98.0 ns over 30 samples at tt, 0.97 GHz (sig6, extracted ring) | met |
| lock_mismatch_slow (project, ends.toml) | every one of 30 samples at most 200 ns | 30 of 30 lock in 99.1-123.3 ns at slow_edge, 1.03 GHz (sig6, extracted ring) | met |
| lock_mismatch_fast (project, ends.toml) | every one of 30 samples at most 200 ns | 30 of 30 lock in 73.2-88.7 ns at fast_edge, 0.97 GHz (sig6, extracted ring) | met |
| f_free_mismatch (project) | sigma/mean at most 0.008 | 0.0145 (sig6, extracted ring) | missed, pending |
| supply_step (project) | at most 10 deg | 5.24 tt, 8.15 ss_cold, 4.78 ff_hot for 50 mV with a 1 ns edge (sig6, extracted ring) | met |

loop_stability, natural_frequency and damping are the linear model's figures. On transistors a step of
the reference's phase overshoots more than a loop with 45 deg of margin does, so the transistor loop's
margin and damping are lower than these. The step still settles, so the loop is stable.

With LO from the buffer's own CMOS drivers instead of pd_offset's 50 ohm source, the detector's zero moves
later by a few degrees, and the extracted detector's +3 sigma end then exceeds 6 deg.

Each drawn block's own row, on its extraction (sig6):

| block, configuration | row | limit | figure | area |
|---|---|---|---|---|
| csa_ring, csa_ring.toml | ring_free: supply sensitivity of the ring alone | at most 0.1 | 0.065, 0.079, 0.075 | 2173 um2 |
| pd_gilbert, pd_gilbert.toml | pd_gain: Kpd at quadrature | 0.1875-0.375 V/rad | 0.222, 0.242, 0.195 V/rad | 4337 um2 |
| loop_filter, loop_filter.toml | filter_ac: tau2 / (tau1 + tau2) | 0.17-0.21 | 0.188, 0.189, 0.188 | 3362 um2 |
| vi_conv, vi_conv.toml | vi_gain: ICTL at code 3 over code 1 | 1.54-1.58 | 1.557, 1.557, 1.554 | 6956 um2 |
| bias_gen, bias_gen.toml | bias_step: IVI's kick on a 50 mV, 1 ns step | at most 2 % | 1.36, 1.91, 1.21 % | 17628 um2 |
| csa_buf, csa_buf.toml | buffer_duty: CLK's duty with the ring as source | 48-52 % | 49.05, 50.70, 48.33 % | 8011 um2 |

The figures are at tt, ss_cold and ff_hot; every block passes DRC and LVS (SIGNOFF PASS in each).

The phase noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so the loop bench takes the control path's and the V-I's noise from .noise and the ring's own
noise from a stated ring model, each through the VCO gain and shaped by the closed loop (doc/datasheet.md).
The planted faults are startup_leg_cut (bias_startup) and filter_zero_bypassed (loop_stability: the loop
filter's zero resistors bypassed), each a patch to a drawn block's schematic and its layout script alike,
and ring_layout_crossed (LVS); each is caught (sig6).

Supply ripple is no row: 50 mV of ripple (100 mV peak to peak) while locked moves CLK by at most 12.2 deg
at tt (100 MHz), 23.1 deg at ss_cold (50 MHz) and 8.2 deg at ff_hot (50 MHz), over 10 to 100 MHz (run
ripple3, `make ripple-sweep`, extracted ring); the datasheet has the table.

`signoff run` ends SIGNOFF OPEN: every row not met and every part not built is in signoff/pending.

## Using it

```
make demo     # the venv and the layout, then the lock at tt, 1.00 GHz, and build/demo/lock_tt.png
make test     # what CI runs: pytest, then signoff run on each configuration in signoff/
```

`make test` runs the nine configurations side by side: nunloop.toml (the specification's rows), crossed.toml
(passives crossed against transistors), ends.toml (lock of 30 mismatch samples at each end's worst edge) and
one for each drawn block (csa_ring, pd_gilbert, loop_filter, vi_conv, bias_gen, csa_buf: DRC, LVS and the
block's row). `make budget` prints each bench's runs and CPU minutes
from the last `make signoff`, and `make ends` records the free-running error of every mismatch sample at both
ends' worst edges (no row; the datasheet states its worst).

`make demo`, `make sim` and `make crossed` build the venv, the layouts and the ring's merged extraction first; the demo's plot
(control voltage and phase error) goes to build/demo. The committed plots are drawn from a named run folder
in build/, whose name each prints in its title: `make lock-plot RUN=NAME` draws doc/lock_tt.png from the lock
at tt, 1.00 GHz under build/NAME, `make edge-plot RUN=NAME` draws doc/supply_step.png (CLK's and the ring
node P1's phase against REF, ICTL and the supply around the 50 mV step) from the supply_step run at tt under
build/NAME, and `make doc-plots RUN=NAME` draws both (after `make test`, RUN=signoff/nunloop).
`make ripple-sweep` runs supply_ripple, 50 mV of supply ripple while locked at 1.00 GHz, at 10 to 100 MHz at
tt, ss_cold and ff_hot, one run each, and prints each corner's peak deviations and its worst frequency; no
row reads it, so `signoff run` leaves it out (RIPPLE_CORNERS and RIPPLE_MHZ narrow it).

`make model-study` runs the loop bench at the three corners and the model bench at tt and ss_cold, then
records what CI has no time for: the model's acquisition from +-10 % at each corner's lowest loop gain, the
phase-noise estimate from 100 kHz to 100 MHz and the reference spur. `make loop-plots` draws the datasheet's
loop plots from its folders. `make layout` draws the six blocks into build/layout (magic, one script a block), `make extracted` extracts the ring with signoff and merges its fingers (build/extracted), `make layout-png` draws doc/BLOCK_layout.png, `make bands` remakes design/bands.csv and design/population.csv (about 32 minutes on 8 jobs), `make crossings` runs each block bench at the crossings, `make crossed` runs the passives crossed against the transistors (a design
study; it exits non-zero while a crossed corner does not lock), and `make sim BENCH=lock CORNER=tt AT=fref=1.03e9` runs one bench at one corner.

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, netgen, KLayout, Python 3 with venv
(`make venv` installs requirements.txt: numpy and scipy for the benches and the loop's model, matplotlib for
the plots, pytest), and `signoff`, the
sign-off tool installed on the chip machine, which judges every row of the specification against the
benches. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Ports

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | one supply for the whole IP |
| REFP, REFN | input | any common mode, 0.4 Vpp a pin | reference, AC-coupled on chip |
| BAND1, BAND0 | input | CMOS, static | band code, 2 BAND1 + BAND0, set by the host from the band table |
| CLK | output | CMOS | clock to the next stage (a sky130_fd_sc_hd__inv_4 in the benches) |

## Band table and the host's rule

Every part is counted once at production test: code 1, 1.80 V, 25 C, both reference pins parked, CLK
counted over 20 cycles after 15 ns of settling in simulation. The host stores that count, f_test, and picks
the band code from design/bands.csv by f_test, its temperature range and the reference: the cold code below
25 C and the hot code from 25 C up, changing to hot at 30 C and back to cold at 20 C. A change of code
while running costs a relock, and an f_test outside the table is an error: that part has no code. `make
bands` draws the thresholds from a population of 37 simulated parts (the sign-off corners, passives crossed
against transistors and ten mismatch samples each at tt and at both ends' worst edges; 227 CPU minutes on
the extracted ring, bands_run3). The outer thresholds are what the end codes reach: the lowest f_test at
which code 3 still holds every tabled point within 10 %, and the highest for code 0. It prints each end's
reach as an inequality, the nominal part's free-running error at its worst edge plus 3 sigma of f_test:
slow 4.03 + 6.20 = 10.24 % (not met), fast 1.00 + 5.37 = 6.37 % (met). The table predates the drawing of
the five other blocks: drawing the V-I in equal units raised ICTL at code 1 by 1.4 % and f_test at tt from
0.877 to 0.886 GHz (sig6), and every row that uses the table was met again on it in sig6, lock_mismatch_slow
included. A table drawn on all six extracted blocks (bands4, 39 minutes on 7 jobs) is recorded in
doc/runs.md and not committed, since the loop does not yet run on them.

## Files

| path | what |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, and the top ip/nunloop.spice |
| benches/ | ngspice decks of the block benches, and the whole-circuit decks' estimated wire loads (nunloop_wires.spice) |
| nunloop/ | the measurement and command benches (lock, band_fit, vco_supply, part, loop, model), the block decks of the loop bench (blocks.py), the loop's model (model.py), band table, the ends' record (ends.py), the CPU budget (budget.py), the drawn blocks' merged extraction (extracted.py), plots |
| signoff/ | the sign-off configurations (nunloop, crossed, ends, and one for each drawn block), the locked limits and the pending list |
| layout/ | one Magic script a block (the kit's device generators, wires by coordinates), the drawing primitives they share (draw.tcl) and the layout picture's script |
| design/ | the band table and free-running frequencies, generated by `make bands` |
| doc/ | the datasheet, the design review table, design failures, run records, plots |
| tests/ | pytest tests of the measurement scripts, their cases and the planted faults |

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

The ring (csa_ring) is drawn (layout/csa_ring.tcl, doc/csa_ring_layout.png) and every whole-circuit figure
below (run sig3, `make signoff` at the commit that brought the supply-edge rework) comes from its extraction (capacitance only) with every other block on its schematic. The runs are
listed in doc/runs.md. Corners: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot
(1.98 V, 85 C, R and C low).

| row | limit | figure | state |
|---|---|---|---|
| lock_typical | at most 200 ns | 81.5, 81.0, 80.6 ns at 0.97, 1.00, 1.03 GHz (sig3, extracted ring) | met |
| lock_time | at most 200 ns | tt 80.6-81.5 ns, ss_cold 92.8-117.5 ns, ff_hot 67.0-74.3 ns (sig3, extracted ring) | met |
| band_fit | at most 10 % | 3.39-9.55 %, worst ff_hot at -40 C, 1.98 V (sig3, extracted ring) | met |
| supply_sensitivity | at most 0.3 | 0.097 tt, 0.158 ss_cold, 0.106 ff_hot (sig3, extracted ring) | met |
| pd_offset | 3 sigma within 6 deg | 2.87 deg at tt, 30 samples (sig3, schematic) | met |
| power | at most 7 mW | 5.84 mW at tt, 1.00 GHz (sig3, extracted ring) | met |
| bias_startup | at most 50 ns | 35.5, 47.8, 30.1 ns, the outputs loaded by the blocks themselves (sig3, schematic) | met |
| loop_stability | phase margin at least 45 deg | 49.2 tt, 52.8 ss_cold, 45.8 ff_hot, with the V-I's measured control-to-ring response in the loop (sig3, model from block runs with the extracted ring) | met |
| model_agreement | at most 25 % | 14.9 % tt, 5.3 % ss_cold (sig3, model against the extracted ring) | met |
| natural_frequency, damping (stretch) | 30-50 MHz; 0.5-0.9 | 39.0, 35.3, 41.6 MHz; 0.79, 0.87, 0.68 (sig3, model from block runs) | met |
| phase_noise (stretch) | at most -95 dBc/Hz | -122.3, -122.0, -122.5 dBc/Hz at 1 MHz, an estimate from .noise (sig3, model) | met |
| duty_cycle (stretch) | 45-55 % | 48.8, 50.5, 48.4 % (sig3, extracted ring) | met |
| vi_headroom (project) | at least 0.1 V | 0.400, 0.120, 0.672 V (sig3, schematic) | met |
| ring_free (csa_ring.toml) | sens at most 0.1 | 0.064-0.075 (layout1, extracted; passed again in sig3 and ci_clean7); DRC clean, LVS matched | met |
| lock_crossed (project) | at most 200 ns | 64.0-142.0 ns, worst tt with R and C low at 1.00 GHz (sig3, extracted ring) | met |
| band_fit_crossed (project) | at most 10 % | 11.72 % at tt, R and C low, -40 C, 1.62 V; 31 of 32 points within 10 % (sig3, extracted ring) | missed, pending |
| bias_startup_crossings, vi_headroom_crossings (project) | 50 ns; 0.1 V | 32.2-43.1 ns at six crossings; 0.121, 0.122 V at ss, -40 C, 1.62 V (sig3, schematic) | met |
| lock_mismatch (project) | at most 200 ns | 68.1-93.8 ns over 30 samples at tt, 0.97 GHz (sig3, extracted ring) | met |
| f_free_mismatch (project) | sigma/mean at most 0.008 | 0.0302 (sig3, extracted ring) | missed, pending |
| supply_step (project) | at most 10 deg | 5.57 tt, 9.54 ss_cold, 6.42 ff_hot for 50 mV with a 1 ns edge (sig3, extracted ring) | met |

The phase noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so the loop bench takes the control path's and the V-I's noise from .noise and the ring's own
noise from a stated ring model, each through the VCO gain and shaped by the closed loop (doc/datasheet.md).
The planted faults are startup_leg_cut (bias_startup), filter_zero_bypassed (loop_stability: the loop
filter's zero resistors bypassed, phase margin -5.8 to -4.8 deg in sig3) and ring_layout_crossed (LVS); each is caught.

Supply ripple is no row: 50 mV of ripple (100 mV peak to peak) while locked moves CLK by at most 10.4 deg
at tt (70 MHz), 28.0 deg at ss_cold (70 MHz) and 11.1 deg at ff_hot (50 MHz), over 10 to 100 MHz (run
ripple2, `make ripple-sweep`, extracted ring); the datasheet has the table.

`signoff run` ends SIGNOFF OPEN: every row not met and every part not built is in signoff/pending.

## Using it

```
make demo     # the venv and the layout, then the lock at tt, 1.00 GHz, and build/demo/lock_tt.png
make test     # what CI runs: pytest, then signoff run on each configuration in signoff/
```

`make demo`, `make sim` and `make crossed` build the venv and the ring's layout first; the demo's plot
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
loop plots from its folders. `make layout` draws the ring into build/layout, `make bands` remakes design/bands.csv and design/population.csv (about 20 minutes on 6 jobs), `make crossings` runs each block bench at the crossings, `make crossed` runs the passives crossed against the transistors (a design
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
while running costs a relock, and an f_test outside the table is an error. `make bands` draws the
thresholds from a population of simulated parts (the sign-off corners, passives crossed against
transistors and ten mismatch samples at tt; 116 CPU minutes on the extracted ring, bands_run2).

## Files

| path | what |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, and the top ip/nunloop.spice |
| benches/ | ngspice decks of the block benches |
| nunloop/ | the measurement and command benches (lock, band_fit, vco_supply, free_run, loop, model), the block decks of the loop bench (blocks.py), the loop's model (model.py), band table, plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| design/ | the band table and free-running frequencies, generated by `make bands` |
| doc/ | the datasheet, the design review table, design failures, run records, plots |
| tests/ | pytest tests of the measurement scripts, their cases and the planted faults |

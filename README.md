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

Figures from run2 (`signoff run signoff/nunloop.toml -j 8 --out build/run2`, on the schematic of every
block, no layout extracted; doc/runs.md), at the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C) and
ff_hot (1.98 V, 85 C), resistors and capacitors moving with the transistors.

| row | limit | figure (run2, schematic) | state |
|---|---|---|---|
| lock_typical | at most 200 ns | 85.6, 104.0, 128.2 ns at 0.97, 1.00, 1.03 GHz (tt, band code 1) | met |
| lock_time | at most 200 ns | 79.6 to 152.0 ns over 3 corners x 3 references; worst ss_cold at 1.00 GHz | met on the schematic; extracted ring not drawn |
| band_fit | at most 10 % | 12.7 % at tt, -40 C, 1.62 V; 5 of 18 points over 10 % | missed, pending |
| supply_sensitivity | at most 0.3 | 0.301 ss_cold, 0.230 tt, 0.250 ff_hot | missed, pending |
| pd_offset | -6 to 6 deg | -1.38 to +2.57 deg at 3 sigma, 30 samples, tt | met |
| power | at most 7 mW | 4.80 mW at tt, 1.00 GHz (4.45 to 5.11 mW over the nine lock runs) | met |
| bias_startup | at most 50 ns | 21.7 to 33.3 ns, worst ss_cold | met |
| loop_stability | at least 45 deg | not measured: no loop bench yet | pending |
| model_agreement | at most 25 % | not measured: no model yet | pending |
| duty_cycle (stretch) | 45 to 55 % | 50.2 to 52.7 % over the nine lock runs | met on the schematic |
| phase_noise, natural_frequency, damping (stretch) | | not measured: no loop bench yet | pending |
| vi_headroom (project row) | at least 0.1 V | 0.122 V at ss_cold (0.383 tt, 0.641 ff_hot) | met |
| f_free_mismatch (project row) | sigma/mean at most 0.008 | 0.126 over 30 samples at tt (0.71 to 1.21 GHz, the 1.00 GHz code) | missed, pending |
| fault startup_leg_cut | caught by bias_startup | caught | met |

A lock run of 300 ns took 0.21 to 0.25 CPU seconds per simulated ns (run2, all nine); run2 took 200 s on 8
threads (22.5 CPU minutes). With passives crossed against transistors (`make crossed`, schematic) the
1.00 GHz code runs free at 0.833 GHz (tt, R and C high), 1.082 (tt, low), 1.180 (ss_cold, low) and 0.827
(ff_hot, high), and only the tt corner with R and C low locks: the host cannot yet tell its part's row
(band_process_key in signoff/pending). doc/lock_tt.png is the lock at tt, 1.00 GHz, from `make demo`
(schematic).

Only the typical corner is claimed so far. The corners, the band table's fit, mismatch, the layout of
the ring and the Python model of the loop are not done, and every row they hold is listed in
signoff/pending with its figure and reason; `signoff run` ends SIGNOFF OPEN, not signed off.

## Using it

```
make demo     # the lock at tt, 1.00 GHz, and doc/lock_tt.png (control voltage and phase error)
make test     # what CI runs: pytest, then signoff run on each configuration in signoff/
```

`make bands` remakes design/bands.csv and design/free_running.csv (11 CPU minutes, 1.5 minutes on 8
threads, on the schematic), `make crossed` runs the passives crossed against the transistors (a design
study; it exits non-zero while a crossed corner does not lock), and `make sim BENCH=lock CORNER=tt AT=fref=1.03e9` runs one bench at one corner.

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the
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

The host picks one band code from design/bands.csv for the part's process row, its temperature range and
the reference. It uses the cold code below 25 C and the hot code from 25 C up, changes to hot at 30 C and
back to cold at 20 C, and a change of code while running costs a relock. `make bands` chooses each code by
its worst error over its whole range (cold -40 to 30 C, hot 20 to 85 C) at both supply ends. The lock bench
applies this rule itself and stops with an error where the table has no entry.

The table's process row is the transistors' corner, which the host cannot read from its part, and the
resistors and capacitors that set the free-running frequency move apart from the transistors. A part
with typical transistors and passives at their high end runs free at 0.833 GHz with the tt code for
1.00 GHz, 17 % low, and does not lock (`make crossed`, schematic). Until a production step that counts CLK at a stated code and
temperature stores each part's row, the table serves only parts whose row is known; this is open in
signoff/pending (band_process_key), as is the free-running spread from device mismatch
(f_free_mismatch), which the same per-part step would take up.

## Files

| path | what |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, and the top ip/nunloop.spice |
| benches/ | ngspice decks of the block benches |
| nunloop/ | the measurement and command benches (lock, band_fit, vco_supply, free_run), band table |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| design/ | the band table and free-running frequencies, generated by `make bands` |
| doc/ | the design review table, design failures, run records, plots |
| tests/ | pytest tests of the measurement scripts, their cases and the planted faults |

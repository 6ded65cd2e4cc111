# nunloop datasheet

nunloop is a 1.0 GHz phase-locked clock oscillator for SKY130, built from nfet_01v8 and pfet_01v8 with the
kit's res_high_po resistors and cap_mim_m3_1 capacitors. It locks a three-stage ring of current-steering
amplifier (CSA) inverters to a differential reference at 0.97, 1.00 or 1.03 GHz within 200 ns of power-up,
from one 1.62-1.98 V supply over -40 to 85 C, and drives a CMOS clock into a standard-cell inverter. The loop
is the GaAs MESFET loop of *A Study on the Design of a 20 GHz Phase-Locked Loop Using 0.8 um GaAs MESFETs*
(ch. 3-5), carried to CMOS.

Every figure below names the run that made it. The runs are listed in doc/runs.md. "Extracted" means the
ring (csa_ring) from its layout with capacitance only and every other block on its schematic with its
estimated wire loads: the whole-circuit view of every run up to sig6, though since sig6 every block is drawn
and each is signed off on its own extraction (Layout). "Extracted detector", "extracted V-I" and so on name a
block run on its own extraction. "Schematic" means every block on its schematic with estimated wire loads.
"Model" means the linear loop or the Python model built from block runs.

## Block diagram and operation

```
 REFP/REFN --(MIM coupling)--> pd_gilbert --OUTP/OUTN--> loop_filter --VCP/VCN--> vi_conv --ICTL--> csa_ring
 (100 ohm, 50 ps)                 ^ LOP/LON                                      ^ BAND0/1           | P1 P2 P3
                                  +--------------------------- csa_buf <-----------------------------+
                                                                 +--> CLK (CMOS) --> next-stage inverter
 bias_gen (one reference, start-up leg) --> IPD, IVI, IBUF: detector tail, V-I tail, buffer bias
```

The Gilbert-cell detector multiplies the AC-coupled reference by the ring's own clock (LOP/LON) and gives a
differential output whose mean is proportional to the phase difference near quadrature. The lead-lag filter
passes it to the V-I converter, which turns the differential control voltage into ICTL, the current that the
ring's PMOS cascode master copies into each stage. The ring's frequency follows that current. The band pins
scale the whole of ICTL by fixed ratios, so the host picks one of four frequency ranges before the loop
starts, and the loop then pulls in the remaining offset. The buffer turns the ring's small swing into
complementary CMOS levels for the detector and into CLK for the next stage.

| block | what it is |
|---|---|
| bias_gen | Vgs/R reference (the Vgs of a long NMOS across a res_high_po) with a ratioed NMOS loop and source-degenerated PMOS output units of 50 uA: two on IPD (100 uA), one each on IVI and IBUF. The core's units and the IVI and IBUF units are cascoded, so a supply edge does not reach their drains. A start-up kick pulls the PMOS gate node down until a replica unit senses current, and is off in use. |
| pd_gilbert | two Gilbert cores on shared res_high_po loads (1.3 kohm), REF on the lower pair of one core and LO on the lower pair of the other, 150 uA tail each. One shared 0.85 kohm resistor above both loads sets the output common mode. REF enters through 0.4 pF MIM capacitors, LO through a MIM divider to a similar gate swing. The
detector takes 100 uA of bias, so its gate-bias network charges while the ring starts. |
| loop_filter | R1 of 3.5 kohm in each leg (4.8 kohm with the detector load) and one floating R2-C-R2 branch (1.15 kohm, 2.6 pF, 1.15 kohm); no ripple capacitor, the V-I's input capacitance takes its place |
| vi_conv | source-degenerated NMOS pair (1.95 kohm) folded through a PMOS cascode into an NMOS output mirror at L 0.75. BAND0 adds an output leg (x1.31) and BAND1 drops a diode leg (x1.57), so the four codes scale ICTL by 1/1.31 : 1 : 1.20 : 1.57 from code 0 to code 3, the end steps wider than the middle one. The devices that set the fold source's current are drawn at four times the previous cut's area for matching. 175 fF from the fold node to VSS balances the charge that a supply edge puts through the fold source. |
| csa_ring | wide-swing PMOS cascode master (ICTL is its drain) and three identical stages, each a PMOS cascode source into an NMOS input device and a diode-connected NMOS load. This is the drawn block (layout/csa_ring.tcl). |
| csa_buf | each ring node MIM-coupled into a current-starved inverter self-biased through a poly resistor, then CMOS inverters. LOP/LON come from P1 and CLK from P2. The three front ends run from their own rail, VDDF, 1 kohm and 40 pF of MOS capacitance from VDD, shorted for the first 100 ns or so after a fast power-up. |

The codes step 1.22-1.25, 1.14-1.16 and 1.23-1.24 in frequency from code 0 to code 3 (tt, ss_cold and
ff_hot parts at 30 C, 1.98 V in design/population.csv, bands_run3, extracted). Code 0 is the slowest and
code 3 the fastest, so a fast part (high f_test) takes a low code.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62-1.98 V | the only supply of the IP |
| VSS | ground | 0 V | ground and substrate |
| REFP, REFN | input | differential, 0.4 Vpp a pin, any common mode | reference clock. Each pin drives two on-chip 0.4 pF MIM coupling capacitors into on-chip gate bias resistors. |
| BAND0, BAND1 | input | static CMOS | band code = 2 BAND1 + BAND0, set by the host from the band table before power-up or before a relock |
| CLK | output | CMOS, VSS to VDD | clock to the next stage, sized for a sky130_fd_sc_hd__inv_4 input |

The IP has no enable, power-down or lock-detect pin.

## Operating conditions

| quantity | condition |
|---|---|
| supply | 1.62 to 1.98 V, one rail, unregulated. The benches ramp it from 0 V in 20 ns through 1 ohm (and in 10 us for the bias start-up). |
| temperature | -40 to 85 C |
| reference | 0.97, 1.00 or 1.03 GHz, differential, each pin through a 100 ohm source with 50 ps edges, 0.4 Vpp a pin (0.9 V common mode in the benches), AC-coupled on chip |
| band pins | static CMOS levels, held while the loop runs. The benches drive them from VDD or VSS through 1 kohm. |
| CLK load | a sky130_fd_sc_hd__inv_4 whose output carries 20 fF, on its own supply |

The sign-off corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V,
85 C, R and C low). The ends' worst edges are slow_edge (ss, 1.62 V, -40 C, R and C high: ss_cold's part
and conditions) and fast_edge (ff, 1.98 V, -40 C, R and C low: ff_hot's part at -40 C). The crossed corners put the passives against the transistors: tt_rchi (tt, 1.62 V, -40 C,
R and C high), tt_rclo (tt, 1.62 V, -40 C, R and C low), ss_rclo (ss, 1.98 V, 85 C, R and C low) and ff_rchi
(ff, 1.98 V, -40 C, R and C high), each at its worst edge. The block crossings are ss_cold_rnom (ss, 1.62 V,
-40 C), ff_hot_low (ff, 1.62 V, 85 C), ss_rclo_cold (ss, 1.62 V, -40 C, R and C low), ff_rchi_hot (ff,
1.98 V, 85 C, R and C high), tt_rchi_nom and tt_rclo_nom (tt, 1.80 V, 27 C, R and C high or low).

## Results

Lock time is counted from the start of the supply ramp until the phase error stays within 5 degrees of its
final value. Every code used below is the one the host's rule gives from the part's own production count.
Rows marked stretch are printed and gate nothing.

The whole-circuit rows below (run sig6) simulate the drawn ring from its extraction (capacitance only, its
fingers merged, "extracted") and the other five blocks on their schematics with their estimated wire loads.
The five are drawn too (Layout, below) and signed off on their own extractions, but with all six extracted
the loop fails in several places, so it keeps their schematics (signoff/pending, blocks_in_loop).

- The buffer's LO path stops toggling at ss_cold once its VDDF bypass lets go (runs sig5, lk5). Its LO swing
  also falls at other cold points at 1.62 V, on slow transistors with typical R and C and on typical
  transistors with R and C high, both at -40 C. On the first of these the loop does not lock at 1.00 GHz.
  With the buffer on its schematic LO toggles fully at each of these points.
- Every part counts lower, because the drawn buffer loads the ring nodes (f_test at tt 0.842 against
  0.889 GHz, run nob). The committed table, drawn on the schematics, then fails band_fit and lock for the
  tt part at -40 C, 1.62 V and 1.03 GHz. The ss_cold part falls below the cold table at 1.03 GHz and has no
  code, and a fast mismatch sample counted just above the hot range's step to code 0 at 1.00 GHz does not
  lock at ff with R and C low, 25 C, 1.62 V.
- supply_step fails its 10 deg at tt and ff_hot. With only the V-I back on its schematic it is met, so the
  rise comes from the drawn V-I.

Before the drawn blocks enter the loop, the buffer's front end must be redrawn with LO margin at every cold
point, the band table drawn again on the drawn blocks, and the drawn V-I's supply step brought back within
its row.

| row | limit | figure | run, view | state |
|---|---|---|---|---|
| lock_typical | at most 200 ns, tt | tt: 92.8, 89.0 and 85.5 ns at 0.97, 1.00 and 1.03 GHz | sig6, extracted ring | met |
| lock_time | at most 200 ns, every corner | tt as lock_typical; ss_cold 105.2, 103.0 and 105.9 ns; ff_hot 85.6, 88.0 and 83.5 ns at 0.97, 1.00 and 1.03 GHz | sig6, extracted ring | met |
| band_fit | at most 10 % | 3.04 to 9.07 % over the three corners, -40, 25 and 85 C and 1.62 and 1.98 V; worst ss_cold at 25 C, 1.98 V | sig6, extracted ring | met |
| supply_sensitivity | at most 0.3 | tt 0.134, ss_cold 0.219, ff_hot 0.126, on the 1.00 GHz code | sig6, extracted ring | met |
| pd_offset | -6 to +6 deg, 3 sigma, 30 samples | mean +- 3 sigma from -2.23 to +2.81 deg at tt on the schematic detector; on the extracted detector -0.69 to +4.10 deg (worst ff_hot) over 30 samples at each corner; LO driven as 50 ps edges through 50 ohm (with the buffer's drivers, What is not covered) | sig6, schematic; pdoff1, extracted detector | met |
| power | at most 7 mW, tt | tt 5.86 mW, locked at 1.00 GHz | sig6, extracted ring | met |
| bias_startup | at most 50 ns | tt 36.8, ss_cold 48.6, ff_hot 33.1 ns, worst of the 20 ns and 10 us ramps, outputs loaded by the blocks themselves | sig6, schematic | met |
| vi_headroom | at least 0.1 V | tt 0.398, ss_cold 0.117, ff_hot 0.669 V | sig6, schematic | met |
| lock_mismatch | at most 200 ns, 30 samples, tt, 0.97 GHz | tt 81.5 to 98.0 ns | sig6, extracted ring | met |
| f_free_mismatch | sigma/mean of f_test at most 0.008, 30 samples, tt | tt 0.0145 | sig6, extracted ring | missed, pending |
| supply_step | at most 10 deg for a 50 mV step with a 1 ns edge | tt 5.24, ss_cold 8.15, ff_hot 4.78 deg (50 mV of 20 MHz ripple: 5.16, 14.92, 5.13 deg) | sig6, extracted ring | met |
| duty_cycle (stretch) | 45 to 55 %, 1.00 GHz | tt 48.9, ss_cold 50.7, ff_hot 48.6 % | sig6, extracted ring | met |
| loop_stability | phase margin at least 45 deg, worst reference | tt 52.2, ss_cold 55.5, ff_hot 48.2 deg, the V-I's measured control-to-ring response in the loop | sig6, linear model from block runs (extracted ring); lower on transistors (Loop dynamics) | met |
| natural_frequency (stretch) | 30 to 50 MHz, 1.00 GHz | tt 39.2, ss_cold 36.7, ff_hot 40.4 MHz | sig6, linear model from block runs | met |
| damping (stretch) | 0.5 to 0.9, 1.00 GHz | tt 0.79, ss_cold 0.903, ff_hot 0.67 | sig6, linear model from block runs; lower on transistors (Loop dynamics) | missed at ss_cold (0.88 in sig4) |
| phase_noise (stretch) | at most -95 dBc/Hz at 1 MHz | -124.1 to -124.0 dBc/Hz | sig6, model estimate from .noise | met |
| model_agreement | model lock time within 25 % of the transistors, 1.00 GHz | tt 3.3 %, ss_cold 10.7 % | sig6, model against the extracted-ring lock run | met |

With the passives crossed against the transistors, and at the block crossings:

| row | limit | figure | run, view | state |
|---|---|---|---|---|
| lock_crossed | at most 200 ns | tt_rchi 107.2, 99.0, 103.9 ns; tt_rclo 93.8, 87.0, 85.5 ns; ss_rclo 87.7, 79.0, 82.6 ns; ff_rchi 101.1, 113.0, 92.3 ns at 0.97, 1.00, 1.03 GHz | sig6, extracted ring | met |
| band_fit_crossed | at most 10 % | 3.06 to 13.41 %, worst tt_rchi at 20 C, 1.98 V; 21 of 32 points within 10 % | sig6, extracted ring | missed, pending |
| bias_startup_crossings | at most 50 ns | 35.8 to 45.0 ns over the six crossings (ss_cold_rnom worst), outputs loaded by the blocks themselves | sig6, schematic | met |
| vi_headroom_crossings | at least 0.1 V | ss_cold_rnom 0.1167 V, ss_rclo_cold 0.1172 V | sig6, schematic | met |

At the ends' worst edges (signoff/ends.toml), each sample counted and coded by the host's rule:

| row | limit | figure | run, view | state |
|---|---|---|---|---|
| lock_mismatch_slow | at most 200 ns, every one of 30 samples at slow_edge, 1.03 GHz | 30 of 30 lock, in 99.1 to 123.3 ns | sig6, extracted ring | met |
| lock_mismatch_fast | at most 200 ns, every one of 30 samples at fast_edge, 0.97 GHz | 30 of 30 lock, in 73.2 to 88.7 ns | sig6, extracted ring | met |

Two rows are missed and stand in signoff/pending with their best figures, beside the drawn blocks' place in
the loop (blocks_in_loop).

- **band_fit_crossed, 13.41 % (sig6; 12.62 % in sig4, 11.72 % in sig3).** A crossed part that sits at the
  threshold next to an end code errs by the threshold's window error, which the end codes' wider span
  raised (t01 and t23 16.3 and 15.1 % in the cold range, bands_run3). A third temperature range, a common
  temperature slope, the larger 1.16 step and the end codes' reach were tried.
- **f_free_mismatch, 0.0145 (sig6; 0.0207 in sig4, 0.0302 in sig3).** The V-I's fold side at four times the
  area took ICTL's spread from 3.25 to 1.76 % (scratch mm); drawing the V-I in equal units with dummies took
  f_test's from 2.07 to 1.45 %. The ring's own 1.3 % alone is above the 0.8 % row. Every part is counted, so
  this spread moves the code the host picks; at the ends it sets the reach.
- lock_mismatch_slow, missed in sig4 (27 of 30), is met in sig6: the V-I's units raised ICTL at every code
  by about 1 %, which lifted the three slow samples into code 3's reach of the unchanged table.

## Layout

Each block is drawn by its own short Magic script in layout/ (the kit's device generators, wires placed by
coordinates, no router) and signed off in its own configuration, signoff/BLOCK.toml: DRC in KLayout and in
Magic's full rules, LVS in netgen, and one row on the extracted block with its neighbours as schematics.
Areas are signoff's (CELL.area_um2); the rows' figures are at tt, ss_cold and ff_hot (run sig6).

| block | area | matching as drawn | row on the extracted block |
|---|---|---|---|
| csa_ring | 2173 um2 | the master and the three stages' PMOS sources one common-centroid array with dummies; three identical stage columns; ring tracks of one length | ring_free, supply sensitivity of the ring alone: 0.065, 0.079, 0.075 (at most 0.1) |
| pd_gilbert | 4337 um2 | lower pairs ABBA, quads 1-2-3-4-4-3-2-1, tails and bias diode one row of W20 L1 units between dummies, RL interdigitated between dummy resistors, REF and LO coupling MIMs as mirrored pairs, OUTP and OUTN side by side (18.9 and 19.0 fF) | pd_gain, Kpd at quadrature: 0.222, 0.242, 0.195 V/rad (0.1875 to 0.375) |
| loop_filter | 3362 um2 | R1 and R2 legs as columns side by side between dummy columns, the floating C as two halves turned opposite ways | filter_ac, tau2 / (tau1 + tau2): 0.188, 0.189, 0.188 (0.17 to 0.21); tau1 and tau2 about 5 % above the schematic's from the plates' wiring |
| vi_conv | 6956 um2 | input pair ABBA; output mirror one row of 2.14 um units at L 0.75 (diode 7, diode leg 4, base 19, BAND0 leg 6) with dummies, so the band ratios are ratios of units; IBIAS group of 8 um units at L 2; fold PMOS 10 : 33 units of W 8 in one n-well | vi_gain, ICTL at code 3 over code 1: 1.557, 1.557, 1.554 (1.54 to 1.58) |
| bias_gen | 17628 um2 | the six units as halves in the order A B 1 2 C A2 A2 C 2 1 B A, each unit's centroid at the row's centre; their source resistors side by side between dummies in an n-well on VDD; the core's NMOS ratio A B A between dummies; the start-up sensor's resistor beside its transistors | bias_step, IVI's kick on a 50 mV, 1 ns supply step: 1.36, 1.91, 1.21 % (at most 2) |
| csa_buf | 8011 um2 | three identical front-end columns at one pitch, one on each ring node (each ring node 7.95 to 7.98 fF of wiring, sig6); four MOS capacitors of the VDDF rail below | buffer_duty, CLK's duty with the ring as source: 49.05, 50.70, 48.33 % (48 to 52) |

The six blocks take 42,470 um2 before the top is drawn. Drawing changed three schematics beyond their wire
loads: the V-I's mirrors and fold source became equal units (ICTL at code 1 +1.4 %, vi_match 328.3 uA at
tt), the bias gained a 60 fF MIM from each unit's source to VDD (its drawn n-wells' capacitance held the
sources back on a supply edge) and its PG MIM became four 17.5 um squares, and the buffer's CLK inverter
was trimmed to 3.06/1.64 um. The whole-circuit benches simulate the ring's extraction with its fingers merged
(nunloop/extracted.py): signoff checks the merged netlist against the schematic wherever a configuration
names it, and a lock run gave the same lock time, a final phase within 0.12 deg and the power within 0.04 %
for 40 % of the CPU time (runs run_o and run_m).

## Supply edges

The rail is unregulated, so the supply_step row steps it by 50 mV with a 1 ns edge while the loop is locked
at 1.00 GHz and takes CLK's largest phase move against REF: 4.81 deg at tt, 6.99 at ss_cold and 4.50 at
ff_hot (sig4, extracted ring), against 21.58, 34.41 and 18.17 before the rework (ci_clean6) and 5.57,
9.54 and 6.42 before the V-I's fold was drawn at four times its area (sig3): its PMOS gates hold VBP to
VDD more firmly. Three paths carried the edge
(doc/failures.md, supply_step), and each has its own fix:

- the bias units' drains, which sat on the blocks' NMOS diodes: the core's units and the IVI and IBUF units
  are cascoded, and IVI's step on the edge fell from 4.2 to 1.2 %;
- the V-I's fold source, whose gate VBP lags VDD by the charge of its VSS-side capacitance: 175 fF from the
  fold node XN to VSS takes an opposite charge out of ND's current on the same edge;
- the buffer's front ends, self-biased inverters whose input holds its mean through a 10 ns RC while their
  trip point moves with the rail: they run from VDDF, 1 kohm and 40 pF from VDD, shorted after power-up
  until the loop has locked.

![Supply step](supply_step.png)

CLK's and the ring node P1's phase against REF, ICTL (each leg's drain current summed, and its mean over
each reference cycle) and the IP's supply pin around the step at tt (run sig4, `make edge-plot
RUN=signoff/nunloop` after `make signoff`, extracted ring). ICTL dips on the edge (the fold-node capacitor's
charge), then rises above its level and swings for about 15 ns while the loop acts; CLK leads by about
4 deg in the first 3 ns, lags by 4.8 deg near 227 ns and settles about 1.7 deg later than before the
step, P1 about 5 deg later.

Supply ripple is no row. Under 50 mV of ripple (100 mV peak to peak) while locked at 1.00 GHz, CLK moves by
(run ripple3, `make ripple-sweep`, one run a corner and frequency, extracted ring):

| ripple | 10 MHz | 20 MHz | 30 MHz | 40 MHz | 50 MHz | 70 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|
| tt | 3.00 | 4.95 | 6.79 | 8.05 | 9.34 | 10.87 | 12.19 deg |
| ss_cold | 8.50 | 14.12 | 19.12 | 22.13 | 23.14 | 20.03 | 11.37 deg |
| ff_hot | 2.41 | 5.03 | 7.11 | 8.12 | 8.23 | 7.43 | 6.49 deg |

The worst frequency is 100 MHz at tt (12.19 deg), 50 MHz at ss_cold (23.14 deg) and 50 MHz at ff_hot
(8.23 deg), at and above the loop's natural frequency (36-40 MHz), where the loop's gain no longer holds the
ring's phase (ripple2, before the V-I's rework: 10.39, 28.03 and 11.12 deg at worst). Which path carries the
ripple there was not split by run. Ripple of 30-70 MHz at ss_cold is the case a user beside switching logic
should keep off the rail: 100 mV peak to peak there costs about 0.06 UI.

## Production count and the host's rule

Every part is counted once at production test. The IP is supplied at 1.80 V and 25 C with code 1 on the band
pins and both reference pins parked at one DC level, so the AC-coupled detector sees no signal and the control
sits at mid-range. CLK is counted over a fixed window, 1 us on a tester and 20 cycles after 15 ns of settling
in simulation. The host stores the result, f_test, with the part.

At power-up the host reads the temperature and picks the range, cold below 25 C and hot from 25 C up. While
running it changes to hot at 30 C and back to cold at 20 C. From f_test, the range and the reference, one
lookup in the band table gives the code. A change of code while running costs a relock, since the loop has to
pull in again from the new code's frequency. An f_test outside the table's outer thresholds is an error, and
the host must not guess a code for it. The rule is implemented in nunloop/bands.py, which every bench that
needs a code uses after counting its own part.

## Band table

The table was drawn by `make bands` (nunloop/makebands.py) from a population of 37 simulated parts (run
bands_run3, extracted). The population holds the three sign-off corners, the four crossed corners and ten
mismatch samples each at tt and at both ends' worst edges (ss_cold's and ff_hot's parts), each one call of
the part bench, which counts the part once and runs it free on every code at -40, 20, 30 and 85 C and at
1.62 and 1.98 V. design/bands.csv names its generator and the netlists it was drawn from on its first
line, and design/population.csv keeps every point. Between two codes the threshold sits where a slow part
on the lower code and a fast part on the higher one miss the reference by the same amount. The outer
thresholds are what the end codes reach: the lowest f_test at which code 3 still holds every tabled point
within 10 % with the population's worst f / f_test for code 3, and the highest for code 0. A part counted
beyond them has no code and is a failed part.

The two tables below are printed by `python -m nunloop.bandsheet` from design/bands.csv and
design/population.csv, and are pasted here unchanged.

Thresholds of f_test in GHz, a code's range from its lower bound up to its upper bound. Printed by `python -m nunloop.bandsheet` from design/bands.csv, which `make bands` drew from the netlists bias_gen (schematic), pd_gilbert (schematic), loop_filter (schematic), vi_conv (schematic), csa_ring (extracted), csa_buf (schematic).

| range | reference | code 3 | code 2 | code 1 | code 0 |
|---|---|---|---|---|---|
| cold | 0.97 GHz | 0.6625 to 0.7689 | 0.7689 to 0.9214 | 0.9214 to 1.0838 | 1.0838 to 1.2308 |
| cold | 1.00 GHz | 0.6829 to 0.7926 | 0.7926 to 0.9499 | 0.9499 to 1.1173 | 1.1173 to 1.2689 |
| cold | 1.03 GHz | 0.7034 to 0.8164 | 0.8164 to 0.9784 | 0.9784 to 1.1509 | 1.1509 to 1.3069 |
| hot | 0.97 GHz | 0.6349 to 0.7539 | 0.7539 to 0.9014 | 0.9014 to 1.0686 | 1.0686 to 1.2755 |
| hot | 1.00 GHz | 0.6546 to 0.7772 | 0.7772 to 0.9293 | 0.9293 to 1.1017 | 1.1017 to 1.3149 |
| hot | 1.03 GHz | 0.6742 to 0.8005 | 0.8005 to 0.9571 | 0.9571 to 1.1347 | 1.1347 to 1.3544 |

Code at power-up (worst free-running error over 1.62 and 1.98 V at that temperature). Printed by `python -m nunloop.bandsheet` from design/bands.csv and design/population.csv.

| part | f_test (GHz) | -40 C, 0.97 GHz | -40 C, 1.00 GHz | -40 C, 1.03 GHz | 85 C, 0.97 GHz | 85 C, 1.00 GHz | 85 C, 1.03 GHz |
|---|---|---|---|---|---|---|---|
| tt | 0.87723 | 2 (1.6 %) | 2 (3.9 %) | 2 (6.7 %) | 2 (6.2 %) | 2 (3.0 %) | 2 (1.5 %) |
| ss_cold | 0.72104 | 3 (4.6 %) | 3 (1.4 %) | 3 (4.0 %) | 3 (7.7 %) | 3 (4.5 %) | 3 (1.4 %) |
| ff_hot | 1.16750 | 0 (3.0 %) | 0 (5.9 %) | 0 (8.6 %) | 0 (3.0 %) | 0 (5.9 %) | 0 (8.7 %) |
| tt_rchi | 0.75296 | 3 (9.2 %) | 3 (6.0 %) | 3 (2.9 %) | 3 (12.6 %) | 3 (9.2 %) | 3 (6.1 %) |
| tt_rclo | 1.05900 | 1 (5.7 %) | 1 (2.5 %) | 1 (3.4 %) | 1 (12.3 %) | 1 (8.9 %) | 1 (5.7 %) |
| ss_rclo | 1.01630 | 1 (2.3 %) | 1 (5.3 %) | 1 (8.0 %) | 1 (7.4 %) | 1 (4.2 %) | 1 (1.2 %) |
| ff_rchi | 0.84563 | 2 (2.3 %) | 2 (3.8 %) | 2 (6.6 %) | 2 (2.8 %) | 2 (5.7 %) | 2 (8.5 %) |

In the second table a part is named by its corner: ss_cold is ss transistors with R and C high, ff_hot ff
with R and C low, and the crossed parts are as in Operating conditions, each counted at the count's own
25 C and 1.80 V. The code holds across the supply range. The errors come from the free-running runs of
bands_run3 (extracted), reference parked, so they include no loop action. tt_rchi at 85 C and 0.97 GHz
(f_test 0.7530 GHz, at the hot range's t23 of 0.7539 GHz) and tt_rclo at 85 C and 0.97 GHz are the
band_fit_crossed misses.

## Yield at the ends

In the middle of the table a part's mismatch is absorbed, since the part is counted with it. At the ends
there is no further code, so every part at each end's worst edge must still be served by code 3 (slow) or
code 0 (fast). `make bands` prints each end's reach as an inequality, the nominal part's free-running error
at its worst edge plus 3 sigma of f_test over that end's samples (bands_run3, extracted):

| end | worst edge | nominal part, code, error | 3 sigma of f_test | reach against 10 % | the end code's reach in f_test |
|---|---|---|---|---|---|
| slow | ss, R and C high, -40 C, 1.62 V, 1.03 GHz | ss_cold, code 3, 4.03 % low | 6.20 % (10 samples) | 10.24 %, not met | down to 0.7034 GHz (cold range) |
| fast | ff, R and C low, -40 C, 1.98 V, 0.97 GHz | ff_hot, code 0, 1.00 % high | 5.37 % (10 samples) | 6.37 %, met | up to 1.2308 GHz (cold range) |

The rows lock_mismatch_slow and lock_mismatch_fast lock 30 seeded samples from power-up at each edge (sig4,
above): 27 of 30 at the slow edge and 30 of 30 at the fast edge. `make ends` records the free-running error
of every sample at its edge, over the three references on the codes the host gives it (run ends1,
extracted, 30 samples each):

| edge | samples outside the table | f_test sigma / mean | worst error of a coded sample |
|---|---|---|---|
| slow_edge | 3 of 30 (no code) | 2.23 % | 6.67 % (sample 30) |
| fast_edge | 0 of 30 | 1.85 % | 12.78 % (sample 14, f_test 1.1500 GHz, on code 1 at 1.03 GHz) |

Six fast-edge samples err more than 10 % at 1.03 GHz: counted between 1.129 and 1.150 GHz, just below the
cold range's t01 of 1.1509 GHz at 1.03 GHz, they take code 1, whose window at -40 C and 1.98 V runs high.
That is the threshold's window error (16.3 % at t01 in the cold range), which no row at the fast edge
judges, since lock_mismatch_fast runs at 0.97 GHz where these parts take code 0; it is the same cause as
band_fit_crossed's miss.

How the ends were won (doc/failures.md, Yield at the ends): the end codes' span widened (code 0 about 7 %
slower and code 3 about 6 % faster, codes 1 and 2 unchanged), and the devices that set the V-I's fold
current drawn at four times their area, which took f_test's sigma / mean from 3.0 to 2.1 % at tt. The
output mirror at L 0.75 paid back the phase margin the larger fold took. Before them (run e0, on the
previous table), 9 slow and 8 fast samples of 30 had no code.

## Loop dynamics

The loop is type I. The detector gain Kpd and the VCO gain Kvco form the loop gain K = Kpd Kvco, and the
filter is

F(s) = (1 + s tau2) / (1 + s (tau1 + tau2)),

with tau1 = (RL + R1) 2C = 25 ns and tau2 = R2 2C = 6 ns by design (2C is the half-circuit value of the
floating 2.6 pF). There is no ripple capacitor: the V-I's input capacitance leaves a pole near 3 GHz. The loop
was first designed for K near 2 pi 250 MHz, tau1 20 ns and tau2 5 ns, which gives wn = sqrt(K / (tau1 +
tau2)) near 2 pi 40 MHz and zeta = (wn / 2)(tau2 + 1/K) near 0.7; the filter was then lengthened and its ripple
capacitor removed, for the phase margin once the V-I's measured response was in the loop (below). A multiplier locks at quadrature, and the static phase error is (w_ref - w_free) / K in
radians, so a 10 % offset at 1.00 GHz costs about 20 deg. There is no frequency detector, so the band table
must bring the free-running frequency within the loop's pull-in range.

The loop bench (nunloop/loopbench.py) measures each corner's blocks on their own: the detector's mean
output against the lag of LO behind REF from 0 to 180 deg, the free-running frequency of every code against
the differential control from -0.4 to +0.4 V, the filter's AC response from the detector's load resistors
into the V-I (fitted to F(s) with the ripple pole), the V-I's control-to-ring AC response, and .noise. At
each reference it takes the code the host's rule gives, finds the control and phase at which the loop
settles, and reads Kpd and Kvco there. These are the figures of run sig6 (extracted ring, every other block
on its schematic):

| corner | tau1, tau2, ripple pole | K / 2 pi at 0.97, 1.00, 1.03 GHz | phase margin (worst) | fn, zeta at 1.00 GHz | K / 2 pi, codes 0 to 3 (mid control) |
|---|---|---|---|---|---|
| tt | 25.2 ns, 5.91 ns, 3.0 GHz | 300, 300, 287 MHz (code 2) | 52.2 deg | 39.2 MHz, 0.79 | 212, 263, 300, 374 MHz |
| ss_cold | 31.1 ns, 7.35 ns, 2.6 GHz | 325, 325, 305 MHz (code 3) | 55.5 deg | 36.7 MHz, 0.90 | 199, 227, 264, 325 MHz |
| ff_hot | 19.7 ns, 4.60 ns, 3.4 GHz | 250, 250, 250 MHz (code 0) | 48.2 deg | 40.4 MHz, 0.67 | 255, 315, 358, 439 MHz |

Against sig4 the V-I drawn in equal units raised K on code 3 by about 3 % at tt and 1 % at ss_cold, where
the damping rose from 0.88 to 0.903, above the stretch row's 0.9; the phase margin did not move.

The VCO curves give Kvco at DC only; between the control and the ring's stages lie the V-I's output-mirror
pole at ND and the ring master's node. The loop bench now also runs the V-I's control-to-ICTL AC response
(100 kHz to 3 GHz, biased by bias_gen and loaded by the ring, at each code in use) and multiplies the
ring's stages' current, normalised to its low-frequency value, into the open loop; fn and zeta stay those of
K and the filter. With the first filter (tau1 21.8, tau2 5.12 ns at tt, a 0.25 pF ripple capacitor) the
phase margin fell from 59.2 (tt), 60.4 (ss_cold) and 56.3 deg (ff_hot) (run lv0, without the response) to
41.4, 43.6 and 39.3 deg (run lv1): the response is 3 dB down near 330-340 MHz and lags 17-18 deg at the
60 MHz crossover, of which the pin current alone (ND's pole) gives 12-13 deg and the ring master and the
stages' cascodes the rest. The supply-edge rework's 175 fF on the fold node adds some 3 deg. The filter was
therefore reworked (doc/failures.md, Whole loop): no ripple capacitor, R2 1.15 kohm, R1 3.5 kohm, C 2.6 pF.
The fold drawn at four times its area for matching (Yield at the ends) cost 0.65 deg at ff_hot, and the
output mirror at L 0.75, with 56 % of ND's gate, gave back 3.2 deg. In sig4 the response lags 18.5 (tt),
17.5 (ss_cold) and 15.8 deg (ff_hot) at the 64.4, 62.5 and 56.0 MHz crossover at 1.00 GHz (3 dB down at
344, 357 and 341 MHz) and the margin is 52.1, 55.5 and 48.2 deg. ff_hot (R and C
low, the zero highest) sets the margin and ss_cold (R and C high) the damping, which the specification caps
at 0.9; a larger zero time constant raises both. These figures come from the model built on block runs of
the schematic blocks with the extracted ring.

K moves by a factor of 2.5 over every corner and code (173 to 427 MHz), and 1.3 over the codes that
the host actually picks (sig4). The Python model (nunloop/model.py) integrates the phase equation with the
measured detector curve and VCO curve, the lead-lag filter and the ripple pole as state equations, and
slips cycles where the phase runs through them. At each corner's lowest K (code 0) and from a free-running
frequency 10 % below or above the reference, from eight starting phases, it locks within 38.0 ns (tt),
34.3 ns (ss_cold) and 42.1 ns (ff_hot) of the ring's start (`make model-study`, run model_study4, model).

The phase margin, fn and zeta above are the linear model's figures. On transistors a step of the
reference's phase overshoots more than a loop with 45 deg of margin does, at CLK and at LO's phase at the
detector alike, so the transistor loop's margin and damping are lower than these. The linear loop leaves
out lag that the transistor loop has. The step settles, so the loop is stable.

### Phase noise and reference spur

The phase noise is an estimate from .noise, since ngspice has no periodic noise analysis and its devices
are silent in transient. It has three parts, each taken as a noise at the control and through the VCO gain
to phase, and shaped by the closed loop, S_phi = (Kvco / f)^2 S_v / |1 + L(f)|^2:

- the control path: the detector (LO held in one state, REF parked), the filter and the V-I's input, from
  .noise at the control;
- the V-I with its bias and the ring master, from .noise at ICTL referred back to the control;
- the ring's own devices, from the differential-ring expression of *Jitter and Phase Noise in Ring
  Oscillators* (Hajimiri, Limotyrakis and Lee), L = (8 / 3 eta) N (kT / P) (VDD / Vchar + VDD / (I R))
  (f0 / f)^2 with N = 3, eta = 0.75, P the three stages' current at VDD and both characteristic voltages
  taken as half the measured ring swing. At 1 MHz it gives -97.3 (tt), -99.3 (ss_cold) and -95.2 dBc/Hz
  (ff_hot) free-running.

| offset | 0.1 MHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|
| tt | -118.0 | -123.9 | -120.3 | -118.7 dBc/Hz |
| ss_cold | -117.6 | -123.9 | -119.5 | -119.6 dBc/Hz |
| ff_hot | -118.3 | -124.0 | -121.4 | -120.1 dBc/Hz |

(run model_study4, model from .noise; the ring's share at 1 MHz is -146.8, -148.7 and -142.8 dBc/Hz
closed-loop). The V-I and its bias dominate at every offset, and the estimate peaks
near the loop's natural frequency. The reference's own noise is not included. Without its ripple capacitor
the filter passes more of the detector's ripple: the control carries 135.3 mV peak to peak at twice the
reference at tt and 124.9 mV at ss_cold over the last 40 cycles of the lock run (31.1 and 23.6 mV with
the capacitor, model_study2). Taken through the VCO's DC gain by narrow-band FM that is a spur at 2 f_ref of
-33.1 dBc (tt) and -33.5 dBc (ss_cold) (run model_study4, model from the extracted lock run). In
model_study3, before the fold's and the output mirror's rework, the V-I and the ring master passed 2 GHz
37.6 dB (tt) and 37.8 dB (ss_cold) below DC, so the estimate through that response was near -71 dBc; it
was not measured again on the reworked V-I, and no run measures the spur on CLK itself.

## Power and start-up

The IP draws 5.85 mW at tt while locked at 1.00 GHz, the load inverter excluded (sig4,
extracted). The power row runs at tt only; the lock runs of lk7 (extracted) gave 5.01-5.27 mW at ss_cold and
6.39-6.69 mW at ff_hot over the three references.

The bias reference and the blocks' bias networks settle within 5 % (current and voltage of each output, the
outputs loaded by the blocks themselves) in 35.6 ns at tt, 47.8 ns at ss_cold and
29.9 ns at ff_hot after the supply reaches 90 %, the worst of a 20 ns and a 10 us ramp
(sig4, schematic). The cascoded bias units made it about 5 ns slower than before (30.3, 43.1 and 24.3 ns in
ci_clean6). Lock from power-up is counted from the start of a 20 ns supply ramp and is the
lock_time row above. In the model bench's lock runs at 1.00 GHz the ring runs at the frequency its control
gives from 62 ns at tt and 93 ns at ss_cold, and the loop then locks in 26 and 14 ns (sig4, extracted).
The V-I's fold at four times its area put about four times the gate on VBP, so the ring reaches its
frequency 13 ns (tt) and 26 ns (ss_cold) later than in sig3 (49 and 67 ns). The buffer's rail is shorted through its bypass until about 120 ns after a fast ramp; after it
lets go, VDDF settles 85-180 mV below VDD through its 40 ns RC, which moves the locked CLK by 0.2 (ss_cold)
to 2 deg (tt) (scratch v9 with the bypass held on, against sig1; runs f400 for the current).

## Changes from the GaAs loop

The loop keeps the GaAs design's blocks and its type-I lead-lag loop. The circuits change where CMOS offers
a device or a limit that the MESFET process did not.

- **PMOS cascode sources.** The GaAs loop had no complementary device, so it set its currents with NMOS
  self-biased inverted cascode mirrors. Here a wide-swing PMOS cascode master and one matched PMOS cascode
  source per stage set each ring node's current, steered by ICTL. The cascodes' gate comes from a replica
  leg, so the source devices run at the same drain voltage at any supply (ring alone 0.0645 to 0.0749
  supply sensitivity, layout1, extracted).
- **No diode level shifters.** CSA levels match from stage to stage and MOS gates draw no current, so the
  ring needs no shifting. The ring-to-CMOS step is done in the buffer by MIM-coupled self-biased inverters.
- **Detector loads.** The detector uses res_high_po loads joined through one shared common-mode resistor to
  VDD instead of an inverted mirror. It is sized to put the output common mode near VDD - 0.45 V, which
  leaves the V-I room at ss_cold. On this process a single Gilbert core showed 22 deg of offset from its lower-pair port's
  delay (doc/failures.md, schematic), so two cores with the ports swapped share the loads (doc/failures.md).
- **Differential control.** The detector's output stays differential through the filter to the V-I's
  degenerated pair, for supply rejection on an unregulated rail. The V-I output's supply dependence is
  compensated by a resistor from the fold node.
- **Band pins and a production count.** On this process the free-running frequency spreads with process,
  passives, temperature and mismatch, a spread the GaAs loop never had to cover. The V-I carries two band pins with cascaded geometric ratios, and
  each part's production count keys the host's band table.
- **Bias.** One Vgs/R reference with degenerated PMOS outputs and a start-up kick feeds every block, with
  its temperature slope set against the ring's drift (-3.2 % from -40 to 85 C at tt, bias_fin, schematic).
- **Supply.** One 1.8 V supply (1.62 to 1.98 V) replaces the 5 V supply.

## What is not covered

- There is no frequency detector, so capture relies on the band table and the production count. No recorded
  run changes the code while the loop is locked, so the relock time after a range change is not
  characterised.
- The phase noise is an estimate from .noise and a stated ring model, never a transient noise simulation,
  and leaves out the reference's own noise. The spur is estimated from the control ripple by narrow-band FM.
- The loop bench's figures (phase margin, natural frequency, damping) come from the linear loop built on
  each corner's block runs and overstate the transistor loop's margin and damping (Loop dynamics). The
  model's lock time is compared with the transistors at tt and ss_cold only, as the specification asks.
- pd_offset is judged on the schematic detector in sign-off, as the specification asks, and its 30 samples
  on the extracted detector were run once (pdoff1). Both drive LO as 50 ps edges through 50 ohm. With LO
  from the buffer's own CMOS drivers the zero moves later by a few degrees, and the extracted detector's
  +3 sigma end then exceeds 6 deg.
- Every block is drawn and signed off on its own extraction, but the whole-circuit rows simulate only the
  ring extracted. With all six extracted the buffer's LO path fails at cold points at 1.62 V, the
  committed band table no longer fits and supply_step fails at tt and ff_hot (Results,
  signoff/pending, blocks_in_loop). The top is not drawn; its wiring is estimated
  (benches/nunloop_wires.spice).
- band_fit_crossed and f_free_mismatch are missed and listed in signoff/pending; damping (stretch) is
  0.903 at ss_cold against 0.9 (sig6).
- A fast part with its mismatch that is counted just below t01 errs up to 12.8 % at 1.03 GHz on code 1 at
  -40 C and 1.98 V (run ends1); no row judges the fast edge at 1.03 GHz.
- Supply ripple is characterised by `make ripple-sweep` at the three corners, 10 to 100 MHz, and gates nothing.
- Mismatch is sampled at tt (lock_mismatch, f_free_mismatch, pd_offset's 30 samples) and at the ends'
  worst edges (lock_mismatch_slow, lock_mismatch_fast, `make ends`, and the band table's population).

## Plots

![Lock from power-up](lock_transient.png)

Lock from power-up at tt and ss_cold, 1.00 GHz: the phase error of the extracted circuit, edge by edge, with
the model's transient from the ring's start beside it (run model_study4, the model bench's folders, `make
loop-plots RUN=model_study4` after `make model-study`, nunloop/plotloop.py).

![Free-running frequency against control](vco_curves.png)

Free-running frequency against differential control at tt for each code, extracted ring (run model_study4,
`make loop-plots`, nunloop/plotloop.py). The grey lines are the three references.

![Phase noise](phase_noise.png)

Estimated locked phase noise at tt and 1.00 GHz from .noise, its three parts and their sum (run
model_study4, `make loop-plots`, nunloop/plotloop.py).

![csa_ring layout](csa_ring_layout.png)

The drawn ring, 55.6 x 39.0 um (layout1), generated by layout/png.py (`make layout-png`) from the GDS that
layout/csa_ring.tcl builds. The script is unchanged since layout1 (commit c8e2f64), and `make layout-png`
at commit 8d72126 wrote the same picture (run layout_png).

The five blocks drawn since, each generated by layout/png.py (`make layout-png`) from the GDS its script
builds (run png6, at the commit that drew them; areas in Layout):

![pd_gilbert layout](pd_gilbert_layout.png)

![loop_filter layout](loop_filter_layout.png)

![vi_conv layout](vi_conv_layout.png)

![bias_gen layout](bias_gen_layout.png)

![csa_buf layout](csa_buf_layout.png)

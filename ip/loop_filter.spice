* loop_filter: differential lead-lag, R1 per leg, floating R2-C-R2
.subckt loop_filter INP INN OUTP OUTN VSS

* Drawn (layout/loop_filter.tcl): no wire loads here, since its extraction brings them and LVS refuses
* ideal elements; while the whole-circuit decks run it as a schematic they add its estimated ones from
* benches/nunloop_wires.spice.

* With the V-I's measured response in the loop (its ND pole and the ring master's lag, 17-22 deg at the
* crossover), the first cut's ripple cap and its tau2 left 39-44 deg of phase margin. The ripple cap is
* gone: the V-I's input capacitance alone puts the ripple pole near 3.6 GHz, and the 2 GHz detector ripple
* is synchronous with the clock. R2, R1 and C grew for the lead (tau2 and tau1 as fitted at tt: 5.88 and
* 25.1 ns against 5.12 and 21.8, sig3 against lv0), against damping at ss, -40 C (R and C high), which the
* specification holds at 0.9 or less: scratch runs
* rnone, v5, v6, the first full run and the explored scalings of the measured loop (doc/failures.md).

* series R1, 3.5 kohm (detector RL 1.3k + R1 = 4.8k)
XR1P INP OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=13.77
XR1N INN OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=13.77

* zero branch R2, 1.15 kohm a side
XR2P OUTP ZP VSS sky130_fd_pr__res_high_po w=1.41 l=3.6
XR2N OUTN ZN VSS sky130_fd_pr__res_high_po w=1.41 l=3.6

* main C, 2.6 pF floating as two 1.3 pF halves, turned opposite ways (a top plate on each leg)
XCA ZP ZN sky130_fd_pr__cap_mim_m3_1 w=25.46 l=25.46
XCB ZN ZP sky130_fd_pr__cap_mim_m3_1 w=25.46 l=25.46
.ends

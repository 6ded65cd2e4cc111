* csa_buf: ring levels to CMOS through AC-coupled self-biased inverters
.subckt csa_buf VDD VSS P1 P2 P3 IBIAS LOP LON CLK

* The cell is drawn (layout/csa_buf.tcl); its extraction brings the wiring, so it carries no
* estimated wire loads; while the whole-circuit decks run it as a schematic they add its estimated ones
* from benches/nunloop_wires.spice.

* bias: own diode for the 50 uA from bias_gen, PMOS reference for the heads
XBD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 0.8 V at 50 uA
XBM PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 into PMOS diode
XBP PB PB VDDF VDDF sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS reference diode

* the front ends' own rail, VDDF, filtered from VDD: 1 kohm and 40 pF, 40 ns
* The front end's self-biased input holds its mean through a 10 ns RC, and the inverter's trip point
* moves with its rail: a fast VDD step left the input off the trip point until the RC caught up, and
* moved CLK and LO by 13-16 deg (ss, -40 C) in the first cycles, before the loop could act (supply_step
* deck, scratch runs with the front ends on a quiet rail: 7.9 deg at ss, -40 C). Filtered, the rail
* moves slower than the input's RC, so the input follows the trip point. The front ends draw 85 uA
* (ss, -40 C) to 180 uA (ff, 85 C), so the drop is 85-180 mV; the heads still sit near their rail.
XRF VDD VDDF VSS sky130_fd_pr__res_high_po w=2 l=5.5 $ about 1 kohm
XCF1 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ MOS cap, about 10 pF
XCF2 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ MOS cap, about 10 pF
XCF3 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ MOS cap, about 10 pF
XCF4 VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ MOS cap, about 10 pF
* power-up bypass: the 40 ns RC would hold the front ends (and so LO and CLK) some 40 ns behind the
* supply's ramp (first CLK edge at 76 ns against 37-57 ns, tt, -40 C, R and C high, scratch v6). MBY
* shorts the resistor while GBY, held to VSS by its 200 fF and drawn to VDD by 600 kohm (120 ns), is
* below the two inverters' threshold. It lets go after the loop has locked (about 0.7 of the RC after the
* ramp), so the 85-180 mV droop of VDDF through the RC comes after acquisition: let go at 40-60 ns
* (300 kohm) the droop fell into the acquisition and cost a cycle slip at ss, -40 C (lock 108 against
* 91 ns, model agreement 29.7 %; scratch v11 against the first full run). The inverters make the release
* an edge: with GBY on MBY's gate directly, MBY half on through 40-90 ns held the detector's bias node
* 3 ns longer in the bias start-up bench (ss, -40 C: 50.4 against 47.8 ns, v11 and v12). The droop moves
* the locked CLK by 0.2 deg (ss, -40 C) to 2 deg (tt) (v9, bypass held on, against the full run). On a
* slow ramp GBY follows VDD and MBY never conducts; in use a 50 mV step does not reach the threshold.
XMBY VDDF GBZ VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ about 50 ohm on; drawn as eight W5 units
XRBY VDD GBY VSS sky130_fd_pr__res_xhigh_po w=0.35 l=80 $ about 600 kohm; drawn as six L13.34 in series (L 80.04)
XCBY GBY VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF: 120 ns
XIP1 GBN GBY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverters:
XIN1 GBN GBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ GBY's slow rise
XIP2 GBZ GBN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ made one edge
XIN2 GBZ GBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* front ends
* Each ring node is coupled through a MIM cap onto a current-starved inverter whose output feeds its own
* input through a large poly resistor. The resistor holds the input's mean at the output's mean, so the
* output duty cycle is pulled towards trip point over VDD (about 50 %) whatever the ring's level or shape.
* Bottom plates (c1) face the ring node. All three ring nodes get the same front end, so they carry
* equal loads; the one on P3 drives only a copy of the next inverter.
XC1 A1 P1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, 10x the inverter input
XR1 B1 A1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 95 kohm, RC near 10 ns; drawn as seven L14.29 in series (L 100.03)
XH11 H1 PB VDDF VDDF sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ head, 50 uA
XH12 H1 PB VDDF VDDF sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ head, 50 uA
XF11 F1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ foot, 50 uA; the feet drawn as one two-finger device
XF12 F1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ foot, 50 uA
XP1 B1 A1 H1 VDDF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small input, light ring load
XN1 B1 A1 F1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input, light ring load

XC2 A2 P2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as P1 side
XR2 B2 A2 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ as P1 side
XH21 H2 PB VDDF VDDF sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ head, 50 uA
XH22 H2 PB VDDF VDDF sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ head, 50 uA
XF21 F2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ foot, 50 uA
XF22 F2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ foot, 50 uA
XP2 B2 A2 H2 VDDF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as P1 side
XN2 B2 A2 F2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as P1 side

XC3 A3 P3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as P1 side
XR3 B3 A3 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ as P1 side
XH31 H3 PB VDDF VDDF sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ head, 50 uA
XH32 H3 PB VDDF VDDF sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ head, 50 uA
XF31 F3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ foot, 50 uA
XF32 F3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ foot, 50 uA
XP3 B3 A3 H3 VDDF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as P1 side
XN3 B3 A3 F3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as P1 side

* P3 side: a copy of the next inverter, so P3 sees what P1 and P2 see
XPE3 E3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as E1 inverter
XNE3 E3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as E1 inverter

* LO pair from P1: LOP in phase with P1, LON its complement
* The pass gate stands in for one inverter delay, so both outputs see two stages after E1.
XPE1 E1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ ratio sets LOP duty near 50 %
XNE1 E1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ B1 edges are slow, so this ratio sets the duty
XPFP FP E1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fan-out about 3
XNFP FP E1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out about 3
XTN FN VDD E1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, delay matched to FP
XTP FN VSS E1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pass gate, delay matched to FP
XPLP LOP FP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives 15 fF wire and quad gates
XNLP LOP FP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 fF wire and quad gates
XPLN LON FN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as LOP driver
XNLN LON FN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as LOP driver

* CLK from P2: inverted P2
* The ratio was 3.1/1.6 on the schematic buffer. Drawn and extracted, with the ring's schematic as
* source (row buffer_duty of the buffer's own configuration, 48-52 %), at tt, ss_cold, ff_hot:
* 3.1/1.6 gave 48.7, 50.0, 47.9 %; 3.0/1.7 49.5, 51.7, 48.9 %; 3.06/1.64 gives 49.0, 50.7, 48.3 %.
* With the ring extracted as well (a scratch run of the same bench) 3.02/1.68 gave 49.3, 52.5, 48.8 %
* and 3.06/1.64 gives 49.0, 52.1, 48.5 %, ss_cold still above 52 %: the slower extracted ring widens
* the spread, so the ratio sits nearer 3.1/1.6 than the buffer's own row alone would put it.
XPE2 E2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.06 l=0.15 ad=0.887 as=0.887 pd=6.7 ps=6.7 $ gate area as E1 inverter
XNE2 E2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.476 as=0.476 pd=3.86 ps=3.86 $ ratio sets CLK duty near 50 %
XPCK CLK E2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives inv_4 input
XNCK CLK E2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives inv_4 input
.ends csa_buf

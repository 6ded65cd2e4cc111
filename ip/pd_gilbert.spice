* pd_gilbert: Gilbert-cell phase detector, two cores on shared loads with the ports swapped
* OUTP - OUTN rises with the lag of LO behind REF (Kpd > 0): negative with LO in phase, positive
* at 180 deg.
* A switching Gilbert core delays its lower-pair port against its quad port: at each lower-pair
* edge the quad source node moves about 0.3 V, and that charge passes through the quad. Core A
* takes REF on the lower pair and LO on the quad, core B the reverse, each with half the tail,
* so the two delays enter the mean output with opposite signs. Both ports reach both cores
* AC-coupled at the same gate swing (about 0.4 Vpp per pin), lower pairs biased near 1.0 V
* from IBIAS, quads from TOP (VDD - 0.25 V), so the two cores switch alike.
* The cell is drawn (layout/pd_gilbert.tcl), so it carries no estimated wire loads: its extraction
* brings them (signoff/pd_gilbert.toml, sig6: 18.9 fF on each output, 26 to 37 fF on each gate node),
* and while the whole-circuit decks run it as a schematic they add its estimated ones from
* benches/nunloop_wires.spice. Devices are drawn as the units named below; LVS merges them back into
* these instances.
.subckt pd_gilbert VDD VSS REFP REFN LOP LON IBIAS OUTP OUTN

* bias diode under a level shift; IBIAS sits at the lower-pair gate bias (about 1.04 V at tt)
* 3 kohm at 100 uA keeps the tails about 0.3 V above their Vdsat. L 1 holds the 1:2 ratios at
* unequal Vds; the gates (160 um2 in all) are kept small, since IBIAS's 100 uA charges them, and the
* REF and LO gate-bias capacitors below, while the loop starts
XRSH IBIAS GB VSS sky130_fd_pr__res_high_po w=0.69 l=5.8
XMD GB GB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* drawn with the tails as one interdigitated row of W20 L1 units between two dummy units on VSS:
* XMD two units, each tail device one, in the order dummy, T1 T4 D T5 T2 D T6 T3, dummy
* core A tail, 3 x 50 uA (each half the diode)
XMT1 TA GB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2 TA GB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3 TA GB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* core B tail, 3 x 50 uA
XMT4 TB GB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT5 TB GB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT6 TB GB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* REF coupling, 0.4 pF each, 20 kohm gate bias (8 ns); bottom plates (c1) on the pins
* into core A lower pair, bias from IBIAS
XCCP GP REFP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCCN GN REFN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRBP IBIAS GP VSS sky130_fd_pr__res_high_po w=0.35 l=19
XRBN IBIAS GN VSS sky130_fd_pr__res_high_po w=0.35 l=19
* into core B quad, bias from TOP
XCQP GQP REFP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCQN GQN REFN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRQP TOP GQP VSS sky130_fd_pr__res_high_po w=0.35 l=19
XRQN TOP GQN VSS sky130_fd_pr__res_high_po w=0.35 l=19

* LO coupling: 40 fF series over 145 fF shunt, 1.8 V to about 0.39 Vpp, as REF at the gates
* into core B lower pair, bias from IBIAS
XCLP GLP LOP sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCLN GLN LON sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCDP GLP VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCDN GLN VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XRLBP IBIAS GLP VSS sky130_fd_pr__res_high_po w=0.35 l=19
XRLBN IBIAS GLN VSS sky130_fd_pr__res_high_po w=0.35 l=19
* into core A quad, bias from TOP
XCKP GKP LOP sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCKN GKN LON sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCEP GKP VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCEN GKN VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XRKP TOP GKP VSS sky130_fd_pr__res_high_po w=0.35 l=19
XRKN TOP GKN VSS sky130_fd_pr__res_high_po w=0.35 l=19

* core A: REF pair, 2 um2, small drains; drawn as W5 halves in the order XM1 XM2 XM2 XM1
XM1 SA GP TA VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 SB GN TA VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* core A: LO quad, 2 um2; drawn as W4 halves in the order XQ1 XQ2 XQ3 XQ4 XQ4 XQ3 XQ2 XQ1
XQ1 OUTP GKP SA VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ2 OUTN GKN SA VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ3 OUTN GKP SB VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ4 OUTP GKN SB VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* core B: LO pair, as core A REF pair (XM3 XM4 XM4 XM3)
XM3 SC GLP TB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 SD GLN TB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* core B: REF quad, as core A LO quad; OUTP takes REFP.LOP and REFN.LON in both cores
* (drawn XQ5 XQ6 XQ7 XQ8 XQ8 XQ7 XQ6 XQ5)
XQ5 OUTP GQP SC VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ6 OUTN GQN SC VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ7 OUTN GQP SD VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ8 OUTP GQN SD VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads RL 1.3 kohm; RCM 0.85 kohm sets the output CM near VDD - 0.45 V
* RLP and RLN are drawn side by side between two dummy resistors with both heads on VSS, which LVS
* drops; one segment each, since a split would add a head of about 220 ohm
XRLP TOP OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
XRLN TOP OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
XRCM VDD TOP VSS sky130_fd_pr__res_high_po w=2.85 l=6.2

.ends

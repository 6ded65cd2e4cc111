* bias_gen: threshold-difference beta-multiplier reference and cascoded PMOS outputs
.subckt bias_gen VDD VSS IPD IVI IBUF

* core PMOS mirror, wide-swing cascoded
* 25 uA a unit; L 0.25 for a lower Vsg than L 0.5 (ss_cold headroom), cascodes at L 0.15 for the lowest Vt
XMP1 A1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC1 N1 VC A1 A1 sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 A2 PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 PG VC A2 A2 sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* core NMOS: threshold-difference beta multiplier
* diode at L 0.15 (halo: Vt about 0.12 V above L 1), K side at L 1, 4 units
* V(RB) = dVt + Vov1 - Vov2: dVt rises with T about as fast as RB, so I stays flat
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short, high Vt
XMN2A PG N1 NR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, low Vt
XMN2B PG N1 NR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C PG N1 NR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D PG N1 NR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8.8 $ about 2.3 kohm, 50 uA out at tt

* cascode gate: replica diode plus I*RC, main devices at about 0.27 V Vsd
XMP3 DC DC VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRC DC VC VSS sky130_fd_pr__res_high_po w=0.69 l=24.4 $ 12 kohm
XMN3 VC N1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of MN1

* start-up: weak pull-up on S against a copy of the core current; while N1 is low S
* pulls PG and VC down, once the core runs S sits at VSS and both pull-downs are off
XMSU S VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, well under 1 uA
XMSD S N1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP PG S VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC VC S VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 2 x 25 uA units each, same cascode as the core
XMPOA1 OA PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOA2 OA PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOA1 IPD VC OA OA sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOA2 IPD VC OA OA sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOB1 OB PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOB2 OB PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOB1 IVI VC OB OB sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOB2 IVI VC OB OB sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOC1 OC PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOC2 OC PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOC1 IBUF VC OC OC sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOC2 IBUF VC OC OC sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire loads
CW1 A1 VSS 1f
CW2 A2 VSS 1f
CW3 N1 VSS 1f
CW4 PG VSS 1f
CW5 NR VSS 1f
CW6 DC VSS 1f
CW7 VC VSS 1f
CW8 S VSS 1f
CW9 OA VSS 1f
CW10 OB VSS 1f
CW11 OC VSS 1f
.ends

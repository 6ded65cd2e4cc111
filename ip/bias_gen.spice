* bias_gen: threshold-difference beta-multiplier reference and cascoded PMOS outputs
.subckt bias_gen VDD VSS IPD IVI IBUF

* core PMOS mirror, wide-swing cascoded
* 25 uA a unit; L 0.25 for a lower Vsg than L 0.5 (ss_cold headroom)
* cascodes at L 0.5: little DIBL, so the units' Vsd stay equal whatever their drains do
XMP1 A1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC1 N1 VC A1 A1 sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long: supply rejection
XMP2 A2 PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 PG VC A2 A2 sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long: supply rejection

* core NMOS: threshold-difference beta multiplier
* diode at L 0.15 (halo: Vt about 0.12 V above L 1), K side at L 1, 4 units
* V(RB) = dVt + Vov1 - Vov2: dVt rises with T about as fast as RB, so I stays flat
* MN2 is cascoded: its drain sits at about 0.25 V whatever VDD does (1 mV on RB is 2 %)
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short, high Vt
XMN2A D2 N1 NR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, low Vt
XMN2B D2 N1 NR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C D2 N1 NR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D D2 N1 NR VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2 PG NK D2 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, MN2 Vds about 0.2 V
XRB NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.9 $ about 2.1 kohm, 50 uA out at tt

* NMOS cascode gate NK: one unit into a narrow diode, about 0.95 V
XMPK AK PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit
XMCK NK VC AK AK sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as core cascode
XMNK NK NK VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow: Vgs about 0.95 V

* PMOS cascode gate VC: replica diode plus I*RC, main devices at about 0.25 V Vsd
* MN3 copies MN1, so VC falls with the core current (a copy of MNK held VC up in a starved state)
XMP3 DC DC VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of cascodes
XRC DC VC VSS sky130_fd_pr__res_high_po w=0.69 l=24.4 $ 12 kohm
XMN3 VC N1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of MN1
XRV VC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 95 kohm: VC low with no core current

* start-up: weak pull-up on S against a copy of the core current; while N1 is low S
* pulls PG and VC down, once the core runs S sits at VSS and both pull-downs are off
* MSD is a third of MN1 (same L): it lets go only once MN1 carries real current
XMSU S VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, well under 1 uA
XMSD S N1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/3 of MN1: lets go only with real core current
XMSP PG S VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC VC S VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 2 x 25 uA units each, same cascode as the core
XMPOA1 OA PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOA2 OA PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOA1 IPD VC OA OA sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOA2 IPD VC OA OA sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOB1 OB PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOB2 OB PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOB1 IVI VC OB OB sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOB2 IVI VC OB OB sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOC1 OC PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPOC2 OC PG VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOC1 IBUF VC OC OC sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCOC2 IBUF VC OC OC sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
CW12 D2 VSS 1f
CW13 AK VSS 1f
CW14 NK VSS 1f
.ends

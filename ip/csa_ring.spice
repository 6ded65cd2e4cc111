* csa_ring: three-stage current-steering ring with its PMOS cascode master
.subckt csa_ring VDD VSS ICTL P1 P2 P3

* The cell is drawn (layout/csa_ring.tcl) and every bench simulates its extraction, so it carries no
* estimated wire loads. The drawn ring nodes carry about 35 fF of wiring each.

* master: wide-swing cascode diode, ICTL is its drain and the source devices' gate
* the cascodes' gate G2 sits one cascode Vsg plus I*RG below VDD, so every source device runs at
* Vsd = I*RG whatever its drain does: the master and the stages match at any supply
* each cascode's body is its own source (own well): ring alone with ICTL held, supply
* sensitivity 0.08 against 0.10 with the bodies at VDD
XMM1 XM ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ low Vsg, ICTL above 0.4 V at ss 1.62 V
XMM2 ICTL G2 XM XM sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ long cascode, own well

* cascode gate: a 1:10 copy of the master current through a 1:10 replica of the cascode and RG
XGB G2B ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:10 copy, 30 uA
XGN1 G2B G2B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide: G2 near 0.1 V at 1.62 V
XGN2 G2 G2B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:1 sink, low Vdsat
XGP ZG ZG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:10 replica of the cascode
XRG ZG G2 VSS sky130_fd_pr__res_high_po w=0.69 l=17 $ about 8 kohm: source devices at about 0.25 V Vsd
* gate nodes held to VDD, so a fast supply step leaves every Vsg alone
XCI ICTL VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF; bottom plate on VDD
XCG G2 VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF; bottom plate on VDD

* stage 1: P3 in, P1 out
XS11 X1 ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1:1 with master
XS12 P1 G2 X1 X1 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as master cascode
XIN1 P1 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8 ad=7.25 as=9.06 pd=52.3 ps=65.4 $ 4x load; gate C sets 1 GHz
XLD1 P1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ high level about 0.82 V at 300 uA

* stage 2: P1 in, P2 out
XS21 X2 ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1:1 with master
XS22 P2 G2 X2 X2 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as master cascode
XIN2 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8 ad=7.25 as=9.06 pd=52.3 ps=65.4 $ as stage 1
XLD2 P2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as stage 1

* stage 3: P2 in, P3 out
XS31 X3 ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1:1 with master
XS32 P3 G2 X3 X3 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as master cascode
XIN3 P3 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8 ad=7.25 as=9.06 pd=52.3 ps=65.4 $ as stage 1
XLD3 P3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as stage 1

.ends csa_ring

* csa_ring: three-stage current-steering ring with its PMOS cascode master
.subckt csa_ring VDD VSS ICTL P1 P2 P3

* CP1-CP3 stand for the drawn ring's node loads (cascode drain, the next gate's wiring and the buffer
* tap, about 20 fF a node); the ring current and the band legs are sized against them. Extraction
* replaces them once the ring is drawn.

* master: wide-swing cascode diode, ICTL is its drain and the source devices' gate
* the cascodes' gate G2 sits one cascode Vsg plus I*RG below VDD, so every source device runs at
* Vsd = I*RG whatever its drain does: the master and the stages match at any supply
* each cascode's body is its own source (own well): ring alone with ICTL held, supply
* sensitivity 0.08 against 0.10 with the bodies at VDD
XMM1 XM ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ low Vsg, ICTL above 0.4 V at ss 1.62 V
XMM2 ICTL G2 XM XM sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ long cascode, own well
CXM XM VSS 1f
CWM XM VSS 10f $ cascode's own n-well, estimate

* cascode gate: a 1:10 copy of the master current through a 1:10 replica of the cascode and RG
XGB G2B ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:10 copy, 30 uA
XGN1 G2B G2B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide: G2 near 0.1 V at 1.62 V
XGN2 G2 G2B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:1 sink, low Vdsat
XGP ZG ZG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:10 replica of the cascode
XRG ZG G2 VSS sky130_fd_pr__res_high_po w=0.69 l=17 $ about 8 kohm: source devices at about 0.25 V Vsd
* gate nodes held to VDD, so a fast supply step leaves every Vsg alone
XCI ICTL VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF; bottom plate on VDD
XCG G2 VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF; bottom plate on VDD
CG2B G2B VSS 1f
CG2 G2 VSS 1f
CZG ZG VSS 1f

* stage 1: P3 in, P1 out
XS11 X1 ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 1:1 with master
XS12 P1 G2 X1 X1 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as master cascode
XIN1 P1 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ 4x load; gate C sets 1 GHz
XLD1 P1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ high level about 0.82 V at 300 uA
CX1 X1 VSS 1f
CW1 X1 VSS 10f $ cascode's own n-well, estimate
CP1 P1 VSS 20f $ layout estimate

* stage 2: P1 in, P2 out
XS21 X2 ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 1:1 with master
XS22 P2 G2 X2 X2 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as master cascode
XIN2 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ as stage 1
XLD2 P2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as stage 1
CX2 X2 VSS 1f
CW2 X2 VSS 10f $ cascode's own n-well, estimate
CP2 P2 VSS 20f $ layout estimate

* stage 3: P2 in, P3 out
XS31 X3 ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 1:1 with master
XS32 P3 G2 X3 X3 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as master cascode
XIN3 P3 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ as stage 1
XLD3 P3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as stage 1
CX3 X3 VSS 1f
CW3 X3 VSS 10f $ cascode's own n-well, estimate
CP3 P3 VSS 20f $ layout estimate

.ends csa_ring

* csa_ring: three-stage current-steering ring with its PMOS cascode master
.subckt csa_ring VDD VSS ICTL P1 P2 P3

* CP1-CP3 are first estimates of the drawn ring's node loads. Before the ring current and the band legs
* are sized for the drawn ring, raise them until they give the slowdown expected from layout, then
* replace them with the extracted parasitics: 45 fF more on each node makes the ring 23 % slower, which
* leaves ss_cold's top code 11 % under 1.03 GHz.

* master: wide-swing cascode diode, ICTL is its drain and the source devices' gate
* the cascodes' gate G2 sits one cascode Vsg plus I*RG below VDD, so every source device runs at
* Vsd = I*RG whatever its drain does: the master and the stages match at any supply
* each cascode's body is its own source (own well): ring alone with ICTL held, supply
* sensitivity 0.08 against 0.10 with the bodies at VDD
XMM1 XM ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ low Vsg, ICTL above 0.4 V at ss 1.62 V
XMM2 ICTL G2 XM XM sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ long cascode, own well
CXM XM VSS 1f
CWM XM VSS 10f $ cascode's own n-well, estimate

* cascode gate: a 1:10 copy of the master current through a 1:10 replica of the cascode and RG
XGB G2B ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:10 copy, 30 uA
XGN1 G2B G2B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide: G2 near 0.1 V at 1.62 V
XGN2 G2 G2B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:1 sink, low Vdsat
XGP ZG ZG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:10 replica of the cascode
XRG ZG G2 VSS sky130_fd_pr__res_high_po w=0.69 l=17 $ about 8 kohm: source devices at about 0.25 V Vsd
CG2B G2B VSS 1f
CG2 G2 VSS 1f
CZG ZG VSS 1f

* stage 1: P3 in, P1 out
XS11 X1 ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1:1 with master
XS12 P1 G2 X1 X1 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as master cascode
XIN1 P1 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ 4x load; gate C sets 1 GHz
XLD1 P1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ high level about 0.82 V at 300 uA
CX1 X1 VSS 1f
CW1 X1 VSS 10f $ cascode's own n-well, estimate
CP1 P1 VSS 3f

* stage 2: P1 in, P2 out
XS21 X2 ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1:1 with master
XS22 P2 G2 X2 X2 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as master cascode
XIN2 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ as stage 1
XLD2 P2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as stage 1
CX2 X2 VSS 1f
CW2 X2 VSS 10f $ cascode's own n-well, estimate
CP2 P2 VSS 3f

* stage 3: P2 in, P3 out
XS31 X3 ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1:1 with master
XS32 P3 G2 X3 X3 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as master cascode
XIN3 P3 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.88 pd=51.16 ps=76.74 $ as stage 1
XLD3 P3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as stage 1
CX3 X3 VSS 1f
CW3 X3 VSS 10f $ cascode's own n-well, estimate
CP3 P3 VSS 3f

* dummy load on P3
* csa_buf hangs one AC-coupled self-biased inverter on P1 and one on P2, so P3 carries a copy of that input
* network: the same coupling cap, feedback resistor, input pair and next inverter, plus the 5 fF of top-level
* wire that P1 and P2 carry to csa_buf. The starving devices are held fully on here, since the ring has no
* buffer bias, and the copy draws about 50 uA.
XCD AD P3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as csa_buf coupling cap
XRD BD AD VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ as csa_buf feedback
XHD1 HD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ head, held on
XHD2 HD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ head, held on
XFD1 FD VDD VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ foot, held on
XFD2 FD VDD VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ foot, held on
XPD BD AD HD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as csa_buf input
XND BD AD FD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as csa_buf input
XPE ED BD VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as csa_buf next inverter
XNE ED BD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as csa_buf next inverter
CAD AD VSS 1f
CBD BD VSS 1f
CHD HD VSS 1f
CFD FD VSS 1f
CED ED VSS 1f
CPW P3 VSS 5f $ top wire that P1 and P2 carry to csa_buf
.ends csa_ring

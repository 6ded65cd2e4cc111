* pd_gilbert: Gilbert-cell phase detector
* OUTP - OUTN rises with the lag of LO behind REF (Kpd > 0): negative with LO in phase, positive
* at 180 deg. The schematic's zero sits about 12 deg past quadrature at tt (charge of the quad
* source nodes at REF edges), which is still open.
.subckt pd_gilbert VDD VSS REFP REFN LOP LON IBIAS OUTP OUTN

* bias diode under a level shift; IBIAS sits at the REF gate bias (about 0.99 V at tt)
* 6 kohm keeps the tail about 0.3 V above its Vdsat; L 2 for the 1:6 ratio at unequal Vds
XRSH IBIAS GB VSS sky130_fd_pr__res_high_po w=0.69 l=11.6
XMD GB GB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail 6 x 50 uA
XMT1 TAIL GB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT2 TAIL GB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT3 TAIL GB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT4 TAIL GB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT5 TAIL GB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT6 TAIL GB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* REF coupling, 0.4 pF each, and 20 kohm gate bias (8 ns)
XCCP REFP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCCN REFN GN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRBP IBIAS GP VSS sky130_fd_pr__res_high_po w=0.35 l=19
XRBN IBIAS GN VSS sky130_fd_pr__res_high_po w=0.35 l=19

* REF pair, 2 um2; small drains, since their charge at REF edges moves the zero
XM1 SA GP TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 SB GN TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LO quad, 2 um2, Vgs about 0.9 V at 0.3 mA
XQ1 OUTP LOP SA VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ2 OUTN LON SA VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ3 OUTN LOP SB VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ4 OUTP LON SB VSS sky130_fd_pr__nfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads RL 1.3 kohm; RCM 0.85 kohm sets the output CM near VDD - 0.45 V
XRLP TOP OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
XRLN TOP OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
XRCM VDD TOP VSS sky130_fd_pr__res_high_po w=2.85 l=6.2

* wire loads
CW1 GB VSS 1f
CW2 TAIL VSS 1f
CW3 GP VSS 1f
CW4 GN VSS 1f
CW5 SA VSS 1f
CW6 SB VSS 1f
CW7 TOP VSS 1f
.ends

* cell, extracted by Magic
.subckt cell VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=0.5 ps=3.0 w=4 l=0.5
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=2.0 pd=8.0 as=0.25 ps=2.5 w=4 l=0.5
X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=1.0 ps=6.0 w=4 l=0.5
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=1.0 ps=6.0 w=2 l=0.5
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=3.0 pd=9.0 as=1.0 ps=3.0 w=4 l=0.5
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=4 l=0.5
X6 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=1.0 pd=6.0 as=1.0 ps=6.0 w=4 l=0.5
X7 A Y VSS sky130_fd_pr__res_high_po_0p35 l=10
X8 A VDD sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 A Y 1.5e-16
.ends cell

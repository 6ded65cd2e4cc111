* loop_filter: differential lead-lag, R1 per leg, floating R2-C-R2 and ripple cap
.subckt loop_filter INP INN OUTP OUTN VSS

* series R1, 2.7 kohm (detector RL 1.3k + R1 = 4k)
XR1P INP OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=10.50
XR1N INN OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=10.50

* zero branch R2, 1 kohm a side
XR2P OUTP ZP VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
XR2N OUTN ZN VSS sky130_fd_pr__res_high_po w=1.41 l=3.13

* main C, 2.5 pF floating as two 1.25 pF halves, turned opposite ways
XCA ZP ZN sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCB ZN ZP sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* ripple cap, 0.25 pF floating (C/10), split the same way
XCRA OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCRB OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* wire loads
CWZP ZP VSS 1f
CWZN ZN VSS 1f
.ends

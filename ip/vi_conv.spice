* vi_conv: degenerated NMOS pair, folded cascode, switched NMOS output legs
.subckt vi_conv VDD VSS VCP VCN BAND0 BAND1 IBIAS ICTL

* bias diode, 50 uA in, 12.5 uA per 4 um
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* NMOS cascode gate NK, about 1.0 V: 12.5 uA sink into a PMOS diode, copied into a narrow diode
XMBK VPK IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12.5 uA, uncascoded: no off state
XMPK VPK VPK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
XMPK2 NK VPK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
XMNK NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow: Vgs about 1.0 V

* split tails, 37.5 uA each
XMT1 SP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMT2 SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* input pair, VCP side drains to VDD
XM1 VDD VCP SP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 XN VCN SN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* degeneration, 3.9 kohm: 0.45 mA/V at ICTL with the 4x output
XRD SP SN VSS sky130_fd_pr__res_high_po w=1.41 l=15.9

* PMOS source bias, 37.5 uA, cascoded: VBP follows VDD, the sink's drain does not
XMKP VBP NK KBP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, MBP Vds about 0.25 V
XMBP KBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* fold source, 3.5x: 112 uA at its 0.45 V drop (MBP at low Vds gives a little less)
XMPS XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=70.8 l=0.5 nf=12 ad=10.266 as=11.977 pd=74.28 ps=86.66

* cascode bias, 25 uA: 0.45 V across RB (18 kohm) sets the fold source's drop
XMBC VBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRB VDD XB VSS sky130_fd_pr__res_high_po w=0.69 l=37.6
XMCB VBC VBC XB XB sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* fold cascode, MCB's density at 75 uA; short L for low Vsg
XMC ND VBC XN XN sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* output mirror diode, 75 uA at mid control (37..112), dummy switch
XMND ND ND NSD VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMSD NSD VDD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* base leg, 0.82 x 4; switches as wide as their legs, a few mV
XMO0 ICTL ND NS0 VSS sky130_fd_pr__nfet_01v8 w=26.24 l=1 nf=8 ad=3.805 as=4.756 pd=28.36 ps=35.46
XMS0 NS0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=26.24 l=0.15 nf=8 ad=3.805 as=4.756 pd=28.36 ps=35.46

* BAND0 leg, 0.18 x 4
XMO1 ICTL ND NS1 VSS sky130_fd_pr__nfet_01v8 w=5.76 l=1 nf=1 ad=1.67 as=1.67 pd=12.1 ps=12.1
XMS1 NS1 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 nf=1 ad=1.67 as=1.67 pd=12.1 ps=12.1

* BAND1 leg, 0.40 x 4
XMO2 ICTL ND NS2 VSS sky130_fd_pr__nfet_01v8 w=12.8 l=1 nf=4 ad=1.856 as=2.784 pd=14.12 ps=21.18
XMS2 NS2 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=14.12 ps=21.18

* wire loads
CWSP SP VSS 1f
CWSN SN VSS 1f
CWXN XN VSS 1f
CWVBP VBP VSS 1f
CWVBC VBC VSS 1f
CWXB XB VSS 1f
CWND ND VSS 1f
CWNSD NSD VSS 1f
CWNS0 NS0 VSS 1f
CWNS1 NS1 VSS 1f
CWNS2 NS2 VSS 1f
CWVPK VPK VSS 1f
CWNK NK VSS 1f
CWKBP KBP VSS 1f
.ends

* vi_conv: degenerated NMOS pair, folded cascode, band-switched NMOS output mirror
.subckt vi_conv VDD VSS VCP VCN BAND0 BAND1 IBIAS ICTL

* bias diode, 50 uA in, 12.5 uA per 4 um
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* NMOS cascode gate NK, about 1.0 V: 12.5 uA sink into a PMOS diode, copied into a narrow diode
XMBK VPK IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12.5 uA, uncascoded: no off state
XMPK VPK VPK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
XMPK2 NK VPK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
XMNK NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow: Vgs about 1.0 V

* split tails, 75 uA each
* The signal path runs at twice the current its gain needs: a supply edge couples a few fF into the fold
* and the output diode, and the frequency kick that leaves in the locked phase falls with the current.
XMT1 SP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XMT2 SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* input pair, VCP side drains to VDD
XM1 VDD VCP SP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 XN VCN SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* degeneration, about 1.95 kohm
XRD SP SN VSS sky130_fd_pr__res_high_po w=1.41 l=7.45

* PMOS source bias, 37.5 uA, cascoded: VBP follows VDD, the sink's drain does not
* MPB's own cascode (gate VBC, as the fold's) puts its drain where the fold source's sits, about 0.45 V
* below VDD, so the 7x copy holds its ratio over temperature and supply
XMKP VBP NK KBP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, MBP Vds about 0.25 V
XMBP KBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMCP VBP VBC YB YB sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ fold cascode's density
XMPB YB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* fold source, 6.44x: about 220 uA, MPB and MPS at the same 0.45 V drop
XMPS XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=128.8 l=0.5 nf=24 ad=18.676 as=20.233 pd=135.76 ps=147.07

* cascode bias, 25 uA: 0.45 V across RB (18 kohm) sets the fold source's drop
XMBC VBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRB VDD XB VSS sky130_fd_pr__res_high_po w=0.69 l=37.6
XMCB VBC VBC XB XB sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* fold cascode, MCB's density at 150 uA; short L for low Vsg
XMC ND VBC XN XN sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* band ratios
* The codes scale the whole of ICTL geometrically, 1 : g : g^2 : g^3 with g = 1.175 in current (about 1.14
* in frequency, f going as I^0.81). BAND0 adds an output leg of (g - 1); BAND1 drops a diode leg of
* (g^2 - 1), so the two ratios multiply. Every diode and output leg has a series switch of its own width,
* so the switch drops match: 2.65 : 1 base ratio, 2.25 at code 1.

* BAND1 inverted for the diode leg
XBIP B1N BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN B1N BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output mirror diode, 150 uA at mid control (75..225); dummy switch always on
XMND ND ND NSD VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMSD NSD VDD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* diode leg g^2 - 1 = 0.381, on while BAND1 is low
XMNX ND ND NSX VSS sky130_fd_pr__nfet_01v8 w=6.1 l=1 nf=2 ad=0.8845 as=1.769 pd=6.68 ps=13.36
XMSX NSX B1N VSS VSS sky130_fd_pr__nfet_01v8 w=6.1 l=0.15 nf=2 ad=0.8845 as=1.769 pd=6.68 ps=13.36

* base leg, 2.65 x the diode; switch always on
XMO0 ICTL ND NS0 VSS sky130_fd_pr__nfet_01v8 w=42.4 l=1 nf=8 ad=6.148 as=7.685 pd=44.72 ps=55.9
XMS0 NS0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=42.4 l=0.15 nf=8 ad=6.148 as=7.685 pd=44.72 ps=55.9

* BAND0 leg, g - 1 = 0.175 of the base
XMO1 ICTL ND NS1 VSS sky130_fd_pr__nfet_01v8 w=7.42 l=1 nf=2 ad=1.076 as=2.152 pd=8.0 ps=16.0
XMS1 NS1 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=7.42 l=0.15 nf=2 ad=1.076 as=2.152 pd=8.0 ps=16.0

* PMOS gate nodes held to VDD, so a fast supply step leaves their Vsg alone
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF; bottom plate on VDD
XCBC VBC VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF; bottom plate on VDD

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
CWNSX NSX VSS 1f
CWB1N B1N VSS 1f
CWVPK VPK VSS 1f
CWNK NK VSS 1f
CWKBP KBP VSS 1f
CWYB YB VSS 1f
.ends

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

* PMOS source bias, 75 uA, cascoded: VBP follows VDD, the sink's drain does not
* The fold source's mismatch is most of ICTL's: this branch's sink and PMOS diode set it, so they are
* drawn at twice the current and width of the first cut (sigma/mean of ICTL 3.8 to 3.1 %, 100 samples)
* MPB's own cascode (gate VBC, as the fold's) puts its drain where the fold source's sits, about 0.45 V
* below VDD, so the 3.53x copy holds its ratio over temperature and supply
XMKP VBP NK KBP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ cascode, MBP Vds about 0.25 V
XMBP KBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XMCP VBP VBC YB YB sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ fold cascode's density
XMPB YB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* fold source, 3.53x: about 237 uA, MPB and MPS at the same 0.45 V drop; 17 uA of it feeds RS
XMPS XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=141.2 l=0.5 nf=24 ad=20.47 as=22.18 pd=148.2 ps=160.5

* cascode bias, 25 uA: 0.45 V across RB (18 kohm) sets the fold source's drop
XMBC VBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRB VDD XB VSS sky130_fd_pr__res_high_po w=0.69 l=37.6
XMCB VBC VBC XB XB sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* fold cascode, MCB's density at 150 uA; short L for low Vsg
XMC ND VBC XN XN sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* band ratios
* The codes scale the whole of ICTL geometrically, 1 : g : g^2 : g^3 with g = 1.205 in current (about 1.16
* in frequency, f going as I^0.81), widened from 1.175 for the band plan's table. BAND0 adds an
* output leg of (g - 1); BAND1 drops a diode leg of (g^2 - 1), so the two ratios multiply. Code 1, the
* production count's, keeps its current (2.23 x the diode), so the f_test population stays centred on the
* codes. The legs are drawn a little wide of the nominal ratios (0.205 and 0.462), since channel-length
* modulation and the switch drops shave them.
* Headroom: the top code's output runs at the bare diode's density, so the diode and every leg are 1.25x
* the first cut's widths at the same L: Vov falls by about 25 mV at ss, -40 C. The cost is 25 % more gate
* on ND, so the ND pole falls by about 11 % (estimate: gm up by sqrt(1.25) at the same current). Each series switch
* is twice its leg's width (drop about 4 mV at the top code, ss, -40 C), the same multiple everywhere so the
* drops still match; a switch of 5.5-7 um in two fingers at L 0.15 is avoided (BSIM4 bin with negative u0
* at ff, 85 C).

* BAND1 inverted for the diode leg
XBIP B1N BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN B1N BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output mirror diode, 150 uA at mid control (75..225); dummy switch always on, 2x its width
XMND ND ND NSD VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMSD NSD VDD VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* diode leg, g^2 - 1 = 0.452 of the diode (drawn 0.462), on while BAND1 is low
XMNX ND ND NSX VSS sky130_fd_pr__nfet_01v8 w=9.23 l=1 nf=2 ad=1.338 as=2.677 pd=9.81 ps=19.62
XMSX NSX B1N VSS VSS sky130_fd_pr__nfet_01v8 w=18.46 l=0.15 nf=2 ad=2.677 as=5.353 pd=19.04 ps=38.08

* base leg, 2.72 x the diode; switch always on
XMO0 ICTL ND NS0 VSS sky130_fd_pr__nfet_01v8 w=54.38 l=1 nf=10 ad=7.885 as=9.462 pd=57.28 ps=68.74
XMS0 NS0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=108.76 l=0.15 nf=10 ad=15.77 as=18.92 pd=111.7 ps=134

* BAND0 leg, g - 1 = 0.205 of the base (drawn 0.2048)
XMO1 ICTL ND NS1 VSS sky130_fd_pr__nfet_01v8 w=11.14 l=1 nf=2 ad=1.615 as=3.231 pd=11.72 ps=23.44
XMS1 NS1 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=22.28 l=0.15 nf=2 ad=3.231 as=6.461 pd=22.86 ps=45.72

* PMOS gate nodes held to VDD, so a fast supply step leaves their Vsg alone
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF; bottom plate on VDD
XCBC VBC VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF; bottom plate on VDD

* supply compensation: ICTL's node sits a ring-master Vsg below VDD, so the uncascoded output legs' Vds
* follows VDD 1:1 and their channel-length modulation adds about 20 uA/V to ICTL (code 1, tt): 0.11-0.15
* of (dI/I)/(dV/V). A cascode has no room at ss, -40 C, 1.62 V (ICTL node 0.35 V at the top code). XN
* sits a fixed drop below VDD (0.45 V across RB less the cascodes' Vsg difference), so RS takes a current
* that rises with VDD out of the diode, and the mirror carries that fall to ICTL: sized on the circuit so
* ICTL moves under 0.01 at tt and ff, 85 C and about 0.05 at ss, -40 C. MPS is widened by RS's 17 uA, so
* the diode keeps its current. Traded: RS follows res_high_po's temperature coefficient; at a fixed 50 uA
* bias, code 1 at tt moves +5.4 % over -40..85 C, against +3.9 % with the wider mirror alone and +5.8 %
* for the first cut.
XRS XN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ about 80 kohm, 17 uA

* supply-edge charge balance: on a fast VDD step VBP lags VDD by the charge its VSS-side capacitance
* (MKP's drain and overlap, MQ3, wiring) takes, and MPS passes 3.53x that charge into the fold; the
* bias's IVI step adds the same sign. XN must rise with VDD too, so a capacitor from XN to VSS takes an
* opposite charge out of the current that reaches ND. Sized on the supply_step deck (scratch runs,
* 100 to 300 fF, tt, ss, -40 C and ff, 85 C): 200 fF brings ICTL's first-cycle kick from about 2 % to
* 1.3 % at tt. It costs loop margin: 200 fF added 3.4 deg of lag at the crossover (loop bench, lp0
* against lp1), so it is as small as the step allows at ss, -40 C: 9.5 deg with 175 fF against 10.1
* with 150 fF (scratch v14, v12).
XCXN XN VSS sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 $ about 175 fF; bottom plate on VSS

* start-up: VBP carries about 0.8 pF (XCBP and the fold source's gate) from VDD and its own branch pulls
* only 75 uA, so the fold would wait behind the bias; and the ring master's cascode gate
* starts only once ICTL pulls its node down. While the fold is idle, ND sits below Vtn: MQ2 is off, MQ1
* lifts Q, and MQ4's bias-mirrored pull-down acts on VBP through MQ3 and on ICTL through MQ5, so the ring
* master is ready when the fold arrives. Once the fold feeds the diode, ND passes Vtn, MQ2 pulls Q low and
* MQ3, MQ5 open; MQ4 then carries nothing. Before the bias is up MQ1 and MQ4 carry nothing, so the helper
* cannot act on its own. Static cost: MQ1's 3 uA into MQ2.
XMQ1 Q VPK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 uA, a quarter of MPK
XMQ2 Q ND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on once ND passes Vtn
XMQ3 VBP Q QS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch to VBP
XMQ5 ICTL Q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the ring master node down
XMQ4 QS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ pull-down, a few times the 75 uA branch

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
CWQ Q VSS 1f
CWQS QS VSS 1f
.ends

* vi_conv: degenerated NMOS pair, folded cascode, band-switched NMOS output mirror
.subckt vi_conv VDD VSS VCP VCN BAND0 BAND1 IBIAS ICTL

* Drawn (layout/vi_conv.tcl): no wire loads here, since its extraction brings them and LVS refuses ideal
* elements; while the whole-circuit decks run it as a schematic they add its estimated ones from
* benches/nunloop_wires.spice.

* Matching: every device whose gate is IBIAS or VBP sets the fold source's current, and ICTL carries that
* current's error 1.58 times over (237 uA less the pair's 75 and RS's 17 leaves 150 uA). These devices are
* drawn at four times the area of the previous cut (W and L doubled, so each ratio and density stays):
* ICTL's sigma/mean at code 1 went from 3.25 to 1.76 % (vi_match, 30 samples at tt, scratch runs with each
* group alone at four times the area, the output mirror still at L 1: the NMOS mirror group took it to
* 2.62 %, the fold PMOS to 2.54 %), and f_test's from 3.02 to 2.07 % (sig3 against sig4, the mirror at
* L 0.75 in sig4). MQ4, the start-up pull-down on IBIAS, is off in use and keeps its size. At L 2 the sinks lose less to channel-length modulation than at L 1, so
* the fold source was 3.37x MPB's width (269.7 against 80 um), not 3.53x, to keep ICTL at code 1 where it was
* (326 uA at tt, vi_match). Drawn in equal units it is 3.30x (264 um, see MPS), which keeps it within 1 %.

* bias diode, 50 uA in, 12.5 uA per 8 um
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* NMOS cascode gate NK, about 1.0 V: 12.5 uA sink into a PMOS diode, copied into a narrow diode
XMBK VPK IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12.5 uA, uncascoded: no off state
XMPK VPK VPK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
XMPK2 NK VPK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
XMNK NK NK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow: Vgs about 1.0 V

* split tails, 75 uA each
* The signal path runs at twice the current its gain needs: a supply edge couples a few fF into the fold
* and the output diode, and the frequency kick that leaves in the locked phase falls with the current.
* drawn with XMB, XMBK, XMBP and XMBC as one interdigitated row of 8 um units (L 2), dummies at its ends
XMT1 SP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 6 units
XMT2 SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 6 units

* input pair, VCP side drains to VDD; drawn common-centroid as halves A B B A, XRD between the B halves
XM1 VDD VCP SP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 XN VCN SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* degeneration, about 1.95 kohm
XRD SP SN VSS sky130_fd_pr__res_high_po w=1.41 l=7.45

* PMOS source bias, 150 uA, cascoded: VBP follows VDD, the sink's drain does not
* The fold source's mismatch is most of ICTL's: this branch's sink and PMOS diode set it, so they are
* drawn at twice the current of the first cut and four times its area (see Matching above)
* MPB's own cascode (gate VBC, as the fold's) puts its drain where the fold source's sits, about 0.45 V
* below VDD, so the fold source's copy holds its ratio over temperature and supply
XMKP VBP NK KBP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ cascode, MBP Vds about 0.25 V
XMBP KBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 6 units
XMCP VBP VBC YB YB sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ fold cascode's density
XMPB YB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 10 units of W 8

* fold source: about 237 uA, MPB and MPS at the same 0.45 V drop; 17 uA of it feeds RS
* Drawn as 33 units of W 8 L 1 interdigitated with MPB's 10 in one n-well row, dummies at its ends: 264 um,
* 3.30x. Equal fingers lose what MPB's 10 um and MPS's 11.2 um fingers made of the copy (27 units of W 10
* alone moved ICTL at code 1 by +1.2 %), and the bias sinks' units (+2.5 %) and the output mirror's (+1.2 %)
* moved it the same way: with them, 27 units of W 10 (3.375x) gave 339.9 uA, 26 (3.25x) 320.5 and 33 of W 8
* 328.3, against 323.9 for the undrawn sizes (vi_match, tt, no mismatch; scratch runs)
XMPS XN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=264 l=1 nf=33 ad=39.44 as=39.44 pd=281.9 ps=281.9

* cascode bias, 25 uA: 0.45 V across RB (18 kohm) sets the fold source's drop
XMBC VBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRB VDD XB VSS sky130_fd_pr__res_high_po w=0.69 l=37.6
XMCB VBC VBC XB XB sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* fold cascode, MCB's density at 150 uA; short L for low Vsg
XMC ND VBC XN XN sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* band ratios
* The codes scale the whole of ICTL: code 1 (BAND0 high, BAND1 low) is the production count's and keeps
* its current (2.24 x the diode), so the f_test population stays centred on the codes. BAND0 adds an
* output leg (factor gA) and BAND1 drops a diode leg (factor gB), so the two multiply:
* code 0 = code 1 / gA, code 2 = code 1 x gB / gA, code 3 = code 1 x gB. The middle step (code 1 to 2,
* gB / gA = 1.20 in current, about 1.16 in frequency with f going as I^0.81) is the first plan's; the end
* steps are wider, gA = 1.31 and gB = 1.57 against 1.205 and 1.462 before, about 7 % lower in frequency on
* code 0 and 6 % higher on code 3, so the end codes reach the slow and fast parts with their mismatch
* (the table's outer thresholds are the end codes' reach); the thresholds t01 and t23 between them and
* their neighbours err more for a part sitting on them. The legs are drawn a little wide of the nominal
* ratios, since channel-length modulation and the switch drops shave them.
* Headroom: the top code's output runs at the bare diode's density, so the diode and every leg are 1.25x
* the first cut's W/L: Vov falls by about 25 mV at ss, -40 C. ND's pole: the mirror is drawn at L 0.75
* with W at three quarters of the L 1 cut (same W/L, same densities and headroom), so ND carries 56 % of
* the gate it had: the V-I's pole rose from 295 to 341 MHz at ff, 85 C and loop_stability from 45.0 to
* 48.2 deg there (loop bench, scratch runs at L 1 and L 0.75). With the fold's rework, the supply
* sensitivity went from 0.097 to 0.108 (tt) and 0.158 to 0.180 (ss, -40 C) (sig3 against the L 0.75 run);
* the mirror's own share of ICTL's mismatch, about 0.5 % at L 1 (scratch), is estimated near 0.7 % at
* 56 % of the gate area, not measured. Each device checked at ff, 85 C and ss, tt, -40 C with ngspice's model check on. Each series
* switch is twice its leg's L 1 width (drop about 4 mV at the top code, ss, -40 C), the same multiple
* everywhere so the drops still match; a switch of 5.5-7 um in two fingers at L 0.15 is avoided (BSIM4 bin
* with negative u0 at ff, 85 C).

* Drawn units: the four mirror devices are one row of 2.14 um fingers at L 0.75 with dummies at each
* diffusion's end, diode 7, diode leg 4, base 19, BAND0 leg 6 units, so the band ratios are ratios of units:
* gB - 1 = 4/7 = 0.5714 (0.5705 sized), base 19/7 = 2.714 (2.69), gA - 1 = 6/19 = 0.3158 (0.31); code 1's
* (19 + 6) / (7 + 4) = 2.273 against 2.242 before, +1.4 %. These are the nearest counts under 60 units; all
* three within 1 % take 152 units or more (30, 17, 80, 25 of 0.5 um fingers).
* Each switch is one 5.71 um finger (2.67x a unit) for each unit of its leg: two 2.86 um fingers at L 0.15
* are the bin avoided above (ff, 85 C, 50 mV: 0.17 mA against one 5.71 um finger's 0.41 mA).

* BAND1 inverted for the diode leg
XBIP B1N BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN B1N BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output mirror diode, 150 uA at mid control (75..225); dummy switch always on, 2x its L 1 width
XMND ND ND NSD VSS sky130_fd_pr__nfet_01v8 w=14.98 l=0.75 nf=7 ad=2.482 as=2.482 pd=19.44 ps=19.44 $ 7 units
XMSD NSD VDD VSS VSS sky130_fd_pr__nfet_01v8 w=39.97 l=0.15 nf=7 ad=6.624 as=6.624 pd=48 ps=48

* diode leg, gB - 1 = 4/7 = 0.571 of the diode (0.5705 sized), on while BAND1 is low
XMNX ND ND NSX VSS sky130_fd_pr__nfet_01v8 w=8.56 l=0.75 nf=4 ad=1.241 as=1.862 pd=9.72 ps=14.58 $ 4 units
XMSX NSX B1N VSS VSS sky130_fd_pr__nfet_01v8 w=22.84 l=0.15 nf=4 ad=3.312 as=4.968 pd=24 ps=36

* base leg, 19/7 = 2.71 x the diode (2.69 sized); switch always on
XMO0 ICTL ND NS0 VSS sky130_fd_pr__nfet_01v8 w=40.66 l=0.75 nf=19 ad=6.206 as=6.206 pd=48.6 ps=48.6 $ 19 units
XMS0 NS0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=108.49 l=0.15 nf=19 ad=16.56 as=16.56 pd=120 ps=120

* BAND0 leg, gA - 1 = 6/19 = 0.316 of the base (0.31 sized)
XMO1 ICTL ND NS1 VSS sky130_fd_pr__nfet_01v8 w=12.84 l=0.75 nf=6 ad=1.862 as=2.482 pd=14.58 ps=19.44 $ 6 units
XMS1 NS1 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=34.26 l=0.15 nf=6 ad=4.968 as=6.624 pd=36 ps=48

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
* (MKP's drain and overlap, MQ3, wiring) takes, and MPS passes 3.37x that charge into the fold; the
* bias's IVI step adds the same sign. XN must rise with VDD too, so a capacitor from XN to VSS takes an
* opposite charge out of the current that reaches ND. Sized on the supply_step deck (scratch runs,
* 100 to 300 fF, tt, ss, -40 C and ff, 85 C): 200 fF brings ICTL's first-cycle kick from about 2 % to
* 1.3 % at tt. It costs loop margin: 200 fF added 3.4 deg of lag at the crossover (loop bench, lp0
* against lp1), so it is as small as the step allows at ss, -40 C: 9.5 deg with 175 fF against 10.1
* with 150 fF (scratch v14, v12). Checked again after the fold was drawn at four times its area (its
* gates now hold VBP to VDD more firmly): 15.9 deg at ss, -40 C without the capacitor and 9.5 with 75 fF
* (scratch x0, x75), 7.0 with 175 fF (sig4), so 175 fF stays.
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

.ends

* bias_gen: Vgs/R reference with source-degenerated PMOS mirrors
.subckt bias_gen VDD VSS IPD IVI IBUF

* core: MN1's Vgs across RB sets I = Vgs1 / RB, 50 uA in the RB branch
* a Vt offset in MN1 moves I by dVt / Vgs1 (0.85 V), a mismatch in RB moves it one for one
* MN1 at W/L 2 and 25 uA sits just below its zero-temperature-coefficient point: Vgs1 falls a little
* faster with T than RB rises, so I falls about 8 % from -40 to 85 C against the V-I's and ring's rise
XMN1 D1 X VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 32 um2: 0.6 mV sigma
XRB1 X R1 VSS sky130_fd_pr__res_high_po w=2.85 l=49 $ RB 17 kohm in three: 420 um2, 0.1 % sigma
XRB2 R1 R2 VSS sky130_fd_pr__res_high_po w=2.85 l=49
XRB3 R2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=49

* loop: MP1 (one unit) feeds MN1; what MN1 does not take goes into the diode MN3 and is copied
* by MN2 into PG's diode MPD (half a unit), so MN1 carries half a unit at the operating point
* MN3 keeps D1 a low-impedance node: with a bare high-gain D1 the loop rang without end
XMN3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 25 uA; 32 um2: its offset against MN2 reaches MN1
XMN2 PG D1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:1 with MN3

* PMOS mirror: a 50 uA unit is W100/L1 over 6 kohm (0.3 V)
* degeneration: a Vt offset moves the current by dVt / (I Rs + I / gm), about 0.3 % a mV
* against 2 % bare; the 600 um2 resistors keep their own mismatch near 0.1 %
* no cascodes: every PMOS drain sits at a diode or Vgs level, so all Vsd follow VDD alike
XRS2 VDD S2 VDD sky130_fd_pr__res_high_po w=5.73 l=104 $ 6 kohm
XMP2 X PG S2 VDD sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ unit: RB branch
XRS1 VDD S1 VDD sky130_fd_pr__res_high_po w=5.73 l=104 $ 6 kohm
XMP1 D1 PG S1 VDD sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ unit: MN1 and MN3
XRSD VDD SD VDD sky130_fd_pr__res_high_po w=2.85 l=104 $ 12 kohm
XMPD PG PG SD VDD sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ half unit: PG diode

* PG held to VDD, so a fast supply step leaves every Vsg alone; a series RC damps the loop
XCPG PG VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ about 2.5 pF, bottom plate on VDD: dominant pole
XRF PG PF VSS sky130_fd_pr__res_high_po w=0.35 l=5 $ about 5 kohm
XCF PF VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, bottom plate on VDD

* start-up: pull-up on S against a sensor on X; while RB carries no current S pulls PG down,
* once X passes the sensor's threshold (about half the final current) S sits at VSS
XMSU S VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA
XMSD S X VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP PG S VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs: one unit each, as MP2
XRSA VDD SA VDD sky130_fd_pr__res_high_po w=5.73 l=104
XMPA IPD PG SA VDD sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XRSB VDD SB VDD sky130_fd_pr__res_high_po w=5.73 l=104
XMPB IVI PG SB VDD sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XRSC VDD SC VDD sky130_fd_pr__res_high_po w=5.73 l=104
XMPC IBUF PG SC VDD sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* wire loads
CW1 X VSS 1f
CW2 D1 VSS 1f
CW3 PG VSS 1f
CW4 R1 VSS 1f
CW5 R2 VSS 1f
CW6 S1 VSS 1f
CW7 S2 VSS 1f
CW8 SD VSS 1f
CW9 S VSS 1f
CW10 SA VSS 1f
CW11 SB VSS 1f
CW12 SC VSS 1f
CW13 PF VSS 1f
.ends

* bias_gen: Vgs/R reference, I = Vgs(MN1) / RB, with a ratioed NMOS loop and source-degenerated PMOS units
.subckt bias_gen VDD VSS IPD IVI IBUF

* Drawn (layout/bias_gen.tcl): no wire loads here, since its extraction brings them and LVS refuses ideal
* elements; while the whole-circuit decks run it as a schematic they add its estimated ones from
* benches/nunloop_wires.spice.

* reference: MN1's Vgs across RB sets the RB branch (MP2) at 50 uA
* a Vt offset in MN1 moves I by dVt / Vgs1 (about 0.95 V); 7 um2 gives about 0.25 % sigma
* slope knob: MN1's W/L (1.75 at L 2); at 37 uA it sits just above its zero-temperature-coefficient
* point, so Vgs1 rises a little with T against RB's rise: I falls about 3 % from -40 to 85 C (tt);
* a larger W/L makes the slope more negative (W 4: -5 %), a smaller one flatter (W 3: -1 %)
* small gate area keeps X fast (RB times the load on X is the loop's second pole)
XMN1 D1 X VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XRB1 X R1 VSS sky130_fd_pr__res_high_po w=2.85 l=56.5 $ RB about 19 kohm in three
XRB2 R1 R2 VSS sky130_fd_pr__res_high_po w=2.85 l=56.5
XRB3 R2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=56.5

* loop: MP1 (one unit) feeds D1; what MN1 does not take goes into the diode MN3 (two devices),
* MN2 (one device) copies half of it into PG's diode MPD (an eighth of a unit)
* loop ratio a = 8 x 1/2 = 4: MN1 carries 3/4 of a unit; an error in MN2/MN3 or MPD reaches
* MN1's current divided by a - 1 = 3
XMN3A D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 each
XMN3B D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2A PG D1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ Vds 0.30 V at ss_cold, 1.62 V

* PMOS unit: 50 uA in W200/L0.5 over 4 kohm (0.2 V)
* Cascodes (W40/L0.15, gate on PG, body on own source): with PG held to VDD a supply edge left the
* units' drains, which sat on the NMOS diodes below, to take the edge across the units' gate-drain and
* drain capacitance, and IVI moved 4.2 % on a 50 mV, 1 ns step. The cascode's Vsg exceeds the unit's
* (L 0.15 against L 0.5 at 5x the density), so the unit keeps 0.14 V (ss, -40 C, 1.62 V) to 0.33 V
* (ff, 85 C) of Vsd with PG as its gate; IVI's step falls to 1.2 % (bias bench, scratch b0 against b1).
* The IPD units stay uncascoded: the detector's tail sits near 1.04 V at tt and has no room.
* L 0.5 and body on its own source keep Vsg near 1.12 V at ss_cold, so PG sits 0.3 V above VSS
* at 1.62 V; the degeneration brings a Vt offset down to about 0.4 % of current a mV
XRS2 VDD S2 VDD sky130_fd_pr__res_high_po w=5.73 l=69
XMP2 K2 PG S2 S2 sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ RB branch
XMK2 X PG K2 K2 sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ cascode
XRS1 VDD S1 VDD sky130_fd_pr__res_high_po w=5.73 l=69
XMP1 K1 PG S1 S1 sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ MN1 and MN3
XMK1 D1 PG K1 K1 sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ cascode
XRSD VDD SD VDD sky130_fd_pr__res_high_po w=0.69 l=67 $ 32 kohm
XMPD PG PG SD SD sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ eighth unit

* PG held to VDD; with the unit gates this is the loop's dominant pole (about 4.7 pF against
* MPD's 38 kohm): a 1 uA step into X settles to 5 % in 23-34 ns, overshoot 2.4 % at most
* drawn as four 17.5 um squares (the kit's MIM is 30 um at most a side): the same 1225 um2, about 2.5 pF
XCPG1 PG VDD sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ bottom plates on VDD
XCPG2 PG VDD sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCPG3 PG VDD sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCPG4 PG VDD sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* each unit's source held to VDD by 60 fF: the drawn units' n-wells (body on source) put some 30 fF of
* well capacitance from each source to the substrate, which held the sources back on a supply edge while
* their gate PG followed VDD (IVI kicked 2.25 % on a 50 mV, 1 ns step at ss, -40 C; 1.36 % on the schematic
* with 1 fF wire loads); with them 1.36, 1.91 and 1.21 % at tt, ss, -40 C and ff, 85 C, drawn and
* extracted (bias_gen.toml, sig6)
XCS1 VDD S1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=7.2 $ top plate on VDD
XCS2 VDD S2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=7.2
XCSA VDD SA sky130_fd_pr__cap_mim_m3_1 w=4.2 l=7.2
XCSA2 VDD SA2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=7.2
XCSB VDD SB sky130_fd_pr__cap_mim_m3_1 w=4.2 l=7.2
XCSC VDD SC sky130_fd_pr__cap_mim_m3_1 w=4.2 l=7.2

* clamp: with RB's top near VDD (MP2 in triode) MN1 cannot take MP1's current and a second,
* high-current state holds (ff, 85 C, 1.62 V: 134 uA); the clamp pulls PG up there and is off
* in normal use (X - PG at most 0.7 V, at ss_cold)
XMCL VDD X PG VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* outputs: one unit each, as MP2, and two on IPD, whose 100 uA also charges the detector's gate-bias
* capacitors at power-up
XRSA VDD SA VDD sky130_fd_pr__res_high_po w=5.73 l=69
XMPA IPD PG SA SA sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
XRSA2 VDD SA2 VDD sky130_fd_pr__res_high_po w=5.73 l=69
XMPA2 IPD PG SA2 SA2 sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
* IVI's and IBUF's units 1 % wider and less degenerated: cascoded, they lose the channel-length share that
* the bare units' high Vsd gave (IVI 50.27 against 50.79 uA at tt, 1.0 % low; 0.7 % at ss, -40 C, 1.3 % at
* ff, 85 C), and the band table was drawn on the bare units' currents
XRSB VDD SB VDD sky130_fd_pr__res_high_po w=5.73 l=68.3
XMPB KB PG SB SB sky130_fd_pr__pfet_01v8 W=202 L=0.5 nf=10 ad=29.29 as=35.15 pd=204.9 ps=245.9
XMKB IVI PG KB KB sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ cascode
XRSC VDD SC VDD sky130_fd_pr__res_high_po w=5.73 l=68.3
XMPC KC PG SC SC sky130_fd_pr__pfet_01v8 W=202 L=0.5 nf=10 ad=29.29 as=35.15 pd=204.9 ps=245.9
XMKC IBUF PG KC KC sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ cascode

* start-up, last in the netlist so that the core's and the outputs' mismatch draws do not move when
* it changes: S high pulls PG down until a small replica unit (MSK) sees current in the units, or RB's
* top passes MSD's threshold; the replica sees PG with no delay of RB's pole, so the kick lets
* go as the units' current appears. The kick is as strong as the slowest case needs (ss, -40 C, 1.62 V:
* PG from about 1.5 V down to 0.30 V) and no stronger: at ff, 85 C, 1.98 V with R high PG falls fast
* and its final level is high, so a strong kick runs past it before the sensor lets go, and the units
* come back from the overshoot only through MPD's eighth unit (W4/L0.5 kick: 42 % over, 65 ns)
XMSU S VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3-9 uA
XMSD S X VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sensor: MSK into a poly load; the trip current is MSR's threshold over RSL, so it falls with R as the
* reference does, and does not rise with VDD as a MOS load's would; the minimum-size MSR keeps SENSE's
* own load small, so SENSE follows MSK within about a nanosecond; in use SENSE sits near VDD (10 uA)
XMSK SENSE PG VDD VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XRSL SENSE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=173 $ about 170 kohm
XMSR S SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP PG S VSS VSS sky130_fd_pr__nfet_01v8 W=2.25 L=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ kick

.ends

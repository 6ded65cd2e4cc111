* vi_conv output headroom: detector, filter and V-I at DC, ring master as the load, control at both ends
VDD VDD 0 {vdd}

* bias: one 50 uA bench reference, PMOS mirror into each block's own diode (two units, 100 uA, into
* the detector's, as bias_gen gives it)
IREF PB 0 50u
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPBD IBD PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPBD2 IBD PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPB0 IB0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPB1 IB1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPB2 IB2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPB3 IB3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* detector at DC: REF parked at its common mode through 100 ohm, LO at static CMOS levels through 50 ohm
VREF RC 0 0.9
RRP RC REFP 100
RRN RC REFN 100
RLP VDD LOP 50
RLN 0 LON 50
XPD VDD 0 REFP REFN LOP LON IBD OUTP OUTN pd_gilbert

* the detector's own steering stands in as a differential current between its outputs; the sweep
* carries the control from one end of its range to the other
IST OUTN OUTP 0

* loop filter into the converters, one a band code
XLF OUTP OUTN VCP VCN 0 loop_filter
RB00 B00 0 1k
RB01 B01 0 1k
RB10 VDD B10 1k
RB11 B11 0 1k
RB20 B20 0 1k
RB21 VDD B21 1k
RB30 VDD B30 1k
RB31 VDD B31 1k
XVI0 VDD 0 VCP VCN B00 B01 IB0 C0 vi_conv
XVI1 VDD 0 VCP VCN B10 B11 IB1 C1 vi_conv
XVI2 VDD 0 VCP VCN B20 B21 IB2 C2 vi_conv
XVI3 VDD 0 VCP VCN B30 B31 IB3 C3 vi_conv

* each converter sinks from its own ring, whose master sets the ICTL node
VA0 M0 C0 0
VA1 M1 C1 0
VA2 M2 C2 0
VA3 M3 C3 0
XR0 VDD 0 M0 R0A R0B R0C csa_ring
XR1 VDD 0 M1 R1A R1B R1C csa_ring
XR2 VDD 0 M2 R2A R2B R2C csa_ring
XR3 VDD 0 M3 R3A R3B R3C csa_ring
CW0 M0 0 11f
CW1 M1 0 11f
CW2 M2 0 11f
CW3 M3 0 11f
.control
set num_threads=1
save v(vcp) v(vcn) v(m0) v(m1) v(m2) v(m3) i(va1)
save v(xvi0.nd) v(xvi1.nd) v(xvi2.nd) v(xvi3.nd)
save @m.xvi0.xmo0.msky130_fd_pr__nfet_01v8[vth]
save @m.xvi1.xmo0.msky130_fd_pr__nfet_01v8[vth] @m.xvi1.xmo1.msky130_fd_pr__nfet_01v8[vth]
save @m.xvi2.xmo0.msky130_fd_pr__nfet_01v8[vth]
save @m.xvi3.xmo0.msky130_fd_pr__nfet_01v8[vth] @m.xvi3.xmo1.msky130_fd_pr__nfet_01v8[vth]

dc ist -150u 150u 1u
let vd = v(vcp) - v(vcn)
let vcm = (v(vcp) + v(vcn)) / 2

* output legs in use at each code share gate ND and drain ICTL; least Vth of them
let t0 = @m.xvi0.xmo0.msky130_fd_pr__nfet_01v8[vth]
let a1 = @m.xvi1.xmo0.msky130_fd_pr__nfet_01v8[vth]
let b1 = @m.xvi1.xmo1.msky130_fd_pr__nfet_01v8[vth]
let t1 = (a1 + b1 - abs(a1 - b1)) / 2
let t2 = @m.xvi2.xmo0.msky130_fd_pr__nfet_01v8[vth]
let a3 = @m.xvi3.xmo0.msky130_fd_pr__nfet_01v8[vth]
let b3 = @m.xvi3.xmo1.msky130_fd_pr__nfet_01v8[vth]
let t3 = (a3 + b3 - abs(a3 - b3)) / 2

* margin Vtn - Vgd at each code
let g0 = t0 - (v(xvi0.nd) - v(m0))
let g1 = t1 - (v(xvi1.nd) - v(m1))
let g2 = t2 - (v(xvi2.nd) - v(m2))
let g3 = t3 - (v(xvi3.nd) - v(m3))
let g01 = (g0 + g1 - abs(g0 - g1)) / 2
let g23 = (g2 + g3 - abs(g2 - g3)) / 2
let gall = (g01 + g23 - abs(g01 - g23)) / 2
let ictl1 = i(va1) * 1e6

meas dc margin_lo_v find gall when vd=-0.15
meas dc margin_hi_v find gall when vd=0.15
meas dc margin1_lo_v find g1 when vd=-0.15
meas dc margin1_hi_v find g1 when vd=0.15
meas dc ictl_lo_ua find ictl1 when vd=-0.15
meas dc ictl_mid_ua find ictl1 when vd=0
meas dc ictl_hi_ua find ictl1 when vd=0.15
meas dc vnode_min_v find v(m3) when vd=0.15
meas dc vtn_v find t1 when vd=0.15
meas dc vcm_v find vcm when vd=0

let margin_v = (margin_lo_v + margin_hi_v - abs(margin_lo_v - margin_hi_v)) / 2
print margin_v
.endc
.end

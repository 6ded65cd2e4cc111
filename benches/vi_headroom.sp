* vi_conv output headroom at DC: detector stand-in, loop filter and converter, control at both ends
VDD VDD 0 {vdd}

* detector stand-in at DC (static LO): NMOS pair, 300 uA tail (1:6 from 50 uA), RL 1.3k, shared Rcm 1.0k (CM VDD - 0.45 V at tt)
IREFD VDD DT 50u
XDT DT DT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTL0 TAIL DT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTL1 TAIL DT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTL2 TAIL DT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTL3 TAIL DT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTL4 TAIL DT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTL5 TAIL DT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VGCM GCM 0 1.1
VGD GP GN 0
RGP GP GCM 100k
RGN GN GCM 100k
XDP DON GP TAIL 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XDN DOP GN TAIL 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRCM VDD TOP 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
XRLP TOP DOP 0 sky130_fd_pr__res_high_po w=1.41 l=4.43
XRLN TOP DON 0 sky130_fd_pr__res_high_po w=1.41 l=4.43

* loop filter into the converters
XLF DOP DON VCP VCN 0 loop_filter

* bias: one 50 uA reference, PMOS mirror to each converter's IBIAS
IREF PB 0 50u
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPB0 IB0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPB1 IB1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPB2 IB2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPB3 IB3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* band pins through 1 kohm: codes 0..3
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

* ring master stand-in: PMOS diode, ICTL node 0.5-1.3 V over corners
VA0 M0 C0 0
VA1 M1 C1 0
VA2 M2 C2 0
VA3 M3 C3 0
XM0 M0 M0 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM1 M1 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 M2 M2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM3 M3 M3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
CW0 M0 0 5f
CW1 M1 0 5f
CW2 M2 0 5f
CW3 M3 0 5f

.control
set num_threads=1
save v(tail) v(vcp) v(vcn) v(m0) v(m1) v(m2) v(m3) i(va1)
save v(xvi0.nd) v(xvi1.nd) v(xvi2.nd) v(xvi3.nd)
save @m.xvi0.xmo0.msky130_fd_pr__nfet_01v8[vth]
save @m.xvi1.xmo0.msky130_fd_pr__nfet_01v8[vth] @m.xvi1.xmo1.msky130_fd_pr__nfet_01v8[vth]
save @m.xvi2.xmo0.msky130_fd_pr__nfet_01v8[vth] @m.xvi2.xmo2.msky130_fd_pr__nfet_01v8[vth]
save @m.xvi3.xmo0.msky130_fd_pr__nfet_01v8[vth] @m.xvi3.xmo1.msky130_fd_pr__nfet_01v8[vth]
save @m.xvi3.xmo2.msky130_fd_pr__nfet_01v8[vth]

dc vgd -0.4 0.4 0.005
let vd = v(vcp) - v(vcn)
let vcm = (v(vcp) + v(vcn)) / 2

* output legs in use at each code share gate ND and drain ICTL; least Vth of them
let t0 = @m.xvi0.xmo0.msky130_fd_pr__nfet_01v8[vth]
let a1 = @m.xvi1.xmo0.msky130_fd_pr__nfet_01v8[vth]
let b1 = @m.xvi1.xmo1.msky130_fd_pr__nfet_01v8[vth]
let t1 = (a1 + b1 - abs(a1 - b1)) / 2
let a2 = @m.xvi2.xmo0.msky130_fd_pr__nfet_01v8[vth]
let b2 = @m.xvi2.xmo2.msky130_fd_pr__nfet_01v8[vth]
let t2 = (a2 + b2 - abs(a2 - b2)) / 2
let a3 = @m.xvi3.xmo0.msky130_fd_pr__nfet_01v8[vth]
let b3 = @m.xvi3.xmo1.msky130_fd_pr__nfet_01v8[vth]
let c3 = @m.xvi3.xmo2.msky130_fd_pr__nfet_01v8[vth]
let ab3 = (a3 + b3 - abs(a3 - b3)) / 2
let t3 = (ab3 + c3 - abs(ab3 - c3)) / 2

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
meas dc vtail_v find v(tail) when vd=0
let margin_v = (margin_lo_v + margin_hi_v - abs(margin_lo_v - margin_hi_v)) / 2
print margin_v
.endc
.end

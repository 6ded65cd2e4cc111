* vi_conv transfer: ICTL against VCP - VCN at each band code
.param vcm_drop = 0.45

VDD VDD 0 {vdd}

* control: swept difference about VDD - 0.45 V, through the detector's RL and the loop filter
VCMD VDD CM {vcm_drop}
VDIF DP DN 0
RDP DP CM 100k
RDN DN CM 100k
XRLP DP INP 0 sky130_fd_pr__res_high_po w=1.41 l=4.44
XRLN DN INN 0 sky130_fd_pr__res_high_po w=1.41 l=4.44
XLF INP INN VCP VCN 0 loop_filter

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

* converters, code 1 with its own supply ammeter
VSUP1 VDD VDD1 0
XVI0 VDD 0 VCP VCN B00 B01 IB0 C0 vi_conv
XVI1 VDD1 0 VCP VCN B10 B11 IB1 C1 vi_conv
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
save v(vcp) v(vcn) v(m1) i(va0) i(va1) i(va2) i(va3) i(vsup1)

op
let vi_ma = i(vsup1) * 1e3
let vctl_v = v(m1)
print vi_ma vctl_v

dc vdif -0.3 0.3 0.005
let vd = v(vcp) - v(vcn)
let i0 = i(va0) * 1e6
let i1 = i(va1) * 1e6
let i2 = i(va2) * 1e6
let i3 = i(va3) * 1e6
meas dc i0_m150 find i0 when vd=-0.15
meas dc i0_0 find i0 when vd=0
meas dc i0_p150 find i0 when vd=0.15
meas dc i1_m150 find i1 when vd=-0.15
meas dc i1_0 find i1 when vd=0
meas dc i1_p150 find i1 when vd=0.15
meas dc i2_m150 find i2 when vd=-0.15
meas dc i2_0 find i2 when vd=0
meas dc i2_p150 find i2 when vd=0.15
meas dc i3_m150 find i3 when vd=-0.15
meas dc i3_0 find i3 when vd=0
meas dc i3_p150 find i3 when vd=0.15

* code 1 slope: at zero, at both ends of +-0.15 V, least over +-0.3 V
let g1 = deriv(i1) / deriv(vd) * 1e-3
meas dc gm_ma_per_v find g1 when vd=0
meas dc g1_m150 find g1 when vd=-0.15
meas dc g1_p150 find g1 when vd=0.15
let gm_chord_ma_per_v = (i1_p150 - i1_m150) / 0.3 * 1e-3
let dev_m = abs(g1_m150 / gm_ma_per_v - 1)
let dev_p = abs(g1_p150 / gm_ma_per_v - 1)
let lin_dev_pct = 50 * (dev_m + dev_p + abs(dev_m - dev_p))
* least slope of every code over +-0.3 V (monotonic when positive)
let m0 = vecmin(deriv(i0) / deriv(vd))
let m1 = vecmin(deriv(i1) / deriv(vd))
let m2 = vecmin(deriv(i2) / deriv(vd))
let m3 = vecmin(deriv(i3) / deriv(vd))
let m01 = (m0 + m1 - abs(m0 - m1)) / 2
let m23 = (m2 + m3 - abs(m2 - m3)) / 2
let gmin_all = (m01 + m23 - abs(m01 - m23)) / 2 * 1e-3
let i1_floor_ua = vecmin(i1)
let i1_ratio_floor = i1_floor_ua / i1_0
let ratio0 = i0_0 / i1_0
let ratio2 = i2_0 / i1_0
let ratio3 = i3_0 / i1_0
print gm_chord_ma_per_v lin_dev_pct gmin_all i1_floor_ua i1_ratio_floor ratio0 ratio2 ratio3
.endc
.end

* loop_filter differential AC transfer from the detector's RL into the vi_conv input
.param vcm_drop = 0.45

VDD VDD 0 {vdd}

* differential drive about VDD - 0.45 V through RL = 1.3 kohm a leg
VCMD VDD CM {vcm_drop}
VAP DP CM dc 0 ac 0.5
VAN DN CM dc 0 ac 0.5 180
XRLP DP INP 0 sky130_fd_pr__res_high_po w=1.41 l=4.43
XRLN DN INN 0 sky130_fd_pr__res_high_po w=1.41 l=4.43
XLF INP INN VCP VCN 0 loop_filter

* load: vi_conv at code 1 in its operating point
IREF PB 0 50u
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XPB1 IB1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
RB10 VDD B10 1k
RB11 B11 0 1k
XVI1 VDD 0 VCP VCN B10 B11 IB1 C1 vi_conv
XM1 C1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
CW1 C1 0 5f

.control
set num_threads=1
save v(dp) v(dn) v(vcp) v(vcn)
ac dec 100 100k 3g
let h = (v(vcp) - v(vcn)) / (v(dp) - v(dn))
let hre = real(h)
let him = imag(h)
let hmag = abs(h)
let f = real(frequency)

* fit (1 + s tz) / (1 + s x + s^2 y) from H at 3 MHz and 100 MHz:
* the real part of H - 1 = s tz - s H x - s^2 H y gives x and y, the imaginary part at 3 MHz gives tz
meas ac a1 find hre at=3e6
meas ac b1 find him at=3e6
meas ac a2 find hre at=100e6
meas ac b2 find him at=100e6
let w1 = 2 * 3.14159265 * 3e6
let w2 = 2 * 3.14159265 * 100e6
let det = w1 * b1 * w2 * w2 * a2 - w2 * b2 * w1 * w1 * a1
let x = ((a1 - 1) * w2 * w2 * a2 - (a2 - 1) * w1 * w1 * a1) / det
let y = (w1 * b1 * (a2 - 1) - w2 * b2 * (a1 - 1)) / det
let tz = (b1 + x * w1 * a1 - y * w1 * w1 * b1) / w1
let tp = (x + sqrt(x * x - 4 * y)) / 2
let tr = (x - sqrt(x * x - 4 * y)) / 2

* tau1 + tau2 is the low pole, tau2 the zero; the high pole is the V-I's input load on the filter's
* output resistance (no ripple capacitor since the filter's rework)
let tau2_ns = tz * 1e9
let tau1_ns = (tp - tz) * 1e9
let ripple_ghz = 1e-9 / (2 * 3.14159265 * tr)
let hf_ratio = tz / tp

* |H| at 100 MHz against the fitted tau2 / (tau1 + tau2)
meas ac hf_100m find hmag at=100e6
let hf_100m_rel = hf_100m / hf_ratio
meas ac dc_gain find hmag at=100e3
echo "tau1_ns = $&tau1_ns"
echo "tau2_ns = $&tau2_ns"
echo "hf_ratio = $&hf_ratio"
echo "ripple_ghz = $&ripple_ghz"
echo "hf_100m_rel = $&hf_100m_rel"
echo "dc_gain = $&dc_gain"
.endc
.end

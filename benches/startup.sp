* bias_gen start-up from 0 V, 20 ns and 10 us supply ramps
.param vstart = {vdd}
.param tramp = 20n

VS VSUP 0 PWL(0 {vstart} {tramp} {vdd})
RS VSUP VDD 1

XBIAS VDD 0 IPD IVI IBUF bias_gen

* loads: the blocks themselves as they stand before the ring runs. The detector has REF at its
* common mode and LO held by the buffer, whose ring inputs sit low; the filter and V-I follow it,
* with the ring master's diode on ICTL (a running ring would make the 10 us ramp a long run).
CWA IPD 0 15f
CWB IVI 0 15f
CWC IBUF 0 15f
VMA IPD LA 0
VMB IVI LB 0
VMC IBUF LC 0
VRP RP 0 0.9
VRN RN 0 0.9
RRP RP REFP 100
RRN RN REFN 100
XPD VDD 0 REFP REFN LOP LON LA PDP PDN pd_gilbert
CWP PDP 0 9f
CWN PDN 0 9f
XLF PDP PDN VCP VCN 0 loop_filter
CWVP VCP 0 9f
CWVN VCN 0 9f
RB0 0 B0 1k
RB1 VDD B1 1k
XVI VDD 0 VCP VCN B0 B1 LB ICTL vi_conv
XMR ICTL ICTL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
CWI ICTL 0 11f
RP1 P1 0 10k
RP2 P2 0 10k
RP3 P3 0 10k
XBUF VDD 0 P1 P2 P3 LC LOP LON CLK csa_buf
CWLP LOP 0 15f
CWLN LON 0 15f
CWK CLK 0 9f

.control
set num_threads=1
save i(VMA) i(VMB) i(VMC) i(VS) v(VDD) v(IPD) v(IVI) v(IBUF)

* operating point at full supply
op
let vfull = v(vdd)
let ia_op = i(VMA)
let ib_op = i(VMB)
let ic_op = i(VMC)
let supply_ua = -i(VS) * 1e6
let ipd_ua = ia_op * 1e6
let ivi_ua = ib_op * 1e6
let ibuf_ua = ic_op * 1e6
let vpd = v(ipd)
let vvi = v(ivi)
let vbuf = v(ibuf)
echo "ipd_ua = $&ipd_ua"
echo "ivi_ua = $&ivi_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "supply_ua = $&supply_ua"
echo "vpd_v = $&vpd"
echo "vvi_v = $&vvi"
echo "vbuf_v = $&vbuf"
let v90 = 0.9 * vfull
set v90 = $&v90
set iaop = $&ia_op
set ibop = $&ib_op
set icop = $&ic_op

* two ramps from 0 V, each run 500 ns past its end
set k = 0
foreach tr 20n 10u
  alterparam vstart = 0
  alterparam tramp = $tr
  reset
  if $k = 0
    tran 0.05n 520n 0 0.1n uic
  else
    tran 1n 10.5u 0 2n uic
  end
  meas tran t90 when v(vdd)=$v90 rise=1
  let n = length(time) - 1
  let ia = i(VMA)
  let ib = i(VMB)
  let ic = i(VMC)
  let ia_end = ia[n]
  let ib_end = ib[n]
  let ic_end = ic[n]
  let ea = ia_end * 1e6
  let eb = ib_end * 1e6
  let ec = ic_end * 1e6
  let ia_op = $iaop
  let ib_op = $ibop
  let ic_op = $icop
  let ok = 1
  if abs(ia_end - ia_op) > 0.05 * abs(ia_op) | abs(ib_end - ib_op) > 0.05 * abs(ib_op) | abs(ic_end - ic_op) > 0.05 * abs(ic_op)
    let ok = 0
  end
  * a dead or starved reference is no operating point to settle to
  if ia_op < 20e-6 | ib_op < 20e-6 | ic_op < 20e-6
    let ok = 0
  end
  * last sample outside the 5 % band, counted from the ramp's 90 % point
  let outa = abs(ia - ia_end) gt 0.05 * abs(ia_end)
  let outb = abs(ib - ib_end) gt 0.05 * abs(ib_end)
  let outc = abs(ic - ic_end) gt 0.05 * abs(ic_end)
  * and each output's voltage, which settles only once its block's own bias network has charged
  let va = v(IPD)
  let vb = v(IVI)
  let vc = v(IBUF)
  let outva = abs(va - va[n]) gt 0.05 * abs(va[n])
  let outvb = abs(vb - vb[n]) gt 0.05 * abs(vb[n])
  let outvc = abs(vc - vc[n]) gt 0.05 * abs(vc[n])
  let out = outa | outb | outc | outva | outvb | outvc
  let tlast = vecmax(time * out)
  let ts = tlast - t90
  if ts < 0
    let ts = 0
  end
  if ok
    let ts = ts * 1e9
  else
    let ts = -1
  end
  let tsk = ts
  set s$k = $&tsk
  let kk = $k + 1
  set k = $&kk
end

let sf = $s0
let ss = $s1
if sf < 0
  echo "settle_fast_ns = nan"
else
  echo "settle_fast_ns = $&sf"
end
if ss < 0
  echo "settle_slow_ns = nan"
else
  echo "settle_slow_ns = $&ss"
end
if sf < 0 | ss < 0
  echo "settle_ns = nan"
else
  let sw = sf
  if ss > sf
    let sw = ss
  end
  echo "settle_ns = $&sw"
end
.endc
.end

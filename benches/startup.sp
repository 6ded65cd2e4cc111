* bias_gen start-up from 0 V, 20 ns and 10 us supply ramps
.param vstart = {vdd}
.param tramp = 20n

VS VSUP 0 PWL(0 {vstart} {tramp} {vdd})
RS VSUP VDD 1

XBIAS VDD 0 IPD IVI IBUF bias_gen

* loads: each block's own input (pd_gilbert: level-shift resistor over its diode)
CWA IPD 0 15f
CWB IVI 0 15f
CWC IBUF 0 15f
VMA IPD LA 0
VMB IVI LB 0
VMC IBUF LC 0
XRA LA DA 0 sky130_fd_pr__res_high_po w=0.69 l=11.6
XDA DA DA 0 0 sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDB LB LB 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDC LC LC 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1
save i(VMA) i(VMB) i(VMC) i(VS) v(VDD) v(IPD) v(IVI) v(IBUF)

* operating point at full supply
op
let vfull = v(vdd)
let ia_op = i(VMA)
let ib_op = i(VMB)
let ic_op = i(VMC)
let core_ua = (-i(VS) - ia_op - ib_op - ic_op) * 1e6
let ipd_ua = ia_op * 1e6
let ivi_ua = ib_op * 1e6
let ibuf_ua = ic_op * 1e6
let vpd = v(ipd)
let vvi = v(ivi)
let vbuf = v(ibuf)
echo "ipd_ua = $&ipd_ua"
echo "ivi_ua = $&ivi_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "core_ua = $&core_ua"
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
  let out = outa | outb | outc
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

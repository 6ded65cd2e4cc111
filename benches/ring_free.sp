* ring_free: csa_ring loaded by csa_buf, free-running frequency, levels, duty and supply sensitivity

.param vsup={vdd}
.param ictl_ua=300

* supplies: chip rail through 1 ohm, ring and buffer metered apart, next stage on its own rail
Vsup vsrc 0 {vsup}
Rsup vsrc vdd 1
Vmring vdd vdd_ring 0
Vmbuf vdd vdd_buf 0
Vnext vnext 0 {vdd}

* control current: bench reference into a wide-swing cascode NMOS mirror that sinks ICTL
Iref vdd nref {ictl_ua*1e-6}
Icas vdd ncas {ictl_ua*1e-6}
XMC ncas ncas 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRC nref ncas nrs 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMR nrs nref 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMOC ictl_m ncas nos 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMO nos nref 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Vmctl ictl ictl_m 0
Cref nref 0 100f

* buffer bias: 50 uA from a PMOS mirror, as bias_gen sources it
Ibias pref 0 50u
XBR pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XBO ibias_m pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Vmbias ibias_m ibias 0

* ring and buffer, 5 fF wire on each inter-block net
Xring vdd_ring 0 ictl p1 p2 p3 csa_ring
Xbuf vdd_buf 0 p1 p2 p3 ibias lop lon clk csa_buf
Cwp1 p1 0 5f
Cwp2 p2 0 5f
Cwp3 p3 0 5f
Cwictl ictl 0 5f
Cwclk clk 0 5f

* detector quad stand-in: 15 fF wire and two 4/0.15 NMOS gates on each LO line
Vquad quad 0 0.8
Clop lop 0 15f
Clon lon 0 15f
XQ1 quad lop quad 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2 quad lop quad 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ3 quad lon quad 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ4 quad lon quad 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* next stage
Xnext clk 0 0 vnext vnext clk_out sky130_fd_sc_hd__inv_4
Cnext clk_out 0 20f

* start kick: ring nodes held apart through the operating point
.ic v(p1)=0.8 v(p2)=0.05 v(p3)=0.45

.control
set num_threads=1
save v(p1) v(p2) v(p3) v(clk) v(ictl) v(vdd) i(vmring) i(vmbuf) i(vmbias) i(vmctl)

* nominal: ICTL 300 uA
tran 2p 32n
meas tran vrail avg v(vdd) from=20n to=32n
let vmid = vrail/2
set vmid = "$&vmid"
meas tran tr1 when v(clk)=$vmid rise=2 td=20n
meas tran tr2 when v(clk)=$vmid rise=7 td=20n
meas tran tf1 when v(clk)=$vmid fall=1 from=$&tr1
let f_ghz = 5/(tr2-tr1)*1e-9
let duty_pct = 100*(tf1-tr1)*5/(tr2-tr1)
meas tran iring avg i(vmring) from=$&tr1 to=$&tr2
meas tran ibuf avg i(vmbuf) from=$&tr1 to=$&tr2
meas tran ibias avg i(vmbias) from=$&tr1 to=$&tr2
let ring_ma = iring*1e3
let buf_ma = (ibuf+ibias)*1e3
meas tran p_high_v max v(p1) from=$&tr1 to=$&tr2
meas tran p_low_v min v(p1) from=$&tr1 to=$&tr2
meas tran p3_high_v max v(p3) from=$&tr1 to=$&tr2
meas tran p3_low_v min v(p3) from=$&tr1 to=$&tr2
meas tran ictl_v avg v(ictl) from=$&tr1 to=$&tr2
echo "f_ghz = $&f_ghz"
echo "duty_pct = $&duty_pct"
echo "ring_ma = $&ring_ma"
echo "buf_ma = $&buf_ma"
echo "ictl_v = $&ictl_v"
echo "p_high_v = $&p_high_v"
echo "p_low_v = $&p_low_v"
echo "p3_high_v = $&p3_high_v"
echo "p3_low_v = $&p3_low_v"

* ICTL 200 and 400 uA
alterparam ictl_ua=200
reset
tran 2p 28n
meas tran tr1 when v(clk)=$vmid rise=2 td=14n
meas tran tr2 when v(clk)=$vmid rise=7 td=14n
let f_lo_ghz = 5/(tr2-tr1)*1e-9
echo "f_lo_ghz = $&f_lo_ghz"
alterparam ictl_ua=400
reset
tran 2p 28n
meas tran tr1 when v(clk)=$vmid rise=2 td=14n
meas tran tr2 when v(clk)=$vmid rise=7 td=14n
let f_hi_ghz = 5/(tr2-tr1)*1e-9
echo "f_hi_ghz = $&f_hi_ghz"

* supply ends, ICTL held at 300 uA
alterparam ictl_ua=300
alterparam vsup=1.62
reset
tran 2p 28n
meas tran vlow avg v(vdd) from=14n to=28n
let vm = vlow/2
set vm = "$&vm"
set vlow = "$&vlow"
meas tran tr1 when v(clk)=$vm rise=2 td=14n
meas tran tr2 when v(clk)=$vm rise=7 td=14n
let f_low_vdd_ghz = 5/(tr2-tr1)*1e-9
meas tran ictl_low avg i(vmctl) from=$&tr1 to=$&tr2
let ictl_low_vdd_ua = ictl_low*1e6
echo "ictl_low_vdd_ua = $&ictl_low_vdd_ua"
set flow = "$&f_low_vdd_ghz"
echo "f_low_vdd_ghz = $&f_low_vdd_ghz"
alterparam vsup=1.98
reset
tran 2p 28n
meas tran vhigh avg v(vdd) from=14n to=28n
let vm = vhigh/2
set vm = "$&vm"
meas tran tr1 when v(clk)=$vm rise=2 td=14n
meas tran tr2 when v(clk)=$vm rise=7 td=14n
let f_high_vdd_ghz = 5/(tr2-tr1)*1e-9
meas tran ictl_high avg i(vmctl) from=$&tr1 to=$&tr2
let ictl_high_vdd_ua = ictl_high*1e6
echo "ictl_high_vdd_ua = $&ictl_high_vdd_ua"
echo "f_high_vdd_ghz = $&f_high_vdd_ghz"
let sens = ((f_high_vdd_ghz-$flow)/((f_high_vdd_ghz+$flow)/2))/((vhigh-$vlow)/((vhigh+$vlow)/2))
echo "sens = $&sens"
.endc
.end

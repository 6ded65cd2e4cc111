* vi_match: vi_conv alone at DC, its control at mid-range, the 1.00 GHz code's band pins (code 1),
* fed from a clean bench bias current and loaded by the real csa_ring master; ICTL for the V-I's own
* mismatch share (run with 30 samples) and its drift over temperature at a fixed bias current

.param ibias_ua=50

* supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* bias: bench current into the V-I's own diode, as bias_gen sources it
Ibias vdd ibias_m {ibias_ua*1e-6}
Vmbias ibias_m ibias 0
Cwb ibias 0 15f

* control at mid-range: both inputs at the detector's common mode, VDD - 0.5 V, through the filter's
* 2 kohm legs and 9 fF of wire
Ecm vcm 0 vdd 0 1
Vcm vcm vcx 0.5
Rcp vcx vcp 2k
Rcn vcx vcn 2k
Cwp vcp 0 9f
Cwn vcn 0 9f

* code 1: BAND0 high, BAND1 low, each through 1 kohm
Rb0 vdd band0 1k
Rb1 0 band1 1k

Xvi vdd 0 vcp vcn band0 band1 ibias ictl_v vi_conv
Vmctl ictl ictl_v 0
Cwi ictl 0 11f

* load: the ring itself, whose master diode takes ICTL
Xring vdd 0 ictl p1 p2 p3 csa_ring
Cp1 p1 0 7f
Cp2 p2 0 7f
Cp3 p3 0 7f

.control
set num_threads=1
op
let ictl_ua = i(vmctl) * 1e6
let ictl_v = v(ictl)
let vmid = v(vcp)
echo "ictl_ua = $&ictl_ua"
echo "ictl_v = $&ictl_v"
echo "vcm_v = $&vmid"
.endc
.end

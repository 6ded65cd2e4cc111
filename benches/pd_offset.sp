* pd_gilbert offset referred to phase, REF at 90 and 90 +- 10 deg, one mismatch sample
.param per = 1n
.param tedge = 50p
.param tref = 0.5n
.param phase = 90
.param vref_cm = 0.9
.param vref_a = 0.2
.param vic = 1.35
.param vid = 0
.param rl = 1.3k

VDD VDD 0 {vdd}

* bias: one bench reference, PMOS mirror into each block's own diode, two units (100 uA) into the
* detector's as bias_gen gives it
IREF PB 0 50u
XMB0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB1 IPDM PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB1B IPDM PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB2 IVI PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
VMI IPDM IPD 0

* REF: 100 ohm per pin, 50 ps edges, 0.4 Vpp per pin; the first edge is half height so the
* coupling caps start at the mean
VRPA RPA 0 PULSE({vref_cm-vref_a} {vref_cm+vref_a} {tref} {tedge} {tedge} {per/2-tedge} {per})
VRPB RPB RPA PWL(0 {vref_a} {tref} {vref_a} {tref+tedge} 0)
VRNA RNA 0 PULSE({vref_cm+vref_a} {vref_cm-vref_a} {tref} {tedge} {tedge} {per/2-tedge} {per})
VRNB RNB RNA PWL(0 {-vref_a} {tref} {-vref_a} {tref+tedge} 0)
RRP RPB REFP 100
RRN RNB REFN 100

* LO: complementary CMOS from the buffer, delayed by the phase, 0..VDD from the first edge on;
* before it both pins sit at VDD/2, so the detector's LO coupling caps start at the mean
VLPA LPA 0 PULSE(0 {vdd} {tref+phase/360*per} {tedge} {tedge} {per/2-tedge} {per})
VLPB LPS LPA PWL(0 {vdd/2} {tref+phase/360*per} {vdd/2} {tref+phase/360*per+tedge} 0)
VLNA LNA 0 PULSE({vdd} 0 {tref+phase/360*per} {tedge} {tedge} {per/2-tedge} {per})
VLNB LNS LNA PWL(0 {-vdd/2} {tref+phase/360*per} {-vdd/2} {tref+phase/360*per+tedge} 0)
RLP LPS LOP 50
RLN LNS LON 50
CLP LOP 0 15f
CLN LON 0 15f

VMS VDD VPD 0
XPD VPD 0 REFP REFN LOP LON IPD OUTP OUTN pd_gilbert

* load: filter and V-I input, outputs sensed for the filter's charging current
VMP OUTP FIP 0
VMN OUTN FIN 0
CWP OUTP 0 10f
CWN OUTN 0 10f
XLF FIP FIN VCP VCN 0 loop_filter
RB0 VDD B0 1k
RB1 0 B1 1k
XVI VDD 0 VCP VCN B0 B1 IVI ICTL vi_conv
XMR ICTL ICTL VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ic v(VCP)={vic+vid/2} v(VCN)={vic-vid/2}

.control
set num_threads=1
save v(OUTP) v(OUTN) i(VMP) i(VMN)
set degs = ( 80 90 100 )
foreach p $degs
  alterparam phase = $p
  * pre-charge the filter near the expected output (Kpd about 0.23 V/rad, zero near 91 deg)
  let vguess = 0.23 * ($p - 91) * 3.14159265 / 180
  alterparam vid = $&vguess
  reset
  tran 2p 31n 0 5p
  * mean over 20 whole periods; what the filter still draws is added back through RL (1.3 kohm)
  meas tran vop avg v(outp) from=10.5n to=30.5n
  meas tran von avg v(outn) from=10.5n to=30.5n
  meas tran iop avg i(VMP) from=10.5n to=30.5n
  meas tran ion avg i(VMN) from=10.5n to=30.5n
  let vd = vop - von + 1300 * (iop - ion)
  set vd$p = $&vd
end

* zero of the mean output, linear through the three points
let slope = ($vd100 - $vd80) / 20
let offset = -$vd90 / slope
let kpd = slope * 180 / 3.14159265
echo "kpd_v_per_rad = $&kpd"
echo "vd90 = $vd90"
echo "offset_deg = $&offset"
.endc
.end

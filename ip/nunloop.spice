* nunloop: 1.0 GHz phase-locked CSA ring oscillator, top level
* The blocks and their wiring only; the estimated inter-block wire loads are in benches/nunloop_wires.spice,
* which the benches include while the top is undrawn.

.subckt nunloop VDD VSS REFP REFN BAND0 BAND1 CLK

* bias
xbias VDD VSS ipd ivi ibuf bias_gen

* detector and filter
xpd VDD VSS REFP REFN lop lon ipd pdp pdn pd_gilbert
xlf pdp pdn vcp vcn VSS loop_filter

* V-I converter and ring
xvi VDD VSS vcp vcn BAND0 BAND1 ivi ictl vi_conv
xring VDD VSS ictl p1 p2 p3 csa_ring

* buffer: LO for the detector, CLK for the next stage
xbuf VDD VSS p1 p2 p3 ibuf lop lon CLK csa_buf

.ends nunloop

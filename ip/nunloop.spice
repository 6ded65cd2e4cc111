* nunloop: 1.0 GHz phase-locked CSA ring oscillator, top level
* Wiring and inter-block wire loads only (5 fF + 0.2 fF/um of expected run).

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

* wire loads
* bias lines, about 50 um each
cw_ipd ipd VSS 15f
cw_ivi ivi VSS 15f
cw_ibuf ibuf VSS 15f
* detector to filter, 20 um
cw_pdp pdp VSS 9f
cw_pdn pdn VSS 9f
* filter to V-I, 20 um
cw_vcp vcp VSS 9f
cw_vcn vcn VSS 9f
* V-I to ring master, 30 um
cw_ictl ictl VSS 11f
* ring to buffer, 10 um each
cw_p1 p1 VSS 7f
cw_p2 p2 VSS 7f
cw_p3 p3 VSS 7f
* buffer to detector LO
cw_lop lop VSS 15f
cw_lon lon VSS 15f
* CLK to the pin, 20 um
cw_clk CLK VSS 9f

.ends nunloop

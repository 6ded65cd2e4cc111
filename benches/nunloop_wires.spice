* nunloop's estimated wire loads for the whole-circuit decks: the inter-block nets' while the top is undrawn
* (5 fF + 0.2 fF/um of expected run), then the inner nets' of the blocks still simulated on their schematics
* Kept apart from ip/nunloop.spice so that the top's netlist holds only its blocks and their wiring, ready for
* LVS once it is drawn (LVS refuses ideal capacitors). Included after the top by every deck that places it as
* Xdut: the lines reach the top's inner nets by their flattened names (xdut.NET), CLK by the deck's own net.

* bias lines, about 50 um each
cw_ipd xdut.ipd 0 15f
cw_ivi xdut.ivi 0 15f
cw_ibuf xdut.ibuf 0 15f
* detector to filter, 20 um
cw_pdp xdut.pdp 0 9f
cw_pdn xdut.pdn 0 9f
* filter to V-I, 20 um
cw_vcp xdut.vcp 0 9f
cw_vcn xdut.vcn 0 9f
* V-I to ring master, 30 um
cw_ictl xdut.ictl 0 11f
* ring to buffer, 10 um each
cw_p1 xdut.p1 0 7f
cw_p2 xdut.p2 0 7f
cw_p3 xdut.p3 0 7f
* buffer to detector LO
cw_lop xdut.lop 0 15f
cw_lon xdut.lon 0 15f
* CLK to the pin, 20 um
cw_clk clk 0 9f

* The drawn blocks' own estimated wire loads (1 fF on each inner net, 5 fF on the buffer's VDDF), as their
* schematics carried them before they were drawn: a drawn block's netlist holds none, since its extraction
* brings its own and LVS refuses ideal elements, and the whole-circuit decks simulate these five blocks on
* their schematics until they run extracted there (signoff/pending, key blocks_in_loop)
* bias_gen (xbias)
cw_bias_x xdut.xbias.x 0 1f
cw_bias_d1 xdut.xbias.d1 0 1f
cw_bias_pg xdut.xbias.pg 0 1f
cw_bias_r1 xdut.xbias.r1 0 1f
cw_bias_r2 xdut.xbias.r2 0 1f
cw_bias_s1 xdut.xbias.s1 0 1f
cw_bias_s2 xdut.xbias.s2 0 1f
cw_bias_sd xdut.xbias.sd 0 1f
cw_bias_s xdut.xbias.s 0 1f
cw_bias_sa xdut.xbias.sa 0 1f
cw_bias_sa2 xdut.xbias.sa2 0 1f
cw_bias_sb xdut.xbias.sb 0 1f
cw_bias_sc xdut.xbias.sc 0 1f
cw_bias_sense xdut.xbias.sense 0 1f
cw_bias_k1 xdut.xbias.k1 0 1f
cw_bias_k2 xdut.xbias.k2 0 1f
cw_bias_kb xdut.xbias.kb 0 1f
cw_bias_kc xdut.xbias.kc 0 1f
* pd_gilbert (xpd)
cw_pd_gb xdut.xpd.gb 0 1f
cw_pd_ta xdut.xpd.ta 0 1f
cw_pd_tb xdut.xpd.tb 0 1f
cw_pd_gp xdut.xpd.gp 0 1f
cw_pd_gn xdut.xpd.gn 0 1f
cw_pd_gqp xdut.xpd.gqp 0 1f
cw_pd_gqn xdut.xpd.gqn 0 1f
cw_pd_glp xdut.xpd.glp 0 1f
cw_pd_gln xdut.xpd.gln 0 1f
cw_pd_gkp xdut.xpd.gkp 0 1f
cw_pd_gkn xdut.xpd.gkn 0 1f
cw_pd_sa xdut.xpd.sa 0 1f
cw_pd_sb xdut.xpd.sb 0 1f
cw_pd_sc xdut.xpd.sc 0 1f
cw_pd_sd xdut.xpd.sd 0 1f
cw_pd_top xdut.xpd.top 0 1f
* loop_filter (xlf)
cw_lf_zp xdut.xlf.zp 0 1f
cw_lf_zn xdut.xlf.zn 0 1f
* vi_conv (xvi)
cw_vi_sp xdut.xvi.sp 0 1f
cw_vi_sn xdut.xvi.sn 0 1f
cw_vi_xn xdut.xvi.xn 0 1f
cw_vi_vbp xdut.xvi.vbp 0 1f
cw_vi_vbc xdut.xvi.vbc 0 1f
cw_vi_xb xdut.xvi.xb 0 1f
cw_vi_nd xdut.xvi.nd 0 1f
cw_vi_nsd xdut.xvi.nsd 0 1f
cw_vi_ns0 xdut.xvi.ns0 0 1f
cw_vi_ns1 xdut.xvi.ns1 0 1f
cw_vi_nsx xdut.xvi.nsx 0 1f
cw_vi_b1n xdut.xvi.b1n 0 1f
cw_vi_vpk xdut.xvi.vpk 0 1f
cw_vi_nk xdut.xvi.nk 0 1f
cw_vi_kbp xdut.xvi.kbp 0 1f
cw_vi_yb xdut.xvi.yb 0 1f
cw_vi_q xdut.xvi.q 0 1f
cw_vi_qs xdut.xvi.qs 0 1f
* csa_buf (xbuf)
cw_buf_pb xdut.xbuf.pb 0 1f
cw_buf_vddf xdut.xbuf.vddf 0 5f
cw_buf_gby xdut.xbuf.gby 0 1f
cw_buf_gbn xdut.xbuf.gbn 0 1f
cw_buf_gbz xdut.xbuf.gbz 0 1f
cw_buf_a1 xdut.xbuf.a1 0 1f
cw_buf_b1 xdut.xbuf.b1 0 1f
cw_buf_h1 xdut.xbuf.h1 0 1f
cw_buf_f1 xdut.xbuf.f1 0 1f
cw_buf_a2 xdut.xbuf.a2 0 1f
cw_buf_b2 xdut.xbuf.b2 0 1f
cw_buf_h2 xdut.xbuf.h2 0 1f
cw_buf_f2 xdut.xbuf.f2 0 1f
cw_buf_a3 xdut.xbuf.a3 0 1f
cw_buf_b3 xdut.xbuf.b3 0 1f
cw_buf_h3 xdut.xbuf.h3 0 1f
cw_buf_f3 xdut.xbuf.f3 0 1f
cw_buf_e3 xdut.xbuf.e3 0 1f
cw_buf_e1 xdut.xbuf.e1 0 1f
cw_buf_fp xdut.xbuf.fp 0 1f
cw_buf_fn xdut.xbuf.fn 0 1f
cw_buf_e2 xdut.xbuf.e2 0 1f

* vco/ring_start: the ring's start-up from rest with a @KICK@ V kick, band codes 00000, 10000,
* 11111 at vctrl 0, vhold and vdd, the ring loaded as in ring_sweep: a balanced operating
* point a band, then each case in chunks of @CHUNK@ until the peak settles within @SETTLED@
* (above @FLOOR@ V, at most @WINDOW@). Each stop prints "pause requested" or "simulation
* interrupted": the transient pauses and resumes there. Largest step 4 ps, trapezoidal.
.param b0=0 b1=0 b2=0 b3=0 b4=0 vc=0 v1=0.5 v2=0.5 v3=0.5 v4=0.5 kick=@KICK@
Vdd vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
Xring vctrl b0 b1 b2 b3 b4 ip in qp qn vhold nb_vco vdd 0 ring
Xmux ip in qp qn cksel mxp mxn vdd 0 clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd 0 clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd 0 clk_buf
Xsel dp dn ip in qp qn rkp rkn cps_en cksel vdd 0 cps_sel
Cl1 ckp 0 4f
Cl2 ckn 0 4f
Cl3 rkp 0 2f
Cl4 rkn 0 2f
Vdp dp 0 {vdd-0.15}
Vdn dn 0 {vdd-0.15}
Vcps cps_en 0 0
* band code and vctrl static for each case
Vb0 b0 0 {vdd*b0}
Vb1 b1 0 {vdd*b1}
Vb2 b2 0 {vdd*b2}
Vb3 b3 0 {vdd*b3}
Vb4 b4 0 {vdd*b4}
Vvc vctrl 0 {vc}
.nodeset v(xring.s1p)={vdd-0.15} v(xring.s1n)={vdd-0.15} v(xring.s2p)={vdd-0.15}
+ v(xring.s2n)={vdd-0.15} v(xring.s3p)={vdd-0.15} v(xring.s3n)={vdd-0.15}
+ v(xring.s4p)={vdd-0.15} v(xring.s4n)={vdd-0.15}
.ic v(xring.s1p)={v1+kick/2} v(xring.s1n)={v1-kick/2} v(xring.s2p)={v2} v(xring.s2n)={v2}
+ v(xring.s3p)={v3} v(xring.s3n)={v3} v(xring.s4p)={v4} v(xring.s4n)={v4}
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
save v(xring.s1p) v(xring.s1n) v(xring.s2p) v(xring.s2n) v(xring.s3p) v(xring.s3n) v(xring.s4p) v(xring.s4n)
@CASES@
.endc
.end

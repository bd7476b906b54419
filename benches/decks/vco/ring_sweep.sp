* vco/ring_sweep: the ring, loaded as in rx_lane, over every band code at vctrl = vlo, vdd/2
* and vhi in ONE transient of @NPTS@ points, band and vctrl from B sources (pwl of time, no
* breakpoints); the bench reads half periods from the four stages' crossings and the swing
* from stage 1. Largest step 4 ps, trapezoidal (about 0.1 % low against 1 ps).
.option method=trap klu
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
* vctrl and band code b4..b0, point by point
@SRC@
* the ring's stage outputs start at a full swing, 45 degrees a stage (the first point's
* hold is longer)
.ic @IC@
.control
set wr_singlescale
set wr_vecnames
save v(xring.s1p) v(xring.s1n) v(xring.s2p) v(xring.s2n) v(xring.s3p) v(xring.s3n) v(xring.s4p) v(xring.s4n)
tran 1p @TSTOP@ 0 @TMAX@
let v1 = v(xring.s1p) - v(xring.s1n)
let v2 = v(xring.s2p) - v(xring.s2n)
let v3 = v(xring.s3p) - v(xring.s3n)
let v4 = v(xring.s4p) - v(xring.s4n)
wrdata @DAT@ v1 v2 v3 v4
.endc
.end

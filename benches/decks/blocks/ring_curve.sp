* Ring curve for the loop model (Architecture, "Model": cdr.py takes the measured curve):
* the ring with the lane's loads (clk_mux on I and Q, its two clk_buf, cps_sel with
* selection off, the latches' and demultiplexer's clock inputs as capacitance), biased
* from bias_gen, in ONE transient: band code and vctrl are stepped by PWL (@NPTS@
* points; the ring settles within a half period of a step, so each point is held for
* 0.15 ns plus ~3.5 half periods) and the bench reads the frequency of buffered I over
* the last part of each hold from the wrdata file.
* The bench first runs this deck on two points (ring_plan: band 10000 at vlo, band 00000
* at vhold, 4 ps largest step) to size the holds where the ring runs slower than planned.
Vdd vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
Xring vctrl b0 b1 b2 b3 b4 ip in qp qn vhold nb_vco vdd 0 ring
Xmux ip in qp qn cksel mxp mxn vdd 0 clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd 0 clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd 0 clk_buf
Xsel dp dn ip in qp qn rkp rkn cps_en cksel vdd 0 cps_sel
* the data latches' and demultiplexer's clock inputs as capacitance (as the lane's start)
Cl1 ckp 0 4f
Cl2 ckn 0 4f
Cl3 rkp 0 2f
Cl4 rkn 0 2f
* selector off, its data input idle at the CTLE's common mode
Vdp dp 0 {vdd-0.15}
Vdn dn 0 {vdd-0.15}
Vcps cps_en 0 0
* vctrl and band code b4..b0 stepped point by point (20 ps ramps)
@PWL@
* ring nodes started at full swing, 45 degrees a stage
.ic @IC@
.option method=gear
.tran 1p @TSTOP@ 0 @TMAX@
.control
set wr_singlescale
set wr_vecnames
run
let vi = v(ip) - v(in)
wrdata @DAT@ vi v(vctrl)
.endc
.end

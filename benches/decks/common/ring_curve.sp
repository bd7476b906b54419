* Ring with the lane's loads at band codes and vctrl held or stepped by the bench; the
* bench reads the frequency of buffered I from the wrdata file.
Vdd vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
Xring vctrl b0 b1 b2 b3 b4 ip in qp qn vhold nb_vco vdd 0 ring
Xmux ip in qp qn cksel mxp mxn vdd 0 clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd 0 clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd 0 clk_buf
Xsel dp dn ip in qp qn rkp rkn cps_en cksel vdd 0 cps_sel
* the data latches' and demultiplexer's clock inputs as capacitance
Cl1 ckp 0 4f
Cl2 ckn 0 4f
Cl3 rkp 0 2f
Cl4 rkn 0 2f
* selector off, its data input idle at the CTLE's common mode
Vdp dp 0 {vdd-0.15}
Vdn dn 0 {vdd-0.15}
Vcps cps_en 0 0
* vctrl and band code b4..b0
@STIMULUS@
* ring nodes started at full swing, 45 degrees a stage
.ic @IC@
.option @SOLVER@
.tran 1p @TSTOP@ 0 @TMAX@
.control
set wr_singlescale
set wr_vecnames
run
let vi = v(ip) - v(in)
wrdata @DAT@ @SAVE@
.endc
.end

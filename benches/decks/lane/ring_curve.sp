* Ring with the lane's loads (clk_mux on I, its two clk_buf, cps_sel with selection off)
* at one band code, vctrl held or stepped (@VCTRL@: a level or a PWL of levels): the
* bench reads the frequency of each held level from the rising zero crossings of
* buffered I in ring.dat. The operating point (bias lines up) is solved with the ring
* nodes held at full swing, so the ring runs at its own frequency from the first period.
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
Vdp dp 0 {vdd-0.15}
Vdn dn 0 {vdd-0.15}
Vcps cps_en 0 0
Vvc vctrl 0 @VCTRL@
@BAND@
.ic @IC@
* KLU: with the larger tails of vco_cell the default solver's operating point failed at
* nb_cml at one band or another (10001 or 10010 at tt, with or without rshunt or gmin);
* KLU solved every band from 01100 to 10111 at tt, ss and ff, and a band's frequency is the
* same to 1e-7
.option klu
* Largest step 4 ps, the whole lane's own (design review L6): the start point is read at
* the step that the lane runs, where the ring runs ~0.3 % slower than at 2 ps (the lane
* deck's comparison), and the start costs ~40 CPU-s instead of ~130 at 1 ps (the bench's
* CPU less the lane deck's; designer's 400-bit runs at tt of 2026-12-21: start vctrl
* 0.3498 V for 0.3493 V, the same eye over edges 250 to the end, 217.96 mV; whole lanes
* at tt / ss / ff: the same eyes, settle edges and solver iterations within a few counts
* of the signoff run of e0ad408)
.tran 1p @TSTOP@ 0 4p
.control
set wr_singlescale
set wr_vecnames
run
let vi = v(ip) - v(in)
wrdata ring.dat vi
.endc
.end

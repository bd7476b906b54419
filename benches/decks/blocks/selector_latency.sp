* Selector's timing for the loop model (Architecture, "Model": cdr.py steps the selector
* with its measured latency): cps_sel with selection on, ideal CML I and Q (each side
* vdd .. vdd - 0.3 V, Q 90 degrees behind I: the ring's buffered outputs) at
* 4 GHz x (1 + @FOFF@), and its ckrec input from the lane's clock path: clk_mux (select
* held at I: the rule's decisions are read, not fed back) and the two clk_buf biased from
* bias_gen, the latches' and demultiplexer's clock inputs as capacitance. Alternating
* data at 8 Gb/s (CML, +-0.15 V a side, 30 ps edges; a decision at every UI) slides its
* edges through the rule's regions. The bench reads data, cksel, I and the latches' clock from the wrdata
* file: the time from a data edge to the cksel change it causes, the delay of the clock
* path, and where, against the latches' clock, the rule's regions lie (clk_mux then
* retimes cksel onto the next Q edge, which the model steps itself).
Vdd vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
Ven cps_en 0 {vdd}
Vip ip 0 sin({vdd-0.15} 0.15 @FCK@ 0 0 0)
Vin in 0 sin({vdd-0.15} -0.15 @FCK@ 0 0 0)
Vqp qp 0 sin({vdd-0.15} 0.15 @FCK@ 0 0 -90)
Vqn qn 0 sin({vdd-0.15} -0.15 @FCK@ 0 0 -90)
@DATA@
Vks ks 0 0
Xmux ip in qp qn ks mxp mxn vdd 0 clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd 0 clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd 0 clk_buf
Cl1 ckp 0 4f
Cl2 ckn 0 4f
Cl3 rkp 0 2f
Cl4 rkn 0 2f
Xsel datap datan ip in qp qn rkp rkn cps_en cksel vdd 0 cps_sel
* cksel drives clk_mux's select (two transmission-gate gates) and wire: ~2 fF
Cks cksel 0 2f
* no operating point: Newton fails on it (enabled comparators at 0 V differential, the
* flip-flops' storage nodes), so the run starts from rest (uic) as at power-up; bias_gen
* and the clock path settle within the @IDLE@ before the first data edge
.option method=gear
.tran 0.5p @TSTOP@ 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
let vd = v(datap) - v(datan)
let vi = v(ip) - v(in)
let vck = v(ckp) - v(ckn)
wrdata selector_latency.dat vd v(cksel) vi vck
.endc
.end

* vco/ring_sweep: the ring's frequency over every band code and the fine-tune range
* (Specification, Part 2, rows vco_low, vco_high, vco_top, vco_step, vco_overlap).
* The ring loaded as in rx_lane: clk_mux on I and Q, its two clk_buf, cps_sel with
* selection off (its data input idle at the CTLE's common mode), the data latches' and the
* demultiplexer's clock inputs as capacitance (4 fF a side on the latches' clock, 2 fF a
* side on the selector's and demultiplexer's), biased from bias_gen. vctrl is driven
* ideally (in the lane: the loop filter and the pump), vhold is vco_tune's own reference.
* ONE transient of @NPTS@ points: every band code at vctrl = vlo, vdd/2 and vhi (the pump's
* measured window), band 00000 at vlo, vdd/2, vhi, then 00001 at vlo, ... Band code b4..b0
* and vctrl come from B sources, piecewise-linear functions of time with 20 ps ramps (no
* breakpoints); each point is held for a settling time (longer after a band step than
* after a vctrl step) and then a window of 1.5 planned half periods, in which the bench
* reads the half period from the zero crossings of the four stages' differential outputs
* (each stage crossing to crossing) and the swing from stage 1's peak (schedule and
* reasons in the bench).
* Largest step 4 ps, trapezoidal rule. Against a 1 ps step (trapezoidal; designer's runs at
* tt of 2026-12-21, all 96 points on one schedule) the frequency reads 0.02 to 0.22 % low,
* 0.11 % on average, growing with frequency (band 00000: 0.02-0.04 %, 10000: 0.08-0.13 %,
* 11111: 0.18-0.22 %): fmin 2.1906 GHz for 2.1910, fmax 6.458 for 6.472, band_step_pct
* 3.133 for 3.133, overlap_pct 15.92 for 15.97, for a quarter of the CPU (807 CPU-s at
* 1 ps). On 9 points, gear at 4 ps read 0.07-0.9 % low, gear at 2 ps as trapezoidal at
* 4 ps for twice its CPU, and trapezoidal and gear at 1 ps agreed within 0.05 %.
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

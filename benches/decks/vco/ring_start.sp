* vco/ring_start: the ring's start-up from rest with a 1 mV kick (Specification, Part 2,
* row vco_start), worst over band codes 00000, 10000 and 11111 and vctrl at 0, vhold
* (vdd/2) and vdd: nine cases in one session, the ring loaded and biased as in ring_sweep
* (clk_mux, its two clk_buf, cps_sel off, the latches' and demultiplexer's clock inputs as
* capacitance, bias_gen).
* From rest: for each band code an operating point at vctrl = vhold with every stage's two
* sides started equal (.nodeset) gives the balanced state (the bench fails if any stage's
* sides differ by more than 1 uV in all); each of the band's three transients then starts
* with every stage's two outputs held at that state's common level by .ic, except stage
* 1, whose sides are kick = @KICK@ (volts) apart; every other node starts at the transient's
* own operating point with those outputs held. (At vctrl = 0 and vdd the balanced level is
* within 1.3 mV of vhold's at tt.)
* Stop: the transient runs in chunks of @CHUNK@ and is cut once the peak of
* |v(s1p) - v(s1n)| over the last chunk is within @SETTLED@ of the peak over the chunk before
* (and above @FLOOR@ V); at most @WINDOW@. The bench reads the time to 80 % of the last
* chunk's peak from each case's wrdata file. At each stop ngspice prints "pause requested"
* or, for some first stops, "Too many iterations without convergence", and "simulation
* interrupted": the transient paused there and resumed (the waveforms are continuous, and
* runs first stopped at 0.6, 0.8 and 1.2 ns gave the same start times within 1 ps).
* Largest step 4 ps, trapezoidal rule: against 1 ps (designer's runs at tt of 2026-12-21)
* the nine start times agree within 1.5 ps (0.166 to 0.450 ns), for a third of the CPU.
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

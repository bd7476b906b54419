* ring_jitter: the ring's jitter at the loop's lock in a transient with seeded TRRANDOM
* sources across each noisy device (includes ring_jitter_lock.inc, ring_jitter_noise.inc);
* output v(ip) - v(in) and v(s1p) - v(s1n) at every solver point.
*   python3 -m benches.ring_jitter --corner tt --k 10 --dir RUNDIR   (writes the includes)
Vdd vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
.include ring_jitter_lock.inc
Xt vctrl tunep tunen vhold vdd 0 vco_tune
X1 s4n s4p s1p s1n tunep tunen b0 b1 b2 b3 b4 nb_vco vdd 0 vco_cell
X2 s1p s1n s2p s2n tunep tunen b0 b1 b2 b3 b4 nb_vco vdd 0 vco_cell
X3 s2p s2n s3p s3n tunep tunen b0 b1 b2 b3 b4 nb_vco vdd 0 vco_cell
X4 s3p s3n s4p s4n tunep tunen b0 b1 b2 b3 b4 nb_vco vdd 0 vco_cell
XbI s1p s1n ip in nb_vco vdd 0 clk_buf
XbQ s3p s3n qp qn nb_vco vdd 0 clk_buf
* the clock mux's and phase selector's inputs with their wire, as in ring_noise
Cl1 ip 0 8f
Cl2 in 0 8f
Cl3 qp 0 8f
Cl4 qn 0 8f
.include ring_jitter_noise.inc
* gear: the ring_noise deck's method; KLU is safe in a transient (only .noise breaks on it)
.option method=gear klu
.control
set wr_singlescale
set wr_vecnames
run
let vi = v(ip) - v(in)
let vs1 = v(s1p) - v(s1n)
wrdata ring_jitter.dat vi vs1
.endc
.end

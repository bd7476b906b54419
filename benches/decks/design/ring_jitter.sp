* ring_jitter: the ring's jitter at the loop's lock, in a transient with seeded noise
* sources (design review P3; Specification, Part 2, row rj_stated: "ring (from its noise)").
* Run (it writes this deck's two includes into RUNDIR, runs it and reads it):
*     python3 -m benches.ring_jitter --corner tt --k 10 --dir RUNDIR
* or, once those includes are in RUNDIR:
*     python3 -m benches.spice benches/decks/design/ring_jitter.sp --corner tt --dir RUNDIR
*
* The ring as deck blocks/ring_noise builds it from its leaves: bias_gen, vco_tune, four
* vco_cell crossed into a loop, clk_buf on stage 1 (I) and stage 3 (Q) with 8 fF a side
* for the mux's and selector's inputs and their wire. vctrl is held by an ideal source
* (the loop filter's own noise is not the ring's), band and vctrl are where the ring runs
* at 4 GHz at this corner (model/jtol.py lock_point, as the blocks bench finds them).
*   ring_jitter_lock.inc   band sources, vctrl, start-up .ic, the .tran line
*   ring_jitter_noise.inc  .options seed, and one TRRANDOM current source (gaussian,
*                          held for ts) across each noisy device, sized from that device's
*                          .noise at the ring's balanced operating point (every stage at
*                          its crossing): sigma = K sqrt(S / (2 ts)), S one-sided white
* Output: v(ip) - v(in) (the I buffer's output, what the clock path sees) and
* v(s1p) - v(s1n) (stage 1) at every solver point, for the crossings.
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

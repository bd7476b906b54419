* ring: the ara-lock half-rate ring oscillator (parent; includes no leaves, which the
* decks receive from signoff or benches/spice.py).
* Ports: vctrl b0 b1 b2 b3 b4 ip in qp qn vhold nb vdd vss
* vhold is vco_tune's reference (vdd/2), the level at which lf_hold parks vctrl.
* Four non-inverting vco_cell stages in a loop; the loop closes crossed (stage 4's
* outputs swapped into stage 1), which is the one inversion. Each stage is 1/8 period
* (45 degrees), so stage 3 lags stage 1 by 90 degrees: I = stage 1, Q = stage 3, each
* through a clk_buf (CML, 0.34 V a side). vco_tune turns vctrl into tunep/tunen for all
* four cells. nb is the ring's bias line (nb_vco). Band code b4..b0: 00000 lowest,
* 11111 highest; ~2.5 % a code; 4 GHz near 10000 at vctrl = vdd/2 (tt).
* Loads that are not here: the clock mux and the phase selector on ip/in/qp/qn (~4 fF
* a side each, put by the deck or rx_lane). Every net here is a port of a leaf, so each
* already carries the leaf's {0.15f*wire}.
.subckt ring vctrl b0 b1 b2 b3 b4 ip in qp qn vhold nb vdd vss
Xt vctrl tunep tunen vhold vdd vss vco_tune
X1 s4n s4p s1p s1n tunep tunen b0 b1 b2 b3 b4 nb vdd vss vco_cell
X2 s1p s1n s2p s2n tunep tunen b0 b1 b2 b3 b4 nb vdd vss vco_cell
X3 s2p s2n s3p s3n tunep tunen b0 b1 b2 b3 b4 nb vdd vss vco_cell
X4 s3p s3n s4p s4n tunep tunen b0 b1 b2 b3 b4 nb vdd vss vco_cell
XbI s1p s1n ip in nb vdd vss clk_buf
XbQ s3p s3n qp qn nb vdd vss clk_buf
.ends ring

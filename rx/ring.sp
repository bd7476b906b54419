* ring (parent): four vco_cell stages closed crossed; I (stage 1) and Q (stage 3) via clk_buf.
.subckt ring vctrl b0 b1 b2 b3 b4 ip in qp qn vhold nb vdd vss
Xt vctrl tunep tunen vhold vdd vss vco_tune
X1 s4n s4p s1p s1n tunep tunen b0 b1 b2 b3 b4 nb vdd vss vco_cell
X2 s1p s1n s2p s2n tunep tunen b0 b1 b2 b3 b4 nb vdd vss vco_cell
X3 s2p s2n s3p s3n tunep tunen b0 b1 b2 b3 b4 nb vdd vss vco_cell
X4 s3p s3n s4p s4n tunep tunen b0 b1 b2 b3 b4 nb vdd vss vco_cell
XbI s1p s1n ip in nb vdd vss clk_buf
XbQ s3p s3n qp qn nb vdd vss clk_buf
.ends ring

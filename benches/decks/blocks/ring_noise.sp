* ring_noise: the ring built from its leaves at the loop's lock (band, vctrl), its four cells
* on their own supply through a 0 V ammeter: stage 1's output (slew at its crossings, the
* period) and the cells' current, one short transient.
Vdd vdd 0 {vdd}
Vcell vdd vddr 0
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
Vvc vctrl 0 @VCTRL@
@BANDS@
Xt vctrl tunep tunen vhold vdd 0 vco_tune
X1 s4n s4p s1p s1n tunep tunen b0 b1 b2 b3 b4 nb_vco vddr 0 vco_cell
X2 s1p s1n s2p s2n tunep tunen b0 b1 b2 b3 b4 nb_vco vddr 0 vco_cell
X3 s2p s2n s3p s3n tunep tunen b0 b1 b2 b3 b4 nb_vco vddr 0 vco_cell
X4 s3p s3n s4p s4n tunep tunen b0 b1 b2 b3 b4 nb_vco vddr 0 vco_cell
XbI s1p s1n ip in nb_vco vdd 0 clk_buf
XbQ s3p s3n qp qn nb_vco vdd 0 clk_buf
Cl1 ip 0 8f
Cl2 in 0 8f
Cl3 qp 0 8f
Cl4 qn 0 8f
* ring nodes started at full swing, 45 degrees a stage
.ic @IC@
.option method=gear
.tran 0.5p @TSTOP@ 0 0.5p
.control
set wr_singlescale
set wr_vecnames
run
let vs1 = v(s1p) - v(s1n)
let icell = i(Vcell)
linearize vs1 icell
wrdata ring_noise.dat vs1 icell
.endc
.end

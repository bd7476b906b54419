* offset_session: the calibration and the flip points of one half of the slices (bench
* mismatch), one transient that the bench drives through ngspice's pipe mode (stop,
* read, alter, resume); this deck holds no analysis. The slices (one without mismatch,
* one a seed with drawn delvtrand; XOR, pump and bleed left out) share the supply, vcm (an
* ideal source at rx_term's level, deck vcm_level: with cal_en = 1 while calibrating,
* altered to the cal_en = 0 level for the flip points) and an ideal 4 GHz CML clock
* running throughout, as clk_buf gives the latches. Each slice has its own trim sources
* and its own input, inp/inn = vcm +- din/2: din = 0 while calibrating (rx_term isolates
* the input and ties it to vcm), else the bisection's value, equal at DC to the pads'
* differential input. No operating point: the transient starts (uic) from the start
* deck's state, node by node (.ic); each slice's bias lines start at its own bias_gen's
* operating point (deck supply_op), held there through 1 ohm for the first 20 ps.
.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 klu
.include @SLICES@
VSUP vdd 0 {vdd}
VVCM vcm 0 @VCM@
@CLOCK@
@INSTANCES@
@IC@
@SAVE@

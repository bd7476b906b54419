* offset_held: the calibration and the flip points of one half of the slices (bench
* mismatch), one transient that the bench drives through ngspice's pipe mode (stop,
* read, alter, resume); this deck holds no analysis. The slices (one without mismatch,
* one a seed with drawn delvtrand; XOR, pump and the demultiplexer's converters left
* out) have their latches' clock coupling held (variant dc): each tail gate is nb plus a
* share (hold_gt, hold_gr, from the start state) of its clock pin against the other, so
* that a clock level held between edges holds each latch tracking or holding, as the
* running clock does between its edges. ck and ckb (PWL) follow the bench's schedule:
* each decision's latch tracking while codes, input and vcm settle to their DC point,
* then, for an edge decision, its sampling edge. Each slice has its own trim sources and
* its own input, inp/inn = vcm +- din/2 (din = 0 while calibrating: rx_term isolates the
* input and ties it to vcm; else the bisection's value). vcm is an ideal source at
* rx_term's level (deck vcm_level): with cal_en = 1 while calibrating, altered to the
* cal_en = 0 level for the flip points. No operating point: the transient starts (uic)
* from the start deck's state, node by node (.ic). Default sparse solver and trapezoidal
* integration: with KLU, 33 slices stopped at the first breakpoint after 50 ps steps,
* and with gear, at a clock edge after 10 to 50 ps steps ("Timestep too small", at
* nb_cml; designer's runs of 2026-12-22 at tt); trapezoidal ran on.
.option method=trap reltol=1e-3 vntol=1e-5 abstol=1e-10
.param @HOLDS@
.include @SLICES@
VSUP vdd 0 {vdd}
VVCM vcm 0 @VCM@
@CLOCK@
@INSTANCES@
@IC@
@SAVE@

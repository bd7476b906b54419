* lock_point: the detector's mean pump current in the slices of one half of a pass (bench
* mismatch; design review L1, P1). Each slice (one without mismatch, one a seed) takes
* 8 Gb/s alternating data at its CTLE input, inp/inn = vcm +- dat around vcm (an ideal
* source at rx_term's level with cal_en = 0, deck vcm_level), with its trims at the codes
* its calibration gave; its pd (four latches, two XOR) drives its own drawn chargepump,
* with its drawn cps_bleed off (cps_en = 0, TRACK), into an ideal vctrl source at vdd/2.
* i(Vct) > 0 while the pump sources into vctrl. Ideal 4 GHz CML clock, each side between
* vdd and vdd - 0.3 V, 25 ps edges: the latches sample at 12.5 ps + n 125 ps. Each
* slice's data take its own phases one after the other (gates g0, g1, ... switch them
* over 5 ps); each mean is taken over one data period. No operating point: the transient
* starts (uic) from the start deck's state, node by node (.ic); each slice's bias_gen,
* pump and bleed start at their own operating point (deck supply_op), held there through
* 1 ohm for the first 20 ps (B sources Bh*).
.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 klu
.include @SLICES@
VSUP vdd 0 {vdd}
VVCM vcm 0 @VCM@
@CLOCK@
@INSTANCES@
@IC@
@SAVE@
.control
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
@MEAS@
.endc

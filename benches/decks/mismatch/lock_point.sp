* lock_point: the detector's mean pump current in half a pass's slices (one without mismatch,
* one a seed), 8 Gb/s alternating data at each phase in turn, trims at their calibrated
* codes, ideal 4 GHz clock, vctrl held at vdd/2. No operating point: from the start deck's
* state (.ic); bias_gen, pump and bleed held at supply_op's levels for the first 20 ps.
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

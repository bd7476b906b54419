* offset_session: calibration and flip points of half the slices, one transient driven through
* ngspice's pipe mode (no analysis here). Shared supply, vcm and ideal 4 GHz clock; each
* slice its own trims and input. From the start deck's state (.ic), bias lines held at
* supply_op's levels for the first 20 ps.
.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 klu
.include @SLICES@
VSUP vdd 0 {vdd}
VVCM vcm 0 @VCM@
@CLOCK@
@INSTANCES@
@IC@
@SAVE@

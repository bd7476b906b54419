* offset_decision: the first bit of one data latch in every slice (bench mismatch).
* The slices (one without mismatch, one a seed with drawn delvtrand) share the supply,
* vcm (an ideal source at rx_term's level, deck vcm_level: with cal_en = 1 while
* calibrating, with cal_en = 0 while the flip points are measured) and an ideal 4 GHz
* CML clock, each side between vdd and vdd - 0.3 V with 25 ps edges, as clk_buf gives the
* latches. Each slice has its own trim sources and its own input, inp/inn = vcm +- vin/2:
* vin = 0 while calibrating (rx_term isolates the input and ties it to vcm), else the
* bisection's vin, equal at DC to the pads' differential input.
* The operating point is found with every latch held at its clocked state (.ic): its
* tail gates at their levels for the clock's start (clock_levels deck), the drain of its
* tail that is off, and, if it holds, its outputs at a held 1. So the deciding latch
* starts tracking its input with no held bit.
* The clock's first edge (0 to 25 ps, crossing at 12.5 ps) makes it sample (L1 when ck
* starts high and falls, L2 when ck starts low and rises); its bit is read at 100 ps on
* its converter's output (ev or od) after L3 or L4 has passed it on.
.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 klu noopiter
.include @SLICES@
VSUP vdd 0 {vdd}
VVCM vcm 0 @VCM@
@CLOCK@
@INSTANCES@
@IC@
.control
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set filetype=binary
write @RAW@
.endc

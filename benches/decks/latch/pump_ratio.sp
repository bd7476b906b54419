* latch/pump_ratio: 65 copies of the pump as rx_lane wires it (bias_gen, chargepump,
* cps_bleed), one without mismatch and one a seed with delvtrand on every transistor;
* vctrl and the bleed held at vdd/2. Two operating points: err = 1 (up, bleed), ref = 1 (down).
VSUP vdd 0 {vdd}
VERR err 0 @VDD@
VERRB errb 0 0
VREF ref 0 0
VREFB refb 0 @VDD@
VEN cps_en 0 @VDD@
@COPIES@
* KLU: the 65 copies' operating points solve far faster than with Sparse. rshunt: with
* err low the up stack's inner nodes float, and ff's down op found no solution without it.
.option klu rshunt=1e12
.control
op
@READ_UP@
alter VERR dc = 0
alter VERRB dc = @VDD@
alter VREF dc = @VDD@
alter VREFB dc = 0
op
@READ_DN@
rusage all
.endc
.end

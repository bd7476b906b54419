* latch/pump_ratio: the charge pump's ratio up / (2 down) and the bleed's bleed / down over
* the Specification's 64 mismatch seeds, DC only (design review P1; project row pump_ratio).
* 65 copies of the pump as rx_lane wires it (bias_gen -> nb_cp -> chargepump and
* cps_bleed): one without mismatch (the cells as given) and one for each seed, in which
* every transistor of bias_gen, chargepump and cps_bleed carries its delvtrand (bench
* latch writes them with the mismatch bench's law). Each copy's vctrl and its bleed's
* vctrl are held at vhold = vdd/2 by their own 0 V-referenced sources, through which the
* currents are read. Two operating points: err = 1, ref = 0 (up current, 2 Icp, and the
* bleed with cps_en = 1), then err = 0, ref = 1 (down current).
VSUP vdd 0 {vdd}
VERR err 0 @VDD@
VERRB errb 0 0
VREF ref 0 0
VREFB refb 0 @VDD@
VEN cps_en 0 @VDD@
@COPIES@
* KLU: the two operating points of the 65 copies in ~16 CPU-s instead of ~215 (Sparse)
.option klu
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

* supply_op: each slice's drawn bias_gen, chargepump and cps_bleed alone at their operating
* point (cps_en on vss, err and ref at 1, vctrl at vdd/2): the .ic of those nodes elsewhere.
* rshunt 1 Gohm gives the bleed's off stack a solution (it moves the bias lines ~2 uV).
.option klu rshunt=1e9
.include @SLICES@
VSUP vdd 0 {vdd}
@DEFS@
@INSTANCES@
.control
op
set filetype=binary
write @RAW@
.endc

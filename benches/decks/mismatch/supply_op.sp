* supply_op: one slice's own bias_gen, chargepump and cps_bleed alone at their operating
* point (bench mismatch). The copies are the slices' drawn cells (the slice without
* mismatch and one a seed), wired as rx_lane wires them (cps_en on vss, as in TRACK), the
* pump's err and ref at 1 (ref stands at 1 under alternating data, err half the time) and
* vctrl at vdd/2; the bias lines carry nothing else (the tails' gates draw no DC current).
* Their node voltages are the .ic of the same nodes in the decks that start from the start
* state: a drawn bias line settles in ~0.5 ns (200 fF on ~1.7 kohm) and the pump's series
* stacks in several ns, both longer than the first decisions or the lock point's first
* window wait.
* rshunt: the bleed's off stack (cps_en on vss) leaves internal nodes held by leakage
* alone; 1 Gohm to ground gives the op a solution there (1 Tohm left 55 of 65 slices
* unsolved at ff) and moves the bias lines by about 2 uV.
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

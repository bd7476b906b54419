* bias_op: each slice's own bias_gen alone at its operating point (bench mismatch). The
* copies are the slices' drawn bias_gen (the one without mismatch and one a seed), each
* with its own lines and nothing on them (the tails' gates draw no DC current). Their
* levels are the .ic of each slice's bias lines in the decks that start from the start
* state, so that a drawn bias line does not still settle (its 200 fF against ~1.7 kohm,
* ~0.5 ns) while the first decisions are taken.
.option klu
.include @SLICES@
VSUP vdd 0 {vdd}
@INSTANCES@
.control
op
@PRINT@
.endc

* Far-end source alone: victim PWL (open circuit) behind 50 ohm per side, 150 fF pad
* capacitance per side, into a matched 100 ohm differential load.
.include @SOURCE@
Rs1 svp txp 50
Rs2 svn txn 50
Cp1 txp 0 150f
Cp2 txn 0 150f
Rl1 txp 0 50
Rl2 txn 0 50
.tran 0.5p @TSTOP@ 0 0.5p
.control
set wr_singlescale
set wr_vecnames
run
let vtx = v(txp) - v(txn)
linearize vtx
wrdata tx.dat vtx
.endc
.end

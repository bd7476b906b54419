* stand-in: divide-by-2 from the ideal flip-flop
.subckt div2 ck ckb q qb rst vdd vss
Xf qb ck q vdd vss dff
Bqb qb vss V = v(vdd) - v(q)
.ends div2

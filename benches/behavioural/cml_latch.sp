* stand-in: ideal track-and-hold with a regenerating output, transparent while ck > ckb
.subckt cml_latch d db ck ckb q qb trimp trimn nb vdd vss
E1 xi vss d db 1
S1 xi x ck ckb swl
C1 x vss 5f
Rt1 trimp vss 1e9
Rt2 trimn vss 1e9
Bq q vss V = v(vdd) - 0.15 + 0.15*tanh(40*v(x))
Bqb qb vss V = v(vdd) - 0.15 - 0.15*tanh(40*v(x))
.model swl sw vt=0 vh=0 ron=200 roff=1e12
.ends cml_latch

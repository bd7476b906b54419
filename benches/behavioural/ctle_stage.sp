* stand-in: linear peaking stage (zero 1.3 GHz, poles 5 and 12 GHz), common mode vdd-0.15
.subckt ctle_stage inp inn outp outn trimp trimn nb vdd vss
E1 x vss inp inn 1
R1 x y 3k
C1 x y 41f
R2 y vss 1k
E2 z vss y vss 3.7
R3 z w 1k
C3 w vss 13f
Bp outp vss V = v(vdd) - 0.15 + 0.5*v(w)
Bn outn vss V = v(vdd) - 0.15 - 0.5*v(w)
R4 trimp outp 1
R5 trimn outn 1
.ends ctle_stage

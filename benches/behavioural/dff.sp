* stand-in: master-slave flip-flop of two ideal track-and-holds, rising edge, 2 ps output pole
.subckt dff d ck q vdd vss
Bckb ckb vss V = v(vdd) - v(ck)
S1 d m ckb ck swd
Cm m vss 2f
Em mb vss m vss 1
S2 mb s ck ckb swd
Cs s vss 2f
Bq qi vss V = v(vdd)*0.5*(1 + tanh(15*(v(s) - v(vdd)/2)))
Rq qi q 1k
Cq q vss 2f
.model swd sw vt=0 vh=0.02 ron=500 roff=1e12
.ends dff

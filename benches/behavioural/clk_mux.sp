* stand-in: ideal 2:1 mux (no retiming: the lane runs with selection off)
.subckt clk_mux ip in qp qn cksel outp outn vdd vss
Bs s vss V = 0.5*(1+tanh(50*(v(cksel) - v(vdd)/2)))
Bp outp vss V = v(vdd) - 0.15 + 0.15*tanh(20*((1-v(s))*v(ip,in) + v(s)*v(qp,qn)))
Bn outn vss V = v(vdd) - 0.15 - 0.15*tanh(20*((1-v(s))*v(ip,in) + v(s)*v(qp,qn)))
.ends clk_mux

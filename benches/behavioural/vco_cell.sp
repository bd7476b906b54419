* stand-in: first-order non-inverting delay cell; its rate g sets the ring's frequency,
* 2.5 % a band step, about 2 GHz/V of tune difference at 4 GHz
.subckt vco_cell inp inn outp outn tunep tunen b0 b1 b2 b3 b4 nb vdd vss
Bg g vss V = 1.025^((v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/v(vdd) - 16) * (1 + 0.5*v(tunep,tunen))
Bs vss s I = 25.1e-3*v(g)*(0.3*tanh(5*v(inp,inn)) - v(s))
Cs s vss 1p
Bp outp vss V = v(vdd) - 0.15 + 0.5*v(s)
Bn outn vss V = v(vdd) - 0.15 - 0.5*v(s)
.ends vco_cell

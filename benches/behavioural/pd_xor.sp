* stand-in: ideal CML exclusive-or
.subckt pd_xor a ab b bb y yb vdd vss
By y vss V = v(vdd) - 0.15 - 0.15*tanh(30*v(a,ab))*tanh(30*v(b,bb))
Byb yb vss V = v(vdd) - 0.15 + 0.15*tanh(30*v(a,ab))*tanh(30*v(b,bb))
.ends pd_xor

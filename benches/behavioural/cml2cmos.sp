* stand-in: ideal CML-to-CMOS with a 2 ps output pole
.subckt cml2cmos inp inn out vdd vss
B1 o1 vss V = v(vdd)*0.5*(1 + tanh(15*v(inp,inn)))
R1 o1 out 1k
C1 out vss 2f
.ends cml2cmos

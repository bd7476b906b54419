* stand-in: ideal limiting CML buffer
.subckt clk_buf inp inn outp outn nb vdd vss
Bp outp vss V = v(vdd) - 0.15 + 0.15*tanh(20*v(inp,inn))
Bn outn vss V = v(vdd) - 0.15 - 0.15*tanh(20*v(inp,inn))
.ends clk_buf

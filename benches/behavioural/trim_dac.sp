* stand-in: no trim current
.subckt trim_dac s b0 b1 b2 b3 b4 outp outn nb vdd vss lsb=1
R1 outp vss 1e12
R2 outn vss 1e12
.ends trim_dac

* stand-in: tune difference equal to vctrl - vdd/2, common mode vdd/2
.subckt vco_tune vctrl tunep tunen vref vdd vss
Bp tunep vss V = v(vdd)/2 + 0.5*(v(vctrl) - v(vdd)/2)
Bn tunen vss V = v(vdd)/2 - 0.5*(v(vctrl) - v(vdd)/2)
Rref1 vdd vref 40k
Rref2 vref vss 40k
.ends vco_tune

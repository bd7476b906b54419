* stand-in: tune difference equal to vctrl - vdd/2, common mode vdd/2
.subckt vco_tune vctrl tunep tunen vdd vss
Bp tunep vss V = v(vdd)/2 + 0.5*(v(vctrl) - v(vdd)/2)
Bn tunen vss V = v(vdd)/2 - 0.5*(v(vctrl) - v(vdd)/2)
.ends vco_tune

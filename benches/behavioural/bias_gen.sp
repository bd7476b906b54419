* stand-in: bias lines as stiff sources at the transistor reference's gate voltage
.subckt bias_gen nb_cml nb_vco nb_cp vdd vss
V1 nb_cml vss 0.42
V2 nb_vco vss 0.42
V3 nb_cp vss 0.42
.ends bias_gen

* bias_gen: three resistor-defined bias lines (CML tails, ring, charge pump).
.subckt bias_gen nb_cml nb_vco nb_cp vdd vss
* (vdd - Vgs) / 5.6 kohm = 50 uA at tt into a 4-fin diode
Rcml vdd nb_cml {5.6k*rscale}
Ncml nb_cml nb_cml vss vss nmos_lvt l=20n nfin=4
Rvco vdd nb_vco {5.6k*rscale}
Nvco nb_vco nb_vco vss vss nmos_lvt l=20n nfin=4
Rcp vdd nb_cp {5.6k*rscale}
Ncp nb_cp nb_cp vss vss nmos_lvt l=20n nfin=4
* 200 fF a line: with the diode's ~2.5 kohm, filters tail kickback below ~300 MHz
Cdcml nb_cml vss {200f*cscale}
Cdvco nb_vco vss {200f*cscale}
Cdcp nb_cp vss {200f*cscale}
* wire load of every net
Cw1 nb_cml vss {0.15f*wire}
Cw2 nb_vco vss {0.15f*wire}
Cw3 nb_cp vss {0.15f*wire}
Cw4 vdd vss {0.15f*wire}
.ends bias_gen

* bias_gen: three bias lines for the CML tails, the VCO and the charge pump.
* Each line is the gate+drain of a diode-connected nmos_lvt nfin=4 that carries
* (vdd - Vgs)/R from an ideal resistor of its own: 50 uA at tt (Vgs = 0.42 V at
* 12.5 uA/fin). A tail of nfin=4k mirrors k x 50 uA; since the current is 1/R, the
* swing I*R of a resistor load (same rscale) holds over the +-15 % resistor spread.
* Three separate references (3 x 50 uA = 0.15 mA at tt) so that the VCO's and the
* charge pump's kickback never reach the CTLE's tails; no shared node but vdd/vss.
* Built: 0.15 mA total at tt (the plan's 0.1 mA plus one 50 uA reference).
.subckt bias_gen nb_cml nb_vco nb_cp vdd vss
* (0.70 V - 0.42 V) / 5.6 kohm = 50 uA at tt
Rcml vdd nb_cml {5.6k*rscale}
Ncml nb_cml nb_cml vss vss nmos_lvt l=20n nfin=4
Rvco vdd nb_vco {5.6k*rscale}
Nvco nb_vco nb_vco vss vss nmos_lvt l=20n nfin=4
Rcp vdd nb_cp {5.6k*rscale}
Ncp nb_cp nb_cp vss vss nmos_lvt l=20n nfin=4
* 200 fF decoupling a line: 1/gm of the diode (~2.5 kohm) x 200 fF = 0.5 ns, so
* switching kickback from the tails' drains is filtered below ~300 MHz
Cdcml nb_cml vss {200f*cscale}
Cdvco nb_vco vss {200f*cscale}
Cdcp nb_cp vss {200f*cscale}
* wire load of every net
Cw1 nb_cml vss {0.15f*wire}
Cw2 nb_vco vss {0.15f*wire}
Cw3 nb_cp vss {0.15f*wire}
Cw4 vdd vss {0.15f*wire}
.ends bias_gen

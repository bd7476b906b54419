* deff: double-edge flip-flop of cps_sel, two transmission-gate latches and an output mux.
.subckt deff d cka ckab ckb ckbb qb vdd vss
* latch a: open while cka is low, holds from ckab's fall (minimum gates, one or two gates of load)
N1 d ckab a vss nmos_lvt l=20n nfin=1
N2 d cka a vdd pmos_lvt l=20n nfin=1
N3 ab a vss vss nmos_lvt l=20n nfin=1
N4 ab a vdd vdd pmos_lvt l=20n nfin=1
N5 af ab vss vss nmos_lvt l=20n nfin=1
N6 af ab vdd vdd pmos_lvt l=20n nfin=1
N7 af cka a vss nmos_lvt l=20n nfin=1
N8 af ckab a vdd pmos_lvt l=20n nfin=1
* latch b: the same on ckb, ckbb
N9 d ckbb b vss nmos_lvt l=20n nfin=1
N10 d ckb b vdd pmos_lvt l=20n nfin=1
N11 bb b vss vss nmos_lvt l=20n nfin=1
N12 bb b vdd vdd pmos_lvt l=20n nfin=1
N13 bf bb vss vss nmos_lvt l=20n nfin=1
N14 bf bb vdd vdd pmos_lvt l=20n nfin=1
N15 bf ckb b vss nmos_lvt l=20n nfin=1
N16 bf ckbb b vdd pmos_lvt l=20n nfin=1
* output: the latch that holds drives qb (minimum transmission gates)
N17 ab cka qb vss nmos_lvt l=20n nfin=1
N18 ab ckab qb vdd pmos_lvt l=20n nfin=1
N19 bb ckb qb vss nmos_lvt l=20n nfin=1
N20 bb ckbb qb vdd pmos_lvt l=20n nfin=1
* wire load on the inner nets; the ports carry theirs in the parent
Cw1 a vss {0.15f*wire}
Cw2 ab vss {0.15f*wire}
Cw3 af vss {0.15f*wire}
Cw4 b vss {0.15f*wire}
Cw5 bb vss {0.15f*wire}
Cw6 bf vss {0.15f*wire}
.ends deff

* vcm_det: window comparator, vcm_ok = 1 while vcm is within +-40 mV of rx_term's target.
.subckt vcm_det vcm nb vcm_ok vdd vss
* ladder 22.0k / 16.0k / 102.0k (140 kohm, 5 uA): vhi = 0.8429 vdd, vlo = 0.7286 vdd
Rl1 vdd vhi {22.0k*rscale}
Rl2 vhi vlo {16.0k*rscale}
Rl3 vlo vss {102.0k*rscale}
* low comparator: ca high while vcm > vlo. rvt pair 32 fins (7.5 mV sigma the pair, weak
* inversion); rvt so the output swings under the inverter's threshold at 0.59 V (lvt moved
* the high trip to +22 mV); 1-fin tail off nb
Nla1 la vcm lt vss nmos_rvt l=20n nfin=32
Nla2 ca vlo lt vss nmos_rvt l=20n nfin=32
Nlat lt nb vss vss nmos_lvt l=20n nfin=1
Nlm1 la la vdd vdd pmos_lvt l=20n nfin=2
Nlm2 ca la vdd vdd pmos_lvt l=20n nfin=2
* high comparator: cb high while vcm < vhi
Nha1 ha vhi ht vss nmos_rvt l=20n nfin=32
Nha2 cb vcm ht vss nmos_rvt l=20n nfin=32
Nhat ht nb vss vss nmos_lvt l=20n nfin=1
Nhm1 ha ha vdd vdd pmos_lvt l=20n nfin=2
Nhm2 cb ha vdd vdd pmos_lvt l=20n nfin=2
* skewed inverters (rvt NMOS, lvt PMOS 2 fins): threshold above the comparators' ~0.3 V low
Nlip cab ca vdd vdd pmos_lvt l=20n nfin=2
Nlin cab ca vss vss nmos_rvt l=20n nfin=1
Nhip cbb cb vdd vdd pmos_lvt l=20n nfin=2
Nhin cbb cb vss vss nmos_rvt l=20n nfin=1
* NOR: vcm_ok = 1 when neither side is out of range
Nop1 on1 cab vdd vdd pmos_lvt l=20n nfin=2
Nop2 vcm_ok cbb on1 vdd pmos_lvt l=20n nfin=2
Non1 vcm_ok cab vss vss nmos_lvt l=20n nfin=1
Non2 vcm_ok cbb vss vss nmos_lvt l=20n nfin=1
* wire load of every net
Cw1 vcm vss {0.15f*wire}
Cw2 nb vss {0.15f*wire}
Cw3 vcm_ok vss {0.15f*wire}
Cw4 vdd vss {0.15f*wire}
Cw5 vhi vss {0.15f*wire}
Cw6 vlo vss {0.15f*wire}
Cw7 la vss {0.15f*wire}
Cw8 ca vss {0.15f*wire}
Cw9 lt vss {0.15f*wire}
Cw10 ha vss {0.15f*wire}
Cw11 cb vss {0.15f*wire}
Cw12 ht vss {0.15f*wire}
Cw13 cab vss {0.15f*wire}
Cw14 cbb vss {0.15f*wire}
Cw15 on1 vss {0.15f*wire}
.ends vcm_det

* dff: positive-edge TSPC flip-flop with a keeper (q takes d at each rising edge of ck).
.subckt dff d ck q vdd vss
* stage 1: two-high PMOS stack against one NMOS, minimum fins (a whole half-cycle)
Ndp1 x1 d vdd vdd pmos_lvt l=20n nfin=1
Ndp2 n1 ck x1 vdd pmos_lvt l=20n nfin=1
Ndn1 n1 d vss vss nmos_lvt l=20n nfin=1
* stage 2: precharge PMOS minimum (a whole low half-cycle to recharge n2)
Ndp3 n2 ck vdd vdd pmos_lvt l=20n nfin=1
* stage 2 pull-down 2 fins: n2 falls early, so s3's dent while d stays low is short
* (the 9-transistor TSPC glitch)
Ndn2 n2 n1 x2 vss nmos_lvt l=20n nfin=2
Ndn3 x2 ck vss vss nmos_lvt l=20n nfin=2
* stage 3: 2 fins, twice the keeper's stacks, so it overrides the keeper
Ndp4 s3 n2 vdd vdd pmos_lvt l=20n nfin=2
Ndn4 s3 ck x3 vss nmos_lvt l=20n nfin=2
Ndn5 x3 n2 vss vss nmos_lvt l=20n nfin=2
* keeper: weak inverter q -> s3, two-high 1-fin stacks; without it the demultiplexer had
* no operating point
Ndk1 k1 q vdd vdd pmos_lvt l=20n nfin=1
Ndk2 s3 q k1 vdd pmos_lvt l=20n nfin=1
Ndk3 s3 q k2 vss nmos_lvt l=20n nfin=1
Ndk4 k2 q vss vss nmos_lvt l=20n nfin=1
* output inverter 2 fins: a next stage (5 gate fins) or the logic's input plus wire
Ndp5 q s3 vdd vdd pmos_lvt l=20n nfin=2
Ndn6 q s3 vss vss nmos_lvt l=20n nfin=2
* wire load on every net
Cw_d d vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
Cw_k1 k1 vss {0.15f*wire}
Cw_k2 k2 vss {0.15f*wire}
.ends dff

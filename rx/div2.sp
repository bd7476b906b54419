* div2: TSPC divide-by-2 (s3 fed back to its own input), with a reset; ckb is unused.
.subckt div2 ck ckb q qb rst vdd vss
* stage 1: minimum fins, it has a whole low half-cycle
Nvp1 x1 s3 vdd vdd pmos_lvt l=20n nfin=1
Nvp2 n1 ck x1 vdd pmos_lvt l=20n nfin=1
Nvn1 n1 s3 vss vss nmos_lvt l=20n nfin=1
* reset 2 fins: wins against stage 1's two-high PMOS stack
Nvn0 n1 rst vss vss nmos_lvt l=20n nfin=2
* stage 2: minimum precharge PMOS; pull-down doubled so n2 falls early
Nvp3 n2 ck vdd vdd pmos_lvt l=20n nfin=1
Nvn2 n2 n1 x2 vss nmos_lvt l=20n nfin=2
Nvn3 x2 ck vss vss nmos_lvt l=20n nfin=2
* stage 3: 2 fins, twice the keeper's stacks, so it overrides the keeper
Nvp4 s3 n2 vdd vdd pmos_lvt l=20n nfin=2
Nvn4 s3 ck x3 vss nmos_lvt l=20n nfin=2
Nvn5 x3 n2 vss vss nmos_lvt l=20n nfin=2
* keeper: weak inverter qb -> s3, two-high 1-fin stacks; it gives a chain of dividers an
* operating point (with s3 floating the next divider's stages formed a ring)
Nvk1 k1 qb vdd vdd pmos_lvt l=20n nfin=1
Nvk2 s3 qb k1 vdd pmos_lvt l=20n nfin=1
Nvk3 s3 qb k2 vss nmos_lvt l=20n nfin=1
Nvk4 k2 qb vss vss nmos_lvt l=20n nfin=1
* output inverters: qb 2 fins (q's inverter, keeper, up to 5 clock pins), q 3 fins
* (up to 8 clock pins of 5 fins)
Nvp6 qb s3 vdd vdd pmos_lvt l=20n nfin=2
Nvn6 qb s3 vss vss nmos_lvt l=20n nfin=2
Nvp7 q qb vdd vdd pmos_lvt l=20n nfin=3
Nvn7 q qb vss vss nmos_lvt l=20n nfin=3
* wire load on every net
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
Cw_n1 n1 vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
Cw_k1 k1 vss {0.15f*wire}
Cw_k2 k2 vss {0.15f*wire}
.ends div2

* dff: positive-edge true-single-phase-clock (TSPC) flip-flop with a kept output node,
* own design (no kit cell).
* Ports: d ck q vdd vss. CMOS in and out; q takes d at each rising edge of ck.
* Three dynamic stages, a static output inverter and a weak keeper:
*   stage 1 (p-latch, open while ck low):     n1 = not d
*   stage 2 (precharged high while ck low):   on the rising edge n2 falls if n1 is high, so n2 = d
*   stage 3 (n-latch, open while ck high):    s3 = not n2 = not d
*   output inverter:                          q = not s3 = d (static, drives the next stage)
*   keeper (weak inverter q -> s3):           holds s3 while ck is low and gives the block a
*                                             defined DC state (without it the operating point
*                                             of the demultiplexer failed: see the report)
* Highest rate 4 GHz (odd retimer of the demultiplexer); half-cycles down to 62.5 ps (a
* clock-mux swap). lvt devices throughout: a stage stays near 10 ps at ss (0.665 V, 105 C),
* and leakage is no issue at >= 1 GHz.
.subckt dff d ck q vdd vss
* stage 1: two-high PMOS stack against one NMOS; minimum fins, it has a whole half-cycle
Ndp1 x1 d vdd vdd pmos_lvt l=20n nfin=1
Ndp2 n1 ck x1 vdd pmos_lvt l=20n nfin=1
Ndn1 n1 d vss vss nmos_lvt l=20n nfin=1
* stage 2: precharge PMOS minimum (a whole low half-cycle to recharge n2)
Ndp3 n2 ck vdd vdd pmos_lvt l=20n nfin=1
* stage 2 pull-down: nfin=2 so n2 falls early on the rising edge, which keeps short the dent
* that stage 3 (ck on, n2 still high) makes in s3 when d stays low (the 9-transistor TSPC glitch)
Ndn2 n2 n1 x2 vss nmos_lvt l=20n nfin=2
Ndn3 x2 ck vss vss nmos_lvt l=20n nfin=2
* stage 3: nfin=2, twice the keeper's stacks, so it overrides the keeper in either direction
Ndp4 s3 n2 vdd vdd pmos_lvt l=20n nfin=2
Ndn4 s3 ck x3 vss nmos_lvt l=20n nfin=2
Ndn5 x3 n2 vss vss nmos_lvt l=20n nfin=2
* keeper: weak inverter q -> s3, two-high stacks of nfin=1 (a quarter of stage 3's drive)
Ndk1 k1 q vdd vdd pmos_lvt l=20n nfin=1
Ndk2 s3 q k1 vdd pmos_lvt l=20n nfin=1
Ndk3 s3 q k2 vss nmos_lvt l=20n nfin=1
Ndk4 k2 q vss vss nmos_lvt l=20n nfin=1
* output inverter: nfin=2 drives a next stage (5 gate fins) or the logic's input plus wire
Ndp5 q s3 vdd vdd pmos_lvt l=20n nfin=2
Ndn6 q s3 vss vss nmos_lvt l=20n nfin=2
* wire load on every net (vss is the reference of these capacitors)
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

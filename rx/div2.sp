* div2: divide-by-2, own TSPC design (no kit cell).
* Ports: ck ckb q qb rst vdd vss. CMOS in and out; q and qb toggle on each rising edge of ck.
* A TSPC flip-flop (as dff.sp) whose stage-3 node s3 (= not of the sampled input) is fed back
* to its own input, so s3 toggles on every rising edge of ck:
*   stage 1 (open while ck low):   n1 = not s3
*   stage 2 (precharged, ck low):  on the rising edge n2 = s3
*   stage 3 (open while ck high):  s3 <= not n2 = not s3
*   outputs:                       qb = not s3 (one inverter), q = not qb (second inverter)
*   keeper (weak inverter qb -> s3) holds s3 while ck is low and gives a defined DC state, so a
*   chain of dividers has an operating point (without it the chain's operating point failed:
*   with s3 floating, the next divider's clock sat mid-rail, where its three stages form a ring).
* Single-phase: only ck is used. ckb is a port for a C2MOS alternative; here it carries only its
* wire load, so skew between ck and ckb cannot open a race.
* Short half-cycles: the low half-cycle must recharge n2 and pass s3 to n1, the high half-cycle
* must discharge n2 and flip s3 (two gate delays each, about 10 ps a gate at ss), well inside
* the 62.5 ps half-cycle a clock-mux swap leaves.
* Start-up: each rising edge writes not(s3) into s3 through a freshly precharged n2, whatever
* the state, so it divides from the first edges. rst (active high) pulls n1 low: n2 then stays
* high, s3 = 0 and q = 0 from the next rising edge of ck on. rx_lane ties rst to vss.
.subckt div2 ck ckb q qb rst vdd vss
* stage 1: minimum fins, it has a whole low half-cycle
Nvp1 x1 s3 vdd vdd pmos_lvt l=20n nfin=1
Nvp2 n1 ck x1 vdd pmos_lvt l=20n nfin=1
Nvn1 n1 s3 vss vss nmos_lvt l=20n nfin=1
* reset: nfin=2 so it wins against the two-high PMOS stack of stage 1 (n1 near 0.1 V)
Nvn0 n1 rst vss vss nmos_lvt l=20n nfin=2
* stage 2: minimum precharge PMOS; pull-down doubled so n2 falls early in the high half-cycle
Nvp3 n2 ck vdd vdd pmos_lvt l=20n nfin=1
Nvn2 n2 n1 x2 vss nmos_lvt l=20n nfin=2
Nvn3 x2 ck vss vss nmos_lvt l=20n nfin=2
* stage 3: nfin=2, twice the keeper's stacks, so it overrides the keeper in either direction
Nvp4 s3 n2 vdd vdd pmos_lvt l=20n nfin=2
Nvn4 s3 ck x3 vss nmos_lvt l=20n nfin=2
Nvn5 x3 n2 vss vss nmos_lvt l=20n nfin=2
* keeper: weak inverter qb -> s3, two-high stacks of nfin=1 (a quarter of stage 3's drive)
Nvk1 k1 qb vdd vdd pmos_lvt l=20n nfin=1
Nvk2 s3 qb k1 vdd pmos_lvt l=20n nfin=1
Nvk3 s3 qb k2 vss nmos_lvt l=20n nfin=1
Nvk4 k2 qb vss vss nmos_lvt l=20n nfin=1
* output inverters: qb nfin=2 (drives q's inverter, the keeper and up to 5 clock pins),
* q nfin=3 (up to 8 clock pins of 5 fins, about 3 fF with wire, edges near 15 ps at tt)
Nvp6 qb s3 vdd vdd pmos_lvt l=20n nfin=2
Nvn6 qb s3 vss vss nmos_lvt l=20n nfin=2
Nvp7 q qb vdd vdd pmos_lvt l=20n nfin=3
Nvn7 q qb vss vss nmos_lvt l=20n nfin=3
* wire load on every net (vss is the reference of these capacitors)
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

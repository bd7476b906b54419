* cps_bleed: the charge pump's bleed while clock phase selection is on. It sinks a fixed
* fraction of Icp from vctrl while cps_en = 1, so the detector's pull under selection is
* balanced between a fast and a slow ring; with cps_en = 0 it is off (leakage only) and
* the lane's lock point in TRACK does not move.
* Ports: cps_en (CMOS), vctrl, nb (bias_gen's nb_cp: 12.5 uA a fin), vdd, vss.
.subckt cps_bleed cps_en vctrl nb vdd vss
* enable: minimum inverter for the gate switch's complement
NE1 enb cps_en vss vss nmos_lvt l=20n nfin=1
NE2 enb cps_en vdd vdd pmos_lvt l=20n nfin=1
* the stack's gate line: nb through a transmission gate while enabled (no DC current, so
* ng = nb), grounded while disabled so that the stack is off
NT1 nb cps_en ng vss nmos_lvt l=20n nfin=1
NT2 nb enb ng vdd pmos_lvt l=20n nfin=1
NT3 ng enb vss vss nmos_lvt l=20n nfin=1
* sink: five 1-fin NMOS in series on nb, a device five times as long as one fin: 0.103 /
* 0.106 / 0.102 Icp (Icp: the pump's 2-fin down sink at ncp = 2) at vctrl = vdd/2 at tt /
* ss / ff, 0.100-0.107 Icp over vctrl = 0.25-0.45 V; off (cps_en = 0): 16 / 179 / 8 pA
* (designer's operating points bleed_dc2, bias_gen's nb_cp). The size balances the
* selector's pull between a fast and a slow ring: b = (fd_gain(-4 %) - fd_gain(+4 %)) / 2
* was 0.096 / 0.081 / 0.103 Icp without a bleed (cps bench, designer's 40 ns pull runs
* a3_tt, a3_ss, a2_ff). The series stack keeps the offset of a 5-fin device
NB1 vctrl ng s1 vss nmos_lvt l=20n nfin=1
NB2 s1 ng s2 vss nmos_lvt l=20n nfin=1
NB3 s2 ng s3 vss nmos_lvt l=20n nfin=1
NB4 s3 ng s4 vss nmos_lvt l=20n nfin=1
NB5 s4 ng vss vss nmos_lvt l=20n nfin=1
* wire load on every net
Cw1 cps_en vss {0.15f*wire}
Cw2 vctrl vss {0.15f*wire}
Cw3 nb vss {0.15f*wire}
Cw4 vdd vss {0.15f*wire}
Cw5 enb vss {0.15f*wire}
Cw6 ng vss {0.15f*wire}
Cw7 s1 vss {0.15f*wire}
Cw8 s2 vss {0.15f*wire}
Cw9 s3 vss {0.15f*wire}
Cw10 s4 vss {0.15f*wire}
.ends cps_bleed

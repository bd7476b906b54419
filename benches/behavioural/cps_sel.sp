* stand-in: selection held on I (the lane runs with cps_en = 0)
.subckt cps_sel datap datan ip in qp qn rp rn cps_en cksel vdd vss
R1 cksel vss 1k
.ends cps_sel

* ctle (parent): two ctle_stage in cascade, trimmed by one trim_dac on stage 1's outputs.
.subckt ctle inp inn outp outn ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 nb vdd vss
X1 inp inn m1p m1n t1p t1n nb vdd vss ctle_stage
X2 m1p m1n outp outn t2p t2n nb vdd vss ctle_stage
Xt ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 t1p t1n nb vdd vss trim_dac lsb=4.8
* wire load of every net of the parent
Cw1 inp vss {0.15f*wire}
Cw2 inn vss {0.15f*wire}
Cw3 outp vss {0.15f*wire}
Cw4 outn vss {0.15f*wire}
Cw5 ctrim_s vss {0.15f*wire}
Cw6 ctrim0 vss {0.15f*wire}
Cw7 ctrim1 vss {0.15f*wire}
Cw8 ctrim2 vss {0.15f*wire}
Cw9 ctrim3 vss {0.15f*wire}
Cw10 ctrim4 vss {0.15f*wire}
Cw11 nb vss {0.15f*wire}
Cw12 vdd vss {0.15f*wire}
Cw13 m1p vss {0.15f*wire}
Cw14 m1n vss {0.15f*wire}
Cw15 t1p vss {0.15f*wire}
Cw16 t1n vss {0.15f*wire}
Cw17 t2p vss {0.15f*wire}
Cw18 t2n vss {0.15f*wire}
.ends ctle

* ctle (parent): two ctle_stage in cascade and one trim_dac on the first stage's
* outputs. Instantiates leaves by name (signoff hands the leaves to every deck).
* Trim on stage 1: the offset of both stages is nulled before stage 2, so stage 2
* works centred in its linear range; stage 1's DC gain (~0.92) is the only gain
* between the pads and the trim point, so an LSB of 4.0 uA x 600 ohm = 2.4 mV is
* 2.6 mV at the pads and 31 LSB reach ~81 mV (range >= 80 mV, LSB <= 3 mV).
* Sign: ctrim_s = 1 sinks from stage 1's outp, so a positive code moves
* (outp - outn) negative: it corrects a positive input offset.
* Input common mode: vcm of rx_term (vdd - 0.15 V); output common mode vdd - 0.15 V.
* Current at tt: 2 x 0.48 mA (stages) + 0.05 mA (trim reference) + code x 4 uA.
.subckt ctle inp inn outp outn ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 nb vdd vss
X1 inp inn m1p m1n t1p t1n nb vdd vss ctle_stage
X2 m1p m1n outp outn t2p t2n nb vdd vss ctle_stage
Xt ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 t1p t1n nb vdd vss trim_dac lsb=1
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

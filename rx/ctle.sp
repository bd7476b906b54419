* ctle (parent): two ctle_stage in cascade and one trim_dac on the first stage's
* outputs. Instantiates leaves by name (signoff hands the leaves to every deck).
* Trim on stage 1: the offset of both stages is nulled before stage 2, so stage 2
* works centred in its linear range; stage 1's DC gain is the only gain between the
* pads and the trim point. trim_dac lsb = 4.8 (uA at code 1, tt); measured with the
* ctle_ac deck, pads to CTLE output (range = the smaller of codes +31 and -31; LSB =
* the average step, and the step at code 1):
*   tt: range 89.7 mV, LSB 2.89 mV (code 1: 3.01)
*   ss: range 82.4 mV, LSB 2.66 mV (code 1: 2.87)   range >= 80 mV at ss (review L3)
*   ff: range 97.8 mV, LSB 3.15 mV (code 1: 3.27)   over the 3 mV LSB target at ff
* The DAC's current and the CTLE's gain move apart over the corners (range ff/ss 1.19),
* so range >= 80 mV at ss and LSB <= 3 mV at ff cannot both hold with one lsb;
* the range is kept (it sets whether a seed can be trimmed at all).
* Sign: ctrim_s = 1 sinks from stage 1's outp, so a positive code moves
* (outp - outn) negative: it corrects a positive input offset.
* Input common mode: vcm of rx_term (vdd - 0.15 V); output common mode vdd - 0.15 V.
* Current at tt: 2 x 0.48 mA (stages) + 0.38 mA (trim reference and local bias,
* trim_dac_fs) + code x ~4.6 uA; ctle_ac's whole supply (with rx_term and bias_gen)
* 1.53 mA at code 0 (1.22 with the old trim_dac).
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

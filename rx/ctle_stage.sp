* ctle_stage: one source-degenerated CTLE stage (two in cascade make the CTLE).
* NMOS pair with split tails; Rs || Cs between the two sources gives the zero
* 1/(2 pi Rs Cs) ~1.5 GHz and the low-frequency gain gm RL / (1 + gm Rs/2); resistor
* loads to vdd. trimp/trimn are the trim summing points: a 1 ohm strap to outp/outn,
* so a current I sunk there (trim_dac) lowers that output by I*RL.
* Input common mode: vdd - 0.15 V (vcm of rx_term, or the previous stage's output).
* Output common mode: vdd - 0.24 mA * 600 ohm = 0.557 V at tt; I*RL holds over the
* resistor spread since the tail current is 1/R (bias_gen).
* Current: 2 x 0.24 mA = 0.48 mA at tt from nb (50 uA per 4 fins).
* At tt one stage: DC -0.75 dB, +4.7 dB at 4 GHz (peaking 5.4 dB), peak near 8 GHz.
.subckt ctle_stage inp inn outp outn trimp trimn nb vdd vss
* loads: 0.25 mA x 600 ohm = 0.15 V drop, so the output CM is vdd - 0.15 V and the
* largest differential swing is +-0.3 V (each side vdd .. vdd - 0.3 V)
RLp vdd outp {600*rscale}
RLn vdd outn {600*rscale}
* output shaping cap: 600 ohm x (10 fF + ~8 fF of devices and next input) puts the
* output pole near 15 GHz, which moves the response's peak from 13 GHz to ~8 GHz
* (less out-of-band noise and crosstalk gain) at a cost of 0.4 dB a stage at 4 GHz
Clp outp vss {10f*cscale}
Cln outn vss {10f*cscale}
* pair: slvt for headroom (Vgs ~0.27 V leaves ~0.28 V on the tail at a 0.55 V input);
* 72 fins at 3.4 uA/fin puts gm/Id near 16 (gm ~3.9 mS), gm RL ~2.3: that is the
* high-frequency gain; 56 fins gave 0.8 dB less peaking for the same DC gain
N1 outn inp sp vss nmos_slvt l=20n nfin=72
N2 outp inn sn vss nmos_slvt l=20n nfin=72
* split tails: nfin=20 is 5 x the 4-fin reference, 0.25 mA a side (0.24 mA at a
* 0.28 V drain); split so Rs carries no DC current and the CM stays put
Nt1 sp nb vss vss nmos_lvt l=20n nfin=20
Nt2 sn nb vss vss nmos_lvt l=20n nfin=20
* degeneration: Rs sets 1 + gm Rs/2 ~ 2.5 (DC gain ~0.92, -0.75 dB); Cs with Rs puts
* the zero near 1.5 GHz, so the pole (x2.5) sits near 4 GHz
Rs sp sn {800*rscale}
Cs sp sn {130f*cscale}
* trim summing points: a 1 ohm strap from each output (a wire; at the 0.13 mA full
* scale it drops 0.13 mV on the DAC side only)
Rtp trimp outp {1*rscale}
Rtn trimn outn {1*rscale}
* wire load of every net
Cw1 inp vss {0.15f*wire}
Cw2 inn vss {0.15f*wire}
Cw3 outp vss {0.15f*wire}
Cw4 outn vss {0.15f*wire}
Cw5 trimp vss {0.15f*wire}
Cw6 trimn vss {0.15f*wire}
Cw7 nb vss {0.15f*wire}
Cw8 vdd vss {0.15f*wire}
Cw9 sp vss {0.15f*wire}
Cw10 sn vss {0.15f*wire}
.ends ctle_stage

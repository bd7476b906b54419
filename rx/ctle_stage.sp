* ctle_stage: one source-degenerated CTLE stage (zero near 1.5 GHz) with trim summing points.
.subckt ctle_stage inp inn outp outn trimp trimn nb vdd vss
* loads 600 ohm: 0.25 mA gives 0.15 V drop, output CM vdd - 0.15 V, swing +-0.3 V
RLp vdd outp {600*rscale}
RLn vdd outn {600*rscale}
* output shaping cap: pole near 15 GHz moves the peak from 13 to ~8 GHz (-0.4 dB at 4 GHz)
Clp outp vss {10f*cscale}
Cln outn vss {10f*cscale}
* pair slvt 72 fins: headroom at a 0.55 V input; gm RL ~2.3 (56 fins: 0.8 dB less peaking)
N1 outn inp sp vss nmos_slvt l=20n nfin=72
N2 outp inn sn vss nmos_slvt l=20n nfin=72
* split tails 20 fins (5 x the reference, 0.25 mA a side): Rs carries no DC current
Nt1 sp nb vss vss nmos_lvt l=20n nfin=20
Nt2 sn nb vss vss nmos_lvt l=20n nfin=20
* degeneration: 1 + gm Rs / 2 ~2.5; Cs puts the zero near 1.5 GHz, the pole near 4 GHz
Rs sp sn {800*rscale}
Cs sp sn {130f*cscale}
* trim summing points: a 1 ohm strap from each output (a wire)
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

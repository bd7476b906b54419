* clk_buf: CML clock buffer (ring I or Q, or ckrec, to latch clocks).
.subckt clk_buf inp inn outp outn nb vdd vss
* loads 950 ohm: >= 0.3 V a side at ss (850 ohm gave 0.28 V)
R1 vdd outn {950*rscale}
R2 vdd outp {950*rscale}
* pair 32 fins: switches fully at +-0.1 V in (the ring's smallest swing is +-0.15 V)
N1 outn inp s vss nmos_lvt l=20n nfin=32
N2 outp inn s vss nmos_lvt l=20n nfin=32
* tail 32 fins: 8 x 50 uA = 0.4 mA
N3 s nb vss vss nmos_lvt l=20n nfin=32
C1 inp vss {0.15f*wire}
C2 inn vss {0.15f*wire}
C3 outp vss {0.15f*wire}
C4 outn vss {0.15f*wire}
C5 nb vss {0.15f*wire}
C6 vdd vss {0.15f*wire}
C7 s vss {0.15f*wire}
.ends clk_buf

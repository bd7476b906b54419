* clk_buf: CML clock buffer (ring I or Q, or ckrec, to latch clocks).
* Ports: inp inn outp outn nb vdd vss
* outp follows inp. Output each side between vdd and vdd - ~0.33 V (the tail gives
* ~0.35 mA of its 0.4 mA at the ring's common mode, x 950 ohm), common mode ~vdd - 0.17 V,
* into about 6 fF a side (two latch clock pairs, a CML-to-CMOS input and wire) at
* 4 GHz: R x C ~ 950 x 8 fF = 8 ps, well under the
* 125 ps half-period, so the output settles to full swing.
* Input: CML, common mode vdd - 0.15 V or higher, >= 0.12 V differential peak.
.subckt clk_buf inp inn outp outn nb vdd vss
* loads: 950 ohm: >= 0.3 V a side at ss (850 ohm gave 0.28 V there); I*R holds over rscale
R1 vdd outn {950*rscale}
R2 vdd outp {950*rscale}
* pair: 32 fins, 12.5 uA a fin when fully switched, Vgs ~ 0.42 V; switches fully for
* ~ +-0.1 V at its input (the ring's smallest swing at the top band is ~ +-0.15 V)
N1 outn inp s vss nmos_lvt l=20n nfin=32
N2 outp inn s vss nmos_lvt l=20n nfin=32
* tail: 32 fins mirror 8 x 50 uA = 0.4 mA
N3 s nb vss vss nmos_lvt l=20n nfin=32
C1 inp vss {0.15f*wire}
C2 inn vss {0.15f*wire}
C3 outp vss {0.15f*wire}
C4 outn vss {0.15f*wire}
C5 nb vss {0.15f*wire}
C6 vdd vss {0.15f*wire}
C7 s vss {0.15f*wire}
.ends clk_buf

* vco_cell: one differential stage of the ara-lock ring oscillator.
* Ports: inp inn outp outn tunep tunen b0 b1 b2 b3 b4 nb vdd vss
* Non-inverting: outp follows inp. Resistor loads, an NMOS input pair and a
* cross-coupled (negative-gm) pair that share the load. The fraction of the cell's
* current in the cross-coupled pair sets the hysteresis and hence the delay: more
* cross-coupled current, slower stage. Band code b4..b0 (CMOS, 1 = vdd) and the tune
* pair (tunep - tunen, from vco_tune) move current out of the cross-coupled pair.
* All tails mirror nb (diode nmos_lvt nfin=4 at 50 uA, so 12.5 uA a fin).
*
* Ratio weighting: band cell k, when its bit is 1, turns off 2^k fins of cross-coupled
* tail and turns on 2^k/2 fins of main tail. Removing negative-gm current alone gives
* steps that shrink toward the top band; steering the same current into the main pair
* gives steps that grow toward the bottom band; half of one plus all of the other keeps
* log(f) linear in the code, so every code step is about the same ratio (~2.5 %) and the
* binary carries (01111 -> 10000) land on the same ratio as the LSB. The LSB's half fin
* of main tail is a two-fin series stack (about half the current of one fin).
* The delay capacitance is MOS gate capacitance: it tracks the devices' corner, not the
* capacitor spread (cscale), so the ff / ss top ratio is set by R and the devices only.
.subckt vco_cell inp inn outp outn tunep tunen b0 b1 b2 b3 b4 nb vdd vss
* loads: 450 ohm x ~0.55 mA (band 10000) = 0.25 V a side; R*C of the node sets f
R1 vdd outn {450*rscale}
R2 vdd outp {450*rscale}
* input pair: 56 fins keep ~10 uA/fin at the largest main current (0.6 mA), so Vgs
* stays near 0.4 V and sm keeps the tails saturated at 0.665 V
N1 outn inp sm vss nmos_lvt l=20n nfin=56
N2 outp inn sm vss nmos_lvt l=20n nfin=56
* fixed main tail: 28 fins = 350 uA; sets the step size (one fin ~ 2.5 % of the cell);
* 28 rather than 24 flattens log f at the bottom codes, where gm_cc x R is largest
N3 sm nb vss vss nmos_lvt l=20n nfin=28
* cross-coupled pair: 40 fins for up to 39 fins (0.49 mA) of fixed, band and tune tail
N7 outn outp sc vss nmos_lvt l=20n nfin=40
N8 outp outn sc vss nmos_lvt l=20n nfin=40
* fixed cross-coupled tail: 8 fins = 100 uA always on, so that at band 11111 with the
* tune current all in the main pair the loop gain around the ring stays above one with
* ss transistors, R -15 %, 0.665 V and 105 C (with 2 fins it was 0.51 there and the ring
* did not start)
N9 sc nb vss vss nmos_lvt l=20n nfin=8
* tune pair: steers 100 uA (N6, 8 fins) between main (tunep) and cross-coupled (tunen) pair, which
* is a fine range of about +-10 % at tt, -8/+9 % at ss (>= +-5 %); 16 fins so it steers fully
* in about +-0.15 V and leaves Vds for its tail
N4 sm tunep st vss nmos_lvt l=20n nfin=16
N5 sc tunen st vss nmos_lvt l=20n nfin=16
N6 st nb vss vss nmos_lvt l=20n nfin=8
* delay capacitors: 730 fins of gate (~45 fF) a side put band 10000 at ~3.8 GHz at tt, so
* 4 GHz falls mid-code (bands 10010-10011) at the locked corners and still inside the code
* range at the crossed ones (band 00010 with ss, R -15 %, 105 C; band 11110 with ff,
* R +15 %, 0 C), >= 5 % from either end of its band's fine range; fewer fins (band 10000
* at 4 GHz at tt) would leave 4 GHz on band 00000, 4 % above its bottom, with ss, R -15 %
NC1 vss outp vss vss nmos_lvt l=20n nfin=10 nf=73
NC2 vss outn vss vss nmos_lvt l=20n nfin=10 nf=73
* band cells, flattened (one subckt a file). Cell k: the bit picks which of two tails
* mirrors nb, the other's gate is grounded; gate switching keeps the tails' full Vds
* (no series switch in the 0.665 V stack). Bit inverters are one fin each: they drive
* two switch gates only. Switches are one fin: they pass nb, which carries no DC current.
* band cell 0: cross-coupled tail 1 fin(s) on at b0 = 0, main tail half a fin (two-fin stack) on at b0 = 1
NI0p b0n b0 vdd vdd pmos_lvt l=20n nfin=1
NI0n b0n b0 vss vss nmos_lvt l=20n nfin=1
NS0c1 nb b0n gc0 vss nmos_lvt l=20n nfin=1
NS0c2 gc0 b0 vss vss nmos_lvt l=20n nfin=1
NT0c sc gc0 vss vss nmos_lvt l=20n nfin=1
NS0m1 nb b0 gm0 vss nmos_lvt l=20n nfin=1
NS0m2 gm0 b0n vss vss nmos_lvt l=20n nfin=1
NT0m sm gm0 mid0 vss nmos_lvt l=20n nfin=1
NT0m2 mid0 gm0 vss vss nmos_lvt l=20n nfin=1
* band cell 1: cross-coupled tail 2 fin(s) on at b1 = 0, main tail 1 fin(s) on at b1 = 1
NI1p b1n b1 vdd vdd pmos_lvt l=20n nfin=1
NI1n b1n b1 vss vss nmos_lvt l=20n nfin=1
NS1c1 nb b1n gc1 vss nmos_lvt l=20n nfin=1
NS1c2 gc1 b1 vss vss nmos_lvt l=20n nfin=1
NT1c sc gc1 vss vss nmos_lvt l=20n nfin=2
NS1m1 nb b1 gm1 vss nmos_lvt l=20n nfin=1
NS1m2 gm1 b1n vss vss nmos_lvt l=20n nfin=1
NT1m sm gm1 vss vss nmos_lvt l=20n nfin=1
* band cell 2: cross-coupled tail 4 fin(s) on at b2 = 0, main tail 2 fin(s) on at b2 = 1
NI2p b2n b2 vdd vdd pmos_lvt l=20n nfin=1
NI2n b2n b2 vss vss nmos_lvt l=20n nfin=1
NS2c1 nb b2n gc2 vss nmos_lvt l=20n nfin=1
NS2c2 gc2 b2 vss vss nmos_lvt l=20n nfin=1
NT2c sc gc2 vss vss nmos_lvt l=20n nfin=4
NS2m1 nb b2 gm2 vss nmos_lvt l=20n nfin=1
NS2m2 gm2 b2n vss vss nmos_lvt l=20n nfin=1
NT2m sm gm2 vss vss nmos_lvt l=20n nfin=2
* band cell 3: cross-coupled tail 8 fin(s) on at b3 = 0, main tail 4 fin(s) on at b3 = 1
NI3p b3n b3 vdd vdd pmos_lvt l=20n nfin=1
NI3n b3n b3 vss vss nmos_lvt l=20n nfin=1
NS3c1 nb b3n gc3 vss nmos_lvt l=20n nfin=1
NS3c2 gc3 b3 vss vss nmos_lvt l=20n nfin=1
NT3c sc gc3 vss vss nmos_lvt l=20n nfin=8
NS3m1 nb b3 gm3 vss nmos_lvt l=20n nfin=1
NS3m2 gm3 b3n vss vss nmos_lvt l=20n nfin=1
NT3m sm gm3 vss vss nmos_lvt l=20n nfin=4
* band cell 4: cross-coupled tail 16 fin(s) on at b4 = 0, main tail 8 fin(s) on at b4 = 1
NI4p b4n b4 vdd vdd pmos_lvt l=20n nfin=1
NI4n b4n b4 vss vss nmos_lvt l=20n nfin=1
NS4c1 nb b4n gc4 vss nmos_lvt l=20n nfin=1
NS4c2 gc4 b4 vss vss nmos_lvt l=20n nfin=1
NT4c sc gc4 vss vss nmos_lvt l=20n nfin=16
NS4m1 nb b4 gm4 vss nmos_lvt l=20n nfin=1
NS4m2 gm4 b4n vss vss nmos_lvt l=20n nfin=1
NT4m sm gm4 vss vss nmos_lvt l=20n nfin=8
* wire load on every net
C1 inp vss {0.15f*wire}
C2 inn vss {0.15f*wire}
C3 outp vss {0.15f*wire}
C4 outn vss {0.15f*wire}
C5 tunep vss {0.15f*wire}
C6 tunen vss {0.15f*wire}
C7 b0 vss {0.15f*wire}
C8 b1 vss {0.15f*wire}
C9 b2 vss {0.15f*wire}
C10 b3 vss {0.15f*wire}
C11 b4 vss {0.15f*wire}
C12 nb vss {0.15f*wire}
C13 vdd vss {0.15f*wire}
C14 sm vss {0.15f*wire}
C15 sc vss {0.15f*wire}
C16 st vss {0.15f*wire}
C17 mid0 vss {0.15f*wire}
C18 b0n vss {0.15f*wire}
C19 gc0 vss {0.15f*wire}
C20 gm0 vss {0.15f*wire}
C21 b1n vss {0.15f*wire}
C22 gc1 vss {0.15f*wire}
C23 gm1 vss {0.15f*wire}
C24 b2n vss {0.15f*wire}
C25 gc2 vss {0.15f*wire}
C26 gm2 vss {0.15f*wire}
C27 b3n vss {0.15f*wire}
C28 gc3 vss {0.15f*wire}
C29 gm3 vss {0.15f*wire}
C30 b4n vss {0.15f*wire}
C31 gc4 vss {0.15f*wire}
C32 gm4 vss {0.15f*wire}
.ends vco_cell

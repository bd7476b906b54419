* vco_cell: one CML ring stage whose delay is set by the share of current in its cross-coupled pair.
.subckt vco_cell inp inn outp outn tunep tunen b0 b1 b2 b3 b4 nb vdd vss
* loads 450 ohm: ~0.55 mA (band 10000) gives 0.25 V a side; R*C of the node sets f
R1 vdd outn {450*rscale}
R2 vdd outp {450*rscale}
* input pair 56 fins: ~10 uA a fin at the largest main current, so sm keeps the tails saturated
N1 outn inp sm vss nmos_lvt l=20n nfin=56
N2 outp inn sm vss nmos_lvt l=20n nfin=56
* fixed main tail 28 fins = 350 uA: one fin ~2.5 % of the cell; 28 rather than 24 flattens
* log f at the bottom codes
N3 sm nb vss vss nmos_lvt l=20n nfin=28
* cross-coupled pair: 40 fins for up to 39 fins (0.49 mA) of tail
N7 outn outp sc vss nmos_lvt l=20n nfin=40
N8 outp outn sc vss nmos_lvt l=20n nfin=40
* fixed cross-coupled tail 8 fins = 100 uA: keeps the ring's loop gain above one at band
* 11111 at the slowest crossed corner (2 fins did not start)
N9 sc nb vss vss nmos_lvt l=20n nfin=8
* tune pair 16 fins, tail N6 8 fins (100 uA): steers fully in about +-0.15 V
N4 sm tunep st vss nmos_lvt l=20n nfin=16
N5 sc tunen st vss nmos_lvt l=20n nfin=16
N6 st nb vss vss nmos_lvt l=20n nfin=8
* delay capacitors: 730 fins of gate (~45 fF) a side put 4 GHz mid-code (bands 10010-10011)
* at the locked corners and inside the code range at the crossed ones
NC1 vss outp vss vss nmos_lvt l=20n nfin=10 nf=73
NC2 vss outn vss vss nmos_lvt l=20n nfin=10 nf=73
* band cells, flattened: the bit picks which of two tails mirrors nb (gate switching keeps the
* tails' Vds); 1-fin bit inverters and switches (two gates, no DC current)
* band cell 0: cross-coupled tail 1 fin on at b0 = 0, main tail half a fin (two-fin
* stack) on at b0 = 1
NI0p b0n b0 vdd vdd pmos_lvt l=20n nfin=1
NI0n b0n b0 vss vss nmos_lvt l=20n nfin=1
NS0c1 nb b0n gc0 vss nmos_lvt l=20n nfin=1
NS0c2 gc0 b0 vss vss nmos_lvt l=20n nfin=1
NT0c sc gc0 vss vss nmos_lvt l=20n nfin=1
NS0m1 nb b0 gm0 vss nmos_lvt l=20n nfin=1
NS0m2 gm0 b0n vss vss nmos_lvt l=20n nfin=1
NT0m sm gm0 mid0 vss nmos_lvt l=20n nfin=1
NT0m2 mid0 gm0 vss vss nmos_lvt l=20n nfin=1
* band cell 1: cross-coupled tail 2 fins on at b1 = 0, main tail 1 fin on at b1 = 1
NI1p b1n b1 vdd vdd pmos_lvt l=20n nfin=1
NI1n b1n b1 vss vss nmos_lvt l=20n nfin=1
NS1c1 nb b1n gc1 vss nmos_lvt l=20n nfin=1
NS1c2 gc1 b1 vss vss nmos_lvt l=20n nfin=1
NT1c sc gc1 vss vss nmos_lvt l=20n nfin=2
NS1m1 nb b1 gm1 vss nmos_lvt l=20n nfin=1
NS1m2 gm1 b1n vss vss nmos_lvt l=20n nfin=1
NT1m sm gm1 vss vss nmos_lvt l=20n nfin=1
* band cell 2: cross-coupled tail 4 fins on at b2 = 0, main tail 2 fins on at b2 = 1
NI2p b2n b2 vdd vdd pmos_lvt l=20n nfin=1
NI2n b2n b2 vss vss nmos_lvt l=20n nfin=1
NS2c1 nb b2n gc2 vss nmos_lvt l=20n nfin=1
NS2c2 gc2 b2 vss vss nmos_lvt l=20n nfin=1
NT2c sc gc2 vss vss nmos_lvt l=20n nfin=4
NS2m1 nb b2 gm2 vss nmos_lvt l=20n nfin=1
NS2m2 gm2 b2n vss vss nmos_lvt l=20n nfin=1
NT2m sm gm2 vss vss nmos_lvt l=20n nfin=2
* band cell 3: cross-coupled tail 8 fins on at b3 = 0, main tail 4 fins on at b3 = 1
NI3p b3n b3 vdd vdd pmos_lvt l=20n nfin=1
NI3n b3n b3 vss vss nmos_lvt l=20n nfin=1
NS3c1 nb b3n gc3 vss nmos_lvt l=20n nfin=1
NS3c2 gc3 b3 vss vss nmos_lvt l=20n nfin=1
NT3c sc gc3 vss vss nmos_lvt l=20n nfin=8
NS3m1 nb b3 gm3 vss nmos_lvt l=20n nfin=1
NS3m2 gm3 b3n vss vss nmos_lvt l=20n nfin=1
NT3m sm gm3 vss vss nmos_lvt l=20n nfin=4
* band cell 4: cross-coupled tail 16 fins on at b4 = 0, main tail 8 fins on at b4 = 1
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

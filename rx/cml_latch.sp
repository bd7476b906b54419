* cml_latch: two-high CML D-latch with AC-coupled clocked tails, trimmed at its load taps.
.subckt cml_latch d db ck ckb q qb trimp trimn nb vdd vss
+ params: rl1=1400 rl2=200 cc=3f rb=150k
* loads 1.4 k + 0.2 k a side (0.22 mA x 1.6 k = 0.35 V); the trim node takes the 1.4 k,
* for the fewest uA per mV
RL1P vdd trimp {rl1*rscale}
RL2P trimp q {rl2*rscale}
RL1N vdd trimn {rl1*rscale}
RL2N trimn qb {rl2*rscale}
* track pair slvt 16 fins: headroom with d at 0.515 V (ss); 7.5 mV sigma a device
ND1 qb d st vss nmos_slvt l=20n nfin=16
ND2 q db st vss nmos_slvt l=20n nfin=16
* regeneration pair slvt 32 fins: ~3.5 uA a fin keeps gm/I high (8 fins were
* velocity-saturated and the held level stalled); 32 rather than 24 for the offset
NX1 q qb sr vss nmos_slvt l=20n nfin=32
NX2 qb q sr vss nmos_slvt l=20n nfin=32
* clocked tails rvt: turn off ~4x harder than lvt at nb - 0.11 V.
* track tail 12 fins (~0.22 mA while on; 4 fins gave only +-88 mV of tracking swing),
* regeneration tail 20 fins (14 held only 0.28 V at ss)
NTT st gt vss vss nmos_rvt l=20n nfin=12
NTR sr gr vss vss nmos_rvt l=20n nfin=20
* clock coupling: 2 x cc on the wide track tail keeps its share of the clock swing, cc on
* the regeneration tail; RB x CC ~1 ns follows nb within a few ns
CCT ck gt {2*cc*cscale}
CCR ckb gr {cc*cscale}
RBT nb gt {rb*rscale}
RBR nb gr {rb*rscale}
* wire load on every net
CW1 d vss {0.15f*wire}
CW2 db vss {0.15f*wire}
CW3 ck vss {0.15f*wire}
CW4 ckb vss {0.15f*wire}
CW5 q vss {0.15f*wire}
CW6 qb vss {0.15f*wire}
CW7 trimp vss {0.15f*wire}
CW8 trimn vss {0.15f*wire}
CW9 nb vss {0.15f*wire}
CW10 vdd vss {0.15f*wire}
CW11 st vss {0.15f*wire}
CW12 sr vss {0.15f*wire}
CW13 gt vss {0.15f*wire}
CW14 gr vss {0.15f*wire}
.ends cml_latch

* cml_latch: CML D-latch of the half-rate detector and data path (L1..L4).
* Ports: d db ck ckb q qb trimp trimn nb vdd vss
*
* Topology (two-high, for 0.665 V): a track pair (ND1/ND2) and a cross-coupled
* regeneration pair (NX1/NX2) share the resistor loads, and each pair has its OWN
* clocked tail straight to vss (NTT, NTR). The clock is not a stacked pair: ck and ckb
* are AC-coupled by CCT/CCR onto the tail gates, whose DC is nb through RBT/RBR. With
* ck - ckb > 0 the track tail is on and the regeneration tail low (transparent); with
* ck - ckb < 0 the opposite (hold). The classic tail / clock pair / data pair stack does
* not fit: with d at vdd - 0.15 = 0.515 V (ss) the data pair leaves ~0.15 V under it.
* The clock's DC level is irrelevant (AC-coupled); its swing sets the tail on/off ratio.
*
* Loads: each side is vdd - RL1 - trim node - RL2 - output. The trim_dac sinks its
* current at the trim node and shifts that side by I*RL1.
* Sign: current sunk at trimp lowers q, like a negative d - db: to cancel a threshold that
* needs d - db > 0 to flip, sink at trimn. Sensitivity (latch_resolve, trim_ua_per_mv):
* ~0.87 uA per mV at tt, ~0.68 at ss (input-referred).
*
* Levels as built (tt): while holding, q/qb between ~vdd and vdd - 0.36 V (0.33 V at ss);
* while tracking, q - qb ~1.5 x (d - db) around vdd - 0.07 V (the track tail is small,
* see NTT). d/db common mode vdd - 0.15 V; clock 0.3 V a side (clk_buf), ~3 fF a pin.
* Current: 0.195 mA average at tt (regeneration tail ~0.25 mA while on).
.subckt cml_latch d db ck ckb q qb trimp trimn nb vdd vss
+ params: rl1=1400 rl2=200 cc=3f rb=150k
* loads: 1.4 k + 0.2 k = 1.6 k a side; ~0.22 mA regeneration current x 1.6 k = 0.36 V.
* The trim node takes 1.4 k of the 1.6 k, so nearly all the load acts on the trim
* current (fewest uA per mV); the 0.2 k keeps trimp a net of its own.
RL1P vdd trimp {rl1*rscale}
RL2P trimp q {rl2*rscale}
RL1N vdd trimn {rl1*rscale}
RL2N trimn qb {rl2*rscale}
* track pair: slvt 16 fins: low Vgs keeps st above vss with d at 0.515 V (ss); 16 fins
* hold the pair's offset to ~10 mV sigma (30 mV/sqrt(16) a device)
ND1 qb d st vss nmos_slvt l=20n nfin=16
ND2 q db st vss nmos_slvt l=20n nfin=16
* regeneration pair: slvt 24 fins: ~5 uA a fin keeps gm/I high (8 fins at 14 uA a fin
* were velocity-saturated, gm R ~1, and the held level stalled at 0.1 V)
NX1 q qb sr vss nmos_slvt l=20n nfin=24
NX2 qb q sr vss nmos_slvt l=20n nfin=24
* clocked tails, rvt (against nb from an lvt diode): the gate swings nb +- ~0.11 V, and
* rvt turns off ~4x harder than lvt at nb - 0.11 V. Regeneration tail 14 fins: ~0.25 mA
* while on. Track tail only 4 fins (~55 uA): the track gain stays ~1.5, so the input-
* referred trim sensitivity (~ the track pair's gm) is < 1 uA per mV and the trim_dac
* stays small; the regeneration pair still resolves 10 mV in ~15 ps.
NTT st gt vss vss nmos_rvt l=20n nfin=4
NTR sr gr vss vss nmos_rvt l=20n nfin=14
* clock coupling: 3 fF against ~1 fF at the tail gate (~75 % of the swing); RB x (CC +
* Cgate) ~ 0.6 ns: < 0.03 V droop in a 125 ps half period, follows nb within a few ns
CCT ck gt {cc*cscale}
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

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
* needs d - db > 0 to flip, sink at trimn. Sensitivity (latch_trim deck: the threshold
* found by bisection, so the trim's pull during regeneration counts too): 1.23 uA per mV
* at tt, 0.78 at ss, 1.71 at ff (input-referred). With rx_lane's trim_dac at lsb = 1.7
* (latch_trim): average step 1.50 / 1.78 / 1.47 mV and range (code 31) 47.4 / 55.5 /
* 46.2 mV at tt / ss / ff; the first step from code 0 is 2.4 / 2.3 / 2.3 mV, of which
* 1.1 / 0.6 / 0.9 mV is the step between s = 0 and s = 1 at code 0 (zero_step_mv).
*
* Levels as built (latch_resolve, nb from bias_gen; tt / ss / ff):
*   held |q - qb| 0.354 / 0.325 / 0.354 V (>= 0.3 V, design review L1)
*   tracking |q - qb| with +-0.3 V in 0.350 / 0.311 / 0.370 V, with +-0.1 V in
*   0.192 / 0.164 / 0.210 V (the track tail alone into the loads, >= +-0.2 V once the
*   pair is switched; L1)
*   small-signal track gain 2.8 / 2.1 / 4.0; resolve (10 mV, 4 GHz) 11.6 / 16.7 / 8.4 ps
* d/db common mode vdd - 0.15 V; clock 0.3 V a side (clk_buf); the clock pins see the
* coupling capacitors in series with the tail gates (ck's doubled, see CCT).
* Offset (Specification's law, 30 mV/sqrt(nfin) a device; latch_trim, +10 mV on one
* device of each pair and the threshold found again): the track pair moves the threshold
* 1.0 mV per mV, the regeneration pair 0.64 / 0.87 / 0.56 mV per mV (tt / ss / ff), so
*   track pair ND1/ND2 16 fins: 7.5 mV a device, 10.6 mV the pair
*   regeneration pair NX1/NX2 32 fins: 5.3 mV a device, 4.8 / 6.5 / 4.2 mV the pair
*   latch sigma 11.7 / 12.5 / 11.4 mV (root-sum-square of the two pairs)
* Current: 0.256 / 0.199 / 0.331 mA average (each tail ~0.22 mA while on at tt, from the
* swings over 1.6 k).
.subckt cml_latch d db ck ckb q qb trimp trimn nb vdd vss
+ params: rl1=1400 rl2=200 cc=3f rb=150k
* loads: 1.4 k + 0.2 k = 1.6 k a side; ~0.22 mA in either tail x 1.6 k = 0.35 V.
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
* regeneration pair: slvt 32 fins: ~3.5 uA a fin keeps gm/I high (8 fins at 14 uA a fin
* were velocity-saturated, gm R ~1, and the held level stalled at 0.1 V); 32 rather than
* 24 fins take its share of the offset from 6.0 to 4.8 mV at tt
NX1 q qb sr vss nmos_slvt l=20n nfin=32
NX2 qb q sr vss nmos_slvt l=20n nfin=32
* clocked tails, rvt (against nb from an lvt diode): the gate swings nb +- ~0.11 V, and
* rvt turns off ~4x harder than lvt at nb - 0.11 V.
* Track tail 12 fins (design review L1; 4 fins gave ~55 uA and +-88 mV of tracking
* swing): ~0.22 mA while on, so the tracking output reaches +-0.35 V and the comparators
* after the latch see a steep, wide crossing; the track gain rises from 1.5 to 2.8 and the
* regeneration pair's offset, referred to the input, falls from 1.44 to 0.64 of its own.
* Regeneration tail 20 fins (14 held only 0.28 V at ss with bias_gen's nb): ~0.22 mA.
NTT st gt vss vss nmos_rvt l=20n nfin=12
NTR sr gr vss vss nmos_rvt l=20n nfin=20
* clock coupling: the track tail's gate, three times wider than before, takes 2 x cc =
* 6 fF so that it keeps about the share of the clock swing that 3 fF gave a 4-fin gate
* (an estimate; the swings above are the check); the regeneration tail's 3 fF as before.
* RB x CC ~ 1 ns: small droop in a 125 ps half period, follows nb within a few ns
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

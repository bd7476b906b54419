* vco_tune: vctrl (0 to vdd, single-ended) to the differential tune voltage of the ring.
* Ports: vctrl tunep tunen vref vdd vss
* vref is the pair's reference (vdd/2): the loop filter's hold level vhold is taken from it,
* so that lf_hold parks vctrl where the tune pair is balanced (design review L4: each
* 10 mV between vhold and this reference is ~2 % of frequency).
* An NMOS pair compares vctrl with vref = vdd/2 (the middle of the charge pump's
* window, measured with bias_gen at ncp = 2: 0.21-0.465 V at tt, 0.215-0.425 V
* at ss, 0.22-0.49 V at ff; chargepump). Its tail is shared, so tunep + tunen stays near
* 2 (vdd - I/2 x 12k), about 2 x 0.5 V at tt. vctrl rising raises tunep and lowers tunen,
* which steers the cells' tune current into their main pairs: the ring runs faster.
* vctrl sees a gate only (no DC load on the loop filter). The gain is high (~3 V/V at
* mid-window): the cells' tune pairs are fully steered before the window's edges, so
* the fine range is the full steering range at every corner, and Kvco is largest at
* mid-window. Below vctrl ~ 0.25 V the tail loses headroom (an NMOS pair cannot bias
* its low side there at 0.665 V); the common mode then rises by ~50 mV.
* The port list has no bias line, so the block makes its own: (vdd - Vgs)/R into a diode,
* as bias_gen does, so that I*R of the loads holds over the resistor spread.
* About 84 uA: 25 uA reference, 50 uA tail, 9 uA divider.
.subckt vco_tune vctrl tunep tunen vref vdd vss
* local reference: (0.7 - 0.42 V) / 11k = 25 uA into a two-fin diode (12.5 uA a fin,
* the density of the nb lines, so the tail mirrors at the usual ratio)
Rref vdd nbt {11k*rscale}
N0 nbt nbt vss vss nmos_lvt l=20n nfin=2
* tail: four fins = 50 uA
N3 st nbt vss vss nmos_lvt l=20n nfin=4
* vref = vdd/2 from a divider: 2 x 40k keeps it under 10 uA; it also drives the loop
* filter's hold switch (a gate-free 4-fin NMOS to C1 + C2: only a transient load)
Rd1 vdd vref {40k*rscale}
Rd2 vref vss {40k*rscale}
* pair: slvt with 16 fins, about 1.5 uA a fin, so Vgs ~ 0.22 V leaves the tail ~0.1 V
* at vctrl = 0.35 V
N1 tunen vctrl s1 vss nmos_slvt l=20n nfin=16
N2 tunep vref s2 vss nmos_slvt l=20n nfin=16
* light source degeneration, 2k a side (a larger drop would starve the tail)
Rs1 s1 st {2k*rscale}
Rs2 s2 st {2k*rscale}
* loads 12k: common mode ~0.5 V at mid-window (the cells' tune pairs need <= 0.53 V
* to keep their drains above their tail's Vds), full steer about +-0.45 V
Rl1 vdd tunen {12k*rscale}
Rl2 vdd tunep {12k*rscale}
C1 vctrl vss {0.15f*wire}
C2 tunep vss {0.15f*wire}
C3 tunen vss {0.15f*wire}
C4 vdd vss {0.15f*wire}
C6 nbt vss {0.15f*wire}
C7 st vss {0.15f*wire}
C8 vref vss {0.15f*wire}
C9 s1 vss {0.15f*wire}
C10 s2 vss {0.15f*wire}
.ends vco_tune

* vco_tune: vctrl to the ring's differential tune voltage, against vref = vdd/2 (also vhold).
.subckt vco_tune vctrl tunep tunen vref vdd vss
* local reference: (0.7 - 0.42 V) / 11k = 25 uA into a 2-fin diode (the nb lines' density)
Rref vdd nbt {11k*rscale}
N0 nbt nbt vss vss nmos_lvt l=20n nfin=2
* tail: four fins = 50 uA
N3 st nbt vss vss nmos_lvt l=20n nfin=4
* vref = vdd/2 from 2 x 40k (under 10 uA); it also drives the loop filter's hold switch
Rd1 vdd vref {40k*rscale}
Rd2 vref vss {40k*rscale}
* pair slvt 16 fins, ~1.5 uA a fin: Vgs ~0.22 V leaves the tail ~0.1 V at vctrl = 0.35 V
N1 tunen vctrl s1 vss nmos_slvt l=20n nfin=16
N2 tunep vref s2 vss nmos_slvt l=20n nfin=16
* light source degeneration, 2k a side (a larger drop would starve the tail)
Rs1 s1 st {2k*rscale}
Rs2 s2 st {2k*rscale}
* loads 12k: common mode ~0.5 V at mid-window (the cells' tune pairs need <= 0.53 V),
* full steer about +-0.45 V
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

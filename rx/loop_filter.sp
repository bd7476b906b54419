* loop_filter: passive second-order loop filter on vctrl with a hold switch to vhold.
.subckt loop_filter vctrl lf_hold vhold vss params: r=2k c1=10p c2=0.5p
RZ vctrl nz {r*rscale}
C1 nz vss {c1*cscale}
C2 vctrl vss {c2*cscale}
* hold switch lvt 4 fins: ~3 kohm on at Vgs 0.35 V; lvt for ~0.1 nA a fin of leakage
* (the block has no vdd, so an NMOS alone; it passes vhold up to ~vdd - 0.25 V)
NSW vctrl lf_hold vhold vss nmos_lvt l=20n nfin=4
* wire load on every net
CW1 vctrl vss {0.15f*wire}
CW2 lf_hold vss {0.15f*wire}
CW3 vhold vss {0.15f*wire}
CW4 nz vss {0.15f*wire}
.ends loop_filter

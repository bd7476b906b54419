* loop_filter: passive second-order filter on vctrl, with a hold switch.
* Ports: vctrl lf_hold vhold vss
*
* R in series with C1 from vctrl to vss, C2 from vctrl to vss. r, c1, c2 are parameters;
* the IP's values are rx_lane's defaults (R 1.15 kohm, C1 10 pF, C2 0.65 pF) with their reasons
* there; the defaults here are only a first cut for a stand-alone deck.
* lf_hold (CMOS, 1 = vdd) closes an NMOS switch from vctrl to vhold (vco_tune's reference,
* vdd/2, which rx_lane routes here through the ring's vhold port). The block has no vdd, so a transmission gate (which needs lf_hold's
* complement) is not possible: an NMOS alone passes vhold up to ~vdd - 0.25 V, which
* covers the pump's window.
.subckt loop_filter vctrl lf_hold vhold vss params: r=2k c1=10p c2=0.5p
RZ vctrl nz {r*rscale}
C1 nz vss {c1*cscale}
C2 vctrl vss {c2*cscale}
* hold switch: lvt 4 fins, ~3 k on at Vgs = 0.35 V (vctrl settles to vhold through R + C1,
* tau ~40 ns at rx_lane's values); lvt rather than slvt for ~0.1 nA a fin of leakage while open
NSW vctrl lf_hold vhold vss nmos_lvt l=20n nfin=4
* wire load on every net
CW1 vctrl vss {0.15f*wire}
CW2 lf_hold vss {0.15f*wire}
CW3 vhold vss {0.15f*wire}
CW4 nz vss {0.15f*wire}
.ends loop_filter

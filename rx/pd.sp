* pd (parent): half-rate linear phase detector (Savoj-Razavi), four cml_latch and two pd_xor.
.subckt pd d db ck ckb evp evn odp odn err errb ref refb t1p t1n t2p t2n nb vdd vss
XL1 d db ck ckb l1p l1n t1p t1n nb vdd vss cml_latch
XL2 d db ckb ck l2p l2n t2p t2n nb vdd vss cml_latch
XL3 l1p l1n ckb ck evp evn t3p t3n nb vdd vss cml_latch
XL4 l2p l2n ck ckb odp odn t4p t4n nb vdd vss cml_latch
XE l1p l1n l2p l2n err errb vdd vss pd_xor
XR evp evn odp odn ref refb vdd vss pd_xor
* wire load on every net
CW1 d vss {0.15f*wire}
CW2 db vss {0.15f*wire}
CW3 ck vss {0.15f*wire}
CW4 ckb vss {0.15f*wire}
CW5 evp vss {0.15f*wire}
CW6 evn vss {0.15f*wire}
CW7 odp vss {0.15f*wire}
CW8 odn vss {0.15f*wire}
CW9 err vss {0.15f*wire}
CW10 errb vss {0.15f*wire}
CW11 ref vss {0.15f*wire}
CW12 refb vss {0.15f*wire}
CW13 t1p vss {0.15f*wire}
CW14 t1n vss {0.15f*wire}
CW15 t2p vss {0.15f*wire}
CW16 t2n vss {0.15f*wire}
CW17 nb vss {0.15f*wire}
CW18 vdd vss {0.15f*wire}
CW19 l1p vss {0.15f*wire}
CW20 l1n vss {0.15f*wire}
CW21 l2p vss {0.15f*wire}
CW22 l2n vss {0.15f*wire}
CW23 t3p vss {0.15f*wire}
CW24 t3n vss {0.15f*wire}
CW25 t4p vss {0.15f*wire}
CW26 t4n vss {0.15f*wire}
.ends pd

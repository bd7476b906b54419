* clk_mux: CML 2:1 clock mux, its select retimed on Q so a swap moves ckrec a quarter period.
.subckt clk_mux ip in qp qn cksel outp outn vdd vss

* ---- output stage: two clock pairs on shared loads, one tail on at a time ----
* 0.2 mA x 1.5 kohm = 0.3 V a side
RLp outp vdd {1.5k*rscale}
RLn outn vdd {1.5k*rscale}
* clock pairs slvt 12 fins: 0.2 mA at ~0.45 V Vgs, source ~0.2 V above vss for the tail
NI1 outn ip si vss nmos_slvt l=20n nfin=12
NI2 outp in si vss nmos_slvt l=20n nfin=12
NQ1 outn qp sq vss nmos_slvt l=20n nfin=12
NQ2 outp qn sq vss nmos_slvt l=20n nfin=12
* switched tails 16 fins (8 x the reference, 0.2 mA): the select moves the mirror gate,
* so no series switch eats headroom at 0.665 V
NTI si gi vss vss nmos_lvt l=20n nfin=16
NTQ sq gq vss vss nmos_lvt l=20n nfin=16
* reference: 25 uA = (vdd - Vgs) / R into a 2-fin diode (the tails' density)
RB vdd nb {12k*rscale}
NB0 nb nb vss vss nmos_lvt l=20n nfin=2
* 20 fF holds nb within ~20 mV while a tail gate is switched onto it
CB nb vss {20f*cscale}
* gate steering: a TG passes nb to the selected tail, an NMOS grounds the other; 2 fins
* charge ~1 fF in a few ps
NGI1 nb seli gi vss nmos_lvt l=20n nfin=2
NGI2 nb selq gi vdd pmos_lvt l=20n nfin=2
NGI3 gi selq vss vss nmos_lvt l=20n nfin=2
NGQ1 nb selq gq vss nmos_lvt l=20n nfin=2
NGQ2 nb seli gq vdd pmos_lvt l=20n nfin=2
NGQ3 gq seli vss vss nmos_lvt l=20n nfin=2

* ---- Q to CMOS: AC-coupled self-biased inverters on qp and qn ----
* 10 fF and 100 kohm (1 ns); the input sits at the inverter's own trip; minimum inverters
CCP qp xp {10f*cscale}
RFP xp n1 {100k*rscale}
NX1 n1 xp vss vss nmos_lvt l=20n nfin=1
NX2 n1 xp vdd vdd pmos_lvt l=20n nfin=1
CCN qn xn {10f*cscale}
RFN xn n2 {100k*rscale}
NX3 n2 xn vss vss nmos_lvt l=20n nfin=1
NX4 n2 xn vdd vdd pmos_lvt l=20n nfin=1
* second inverters: k = Q, kb = not Q; 2/2 fins drive six TG gates each
NK1 k n1 vss vss nmos_lvt l=20n nfin=2
NK2 k n1 vdd vdd pmos_lvt l=20n nfin=2
NK3 kb n2 vss vss nmos_lvt l=20n nfin=2
NK4 kb n2 vdd vdd pmos_lvt l=20n nfin=2

* ---- double-edge flip-flop on Q: latch A open while Q low, latch B open while Q high ----
* minimum gates (each drives one gate or two)
* latch A (transparent k = 0, holds k = 1)
NTA1 cksel kb a vss nmos_lvt l=20n nfin=1
NTA2 cksel k a vdd pmos_lvt l=20n nfin=1
NA1 ab a vss vss nmos_lvt l=20n nfin=1
NA2 ab a vdd vdd pmos_lvt l=20n nfin=1
NAF1 af ab vss vss nmos_lvt l=20n nfin=1
NAF2 af ab vdd vdd pmos_lvt l=20n nfin=1
NHA1 af k a vss nmos_lvt l=20n nfin=1
NHA2 af kb a vdd pmos_lvt l=20n nfin=1
* latch B (transparent k = 1, holds k = 0)
NTB1 cksel k b vss nmos_lvt l=20n nfin=1
NTB2 cksel kb b vdd pmos_lvt l=20n nfin=1
NB1 bb b vss vss nmos_lvt l=20n nfin=1
NB2 bb b vdd vdd pmos_lvt l=20n nfin=1
NBF1 bf bb vss vss nmos_lvt l=20n nfin=1
NBF2 bf bb vdd vdd pmos_lvt l=20n nfin=1
NHB1 bf kb b vss nmos_lvt l=20n nfin=1
NHB2 bf k b vdd pmos_lvt l=20n nfin=1
* output: the holding latch drives y (= not reg) and z (= reg) through matched gates
NYA1 ab k y vss nmos_lvt l=20n nfin=1
NYA2 ab kb y vdd pmos_lvt l=20n nfin=1
NYB1 bb kb y vss nmos_lvt l=20n nfin=1
NYB2 bb k y vdd pmos_lvt l=20n nfin=1
NZA1 a k z vss nmos_lvt l=20n nfin=1
NZA2 a kb z vdd pmos_lvt l=20n nfin=1
NZB1 b kb z vss nmos_lvt l=20n nfin=1
NZB2 b k z vdd pmos_lvt l=20n nfin=1
* select drivers from complementary nodes, so selq and seli cross together; 2/2 fins
* drive four TG gates
NDQ1 selq y vss vss nmos_lvt l=20n nfin=2
NDQ2 selq y vdd vdd pmos_lvt l=20n nfin=2
NDI1 seli z vss vss nmos_lvt l=20n nfin=2
NDI2 seli z vdd vdd pmos_lvt l=20n nfin=2

* ---- wire load on every net ----
Cw1 ip vss {0.15f*wire}
Cw2 in vss {0.15f*wire}
Cw3 qp vss {0.15f*wire}
Cw4 qn vss {0.15f*wire}
Cw5 cksel vss {0.15f*wire}
Cw6 outp vss {0.15f*wire}
Cw7 outn vss {0.15f*wire}
Cw8 vdd vss {0.15f*wire}
Cw9 si vss {0.15f*wire}
Cw10 sq vss {0.15f*wire}
Cw11 gi vss {0.15f*wire}
Cw12 gq vss {0.15f*wire}
Cw13 nb vss {0.15f*wire}
Cw14 xp vss {0.15f*wire}
Cw15 xn vss {0.15f*wire}
Cw16 n1 vss {0.15f*wire}
Cw17 n2 vss {0.15f*wire}
Cw18 k vss {0.15f*wire}
Cw19 kb vss {0.15f*wire}
Cw20 a vss {0.15f*wire}
Cw21 ab vss {0.15f*wire}
Cw22 af vss {0.15f*wire}
Cw23 b vss {0.15f*wire}
Cw24 bb vss {0.15f*wire}
Cw25 bf vss {0.15f*wire}
Cw26 y vss {0.15f*wire}
Cw27 z vss {0.15f*wire}
Cw28 selq vss {0.15f*wire}
Cw29 seli vss {0.15f*wire}
Cw30 vss vss {0.15f*wire}
.ends clk_mux

* clk_mux: CML 2:1 clock mux, ckrec = I (cksel = 0) or Q (cksel = 1), output to clk_buf.
* Select retimed inside: a double-edge flip-flop clocked by Q takes cksel on every Q edge
* and the tails swap about 30 ps later. Q lags I by 90 degrees, so each Q edge opens a
* window in which I and Q agree (Q rising: both high until I falls; Q falling: both low
* until I rises), a quarter period (62.5 ps at 4 GHz) long; the swap lands inside it, so
* ckrec moves by a quarter period and no high or low pulse is shorter than a quarter
* period. Latency cksel -> swap: at most half a period plus about 30 ps.
* Ports: ip in qp qn CML (each side vdd .. vdd-0.3 V), cksel CMOS (0 = I, 1 = Q),
* outp outn CML into clk_buf inputs (designed for 2 x 2 fF a side), vdd vss.
* No bias port: the tails mirror a resistor-defined reference (I*R holds over rscale).
.subckt clk_mux ip in qp qn cksel outp outn vdd vss

* ---- output stage: two clock pairs on shared loads, one tail on at a time ----
* 0.2 mA x 1.5 kohm = 0.3 V swing a side
RLp outp vdd {1.5k*rscale}
RLn outn vdd {1.5k*rscale}
* clock pairs, slvt: nfin=12 carries the whole 0.2 mA at ~0.45 V Vgs, so the source stays
* ~0.2 V above vss for the tail, and 0.3 V a side steers it fully
NI1 outn ip si vss nmos_slvt l=20n nfin=12
NI2 outp in si vss nmos_slvt l=20n nfin=12
NQ1 outn qp sq vss nmos_slvt l=20n nfin=12
NQ2 outp qn sq vss nmos_slvt l=20n nfin=12
* switched tails: the select moves the mirror gate, not a series switch, so the pair keeps
* its headroom at 0.665 V; nfin=16 = 8 x the reference -> 0.2 mA, Vdsat ~0.1 V
NTI si gi vss vss nmos_lvt l=20n nfin=16
NTQ sq gq vss vss nmos_lvt l=20n nfin=16
* reference: 25 uA = (vdd - Vgs) / R into a diode nfin=2 (same density as the tails)
RB vdd nb {12k*rscale}
NB0 nb nb vss vss nmos_lvt l=20n nfin=2
* decoupling: 20 fF holds nb within ~20 mV while a tail gate (~1 fF) is switched onto it
CB nb vss {20f*cscale}
* gate steering: a transmission gate passes nb to the selected tail's gate, an NMOS grounds
* the other one; nfin=2 charges ~1 fF in a few ps
NGI1 nb seli gi vss nmos_lvt l=20n nfin=2
NGI2 nb selq gi vdd pmos_lvt l=20n nfin=2
NGI3 gi selq vss vss nmos_lvt l=20n nfin=2
NGQ1 nb selq gq vss nmos_lvt l=20n nfin=2
NGQ2 nb seli gq vdd pmos_lvt l=20n nfin=2
NGQ3 gq seli vss vss nmos_lvt l=20n nfin=2

* ---- Q -> CMOS retiming clock: AC-coupled self-biased inverters on qp and qn ----
* 10 fF coupling and 100 kohm feedback: 1 ns time constant, far below 4 GHz; the inverter
* input sits at its own trip point, so process moves no edge; minimum inverters (~5 uA)
CCP qp xp {10f*cscale}
RFP xp n1 {100k*rscale}
NX1 n1 xp vss vss nmos_lvt l=20n nfin=1
NX2 n1 xp vdd vdd pmos_lvt l=20n nfin=1
CCN qn xn {10f*cscale}
RFN xn n2 {100k*rscale}
NX3 n2 xn vss vss nmos_lvt l=20n nfin=1
NX4 n2 xn vdd vdd pmos_lvt l=20n nfin=1
* second inverters square the edges; k = Q, kb = not Q; nfin 2/2 drive six TG gates each
NK1 k n1 vss vss nmos_lvt l=20n nfin=2
NK2 k n1 vdd vdd pmos_lvt l=20n nfin=2
NK3 kb n2 vss vss nmos_lvt l=20n nfin=2
NK4 kb n2 vdd vdd pmos_lvt l=20n nfin=2

* ---- double-edge flip-flop on Q: latch A open while Q low, latch B open while Q high ----
* transmission gates and latch inverters minimum size (they drive one gate or two)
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
* select drivers, one inverter each from complementary nodes, so selq and seli cross
* together and the tails hand over without a gap; nfin 2/2 drive four TG gates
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

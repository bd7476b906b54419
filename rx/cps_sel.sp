* cps_sel: clock phase selector (Jalali et al., CICC 2013, Section II and Fig. 3).
* On every data edge (both directions) it samples sign(I - Q) and sign(ckrec) and loads
*   cksel = (I > Q) XOR (ckrec > 0)        (cksel = 0 selects I, 1 selects Q)
* i.e. with ckrec positive at the edge it picks the higher of I and Q, with ckrec negative
* the lower. (The paper writes an XNOR because its mux takes CKI on select = 1.)
* Form: three enable-gated comparators (CML -> CMOS: data, I - Q, ckrec); two double-edge
* flip-flops clocked by the data sample sign(I - Q) and sign(ckrec); a static XOR; a hold
* multiplexer; a third double-edge flip-flop on the data clock delayed ~65 ps (the select
* register), so cksel changes once per decision, ~90 ps after the data edge, glitch-free.
* cps_en = 0: comparator tails open (no current but leakage), their outputs parked high,
* so the data clock stands still, and the select register reloads its own output: cksel is
* frozen at its last value.
* Ports: datap datan (CML data, common mode ~vdd-0.15 V, 50..300 mV), ip in qp qn (CML
* I and Q), rp rn (CML ckrec after clk_buf), cps_en (CMOS), cksel (CMOS out), vdd vss.
.subckt cps_sel datap datan ip in qp qn rp rn cps_en cksel vdd vss

* ---- enable (minimum inverter: enb drives two hold-gate PMOS) ----
NE1 enb cps_en vss vss nmos_lvt l=20n nfin=1
NE2 enb cps_en vdd vdd pmos_lvt l=20n nfin=1

* ---- data comparator: NMOS pair, PMOS mirror, tail resistor, switch at the foot ----
* pair nfin=2 at ~12 uA a side, PMOS mirror load: the output idles near vdd - |Vgs,p|,
* about the inverter's trip; checked: +-25 mV a side of data still clocks every edge
* (36 ps at full swing, 40/50 ps rise/fall at 50 mV)
ND1 dm datap dcs vss nmos_lvt l=20n nfin=2
ND2 do datan dcs vss nmos_lvt l=20n nfin=2
ND3 dm dm vdd vdd pmos_lvt l=20n nfin=2
ND4 do dm vdd vdd pmos_lvt l=20n nfin=2
* tail: ~25 uA (the block draws 0.09 mA at tt with three comparators and the logic)
RD dcs dsw {3.3k*rscale}
* enable switch at the foot (Vgs = vdd): nfin=2 drops < 10 mV at 40 uA
ND5 dsw cps_en vss vss nmos_lvt l=20n nfin=2
* park the output high while disabled, so the data clock stands still
ND6 do cps_en vdd vdd pmos_lvt l=20n nfin=1
* ~1.5 uA into do: ~7 mV of input offset, so idle data (0 V differential, as at the lane's
* start) gives a definite data clock and the operating point converges
RDO vdd do {200k*rscale}
* do high while datap > datan; four inverters: dk = data, dkb = not data; the two extra
* stages make the clock path as slow as the sign paths below plus the latches' setup, so
* sign(I - Q) and sign(ckrec) are taken as they stand at the data edge (within ~3 ps)
ND7 d1 do vss vss nmos_lvt l=20n nfin=1
ND8 d1 do vdd vdd pmos_lvt l=20n nfin=1
ND9 d2 d1 vss vss nmos_lvt l=20n nfin=1
ND10 d2 d1 vdd vdd pmos_lvt l=20n nfin=1
ND11 dkb d2 vss vss nmos_lvt l=20n nfin=1
ND12 dkb d2 vdd vdd pmos_lvt l=20n nfin=1
* dk and dkb drive six TG gates each: nfin 2/2
ND13 dk dkb vss vss nmos_lvt l=20n nfin=2
ND14 dk dkb vdd vdd pmos_lvt l=20n nfin=2

* ---- (I - Q) comparator: two pairs on one tail sum (in + qp) against (ip + qn) ----
* same density as the data comparator (4 x nfin=1 a side ~ 2 x nfin=2); its output is
* high while I < Q, so one inverter gives a: the four-input stage is ~8 ps slower than the
* ckrec comparator, and one inverter less brings sign(I - Q) and sign(ckrec) to the
* registers within ~3 ps of each other, both sampled at the data edge
NQ1 qm in qcs vss nmos_lvt l=20n nfin=1
NQ2 qm qp qcs vss nmos_lvt l=20n nfin=1
NQ3 qo ip qcs vss nmos_lvt l=20n nfin=1
NQ4 qo qn qcs vss nmos_lvt l=20n nfin=1
NQ5 qm qm vdd vdd pmos_lvt l=20n nfin=2
NQ6 qo qm vdd vdd pmos_lvt l=20n nfin=2
RQ qcs qsw {3.3k*rscale}
NQ7 qsw cps_en vss vss nmos_lvt l=20n nfin=2
NQ8 qo cps_en vdd vdd pmos_lvt l=20n nfin=1
* qo high while I < Q: a = (I > Q); nfin 1/1 drives two TG gates
NQ9 a qo vss vss nmos_lvt l=20n nfin=1
NQ10 a qo vdd vdd pmos_lvt l=20n nfin=1

* ---- ckrec comparator: as the data comparator ----
NR1 rm rp rcs vss nmos_lvt l=20n nfin=2
NR2 ro rn rcs vss nmos_lvt l=20n nfin=2
NR3 rm rm vdd vdd pmos_lvt l=20n nfin=2
NR4 ro rm vdd vdd pmos_lvt l=20n nfin=2
RR rcs rsw {3.3k*rscale}
NR5 rsw cps_en vss vss nmos_lvt l=20n nfin=2
NR6 ro cps_en vdd vdd pmos_lvt l=20n nfin=1
* ro high while ckrec > 0: bb = not b, b = (ckrec > 0)
NR7 bb ro vss vss nmos_lvt l=20n nfin=1
NR8 bb ro vdd vdd pmos_lvt l=20n nfin=1
NR9 b bb vss vss nmos_lvt l=20n nfin=1
NR10 b bb vdd vdd pmos_lvt l=20n nfin=1

* ---- sample registers: double-edge flip-flops clocked by the data ----
* each has latch a (open while its clock is low: takes D at rising data edges) and latch b
* (open while high: takes D at falling edges); the holding latch drives the output, which
* is the inverse of the sample. Minimum transmission gates and inverters (one or two gates
* of load each). Sampling a and b apart (not their XOR) keeps each input a 125 ps wide
* square wave, easy to sample even when the data edge sits near a boundary of the rule.
* register A samples a = (I > Q): ya = not a(edge)
NSA1 a dkb saa vss nmos_lvt l=20n nfin=1
NSA2 a dk saa vdd pmos_lvt l=20n nfin=1
NSA3 saab saa vss vss nmos_lvt l=20n nfin=1
NSA4 saab saa vdd vdd pmos_lvt l=20n nfin=1
NSA5 saaf saab vss vss nmos_lvt l=20n nfin=1
NSA6 saaf saab vdd vdd pmos_lvt l=20n nfin=1
NSA7 saaf dk saa vss nmos_lvt l=20n nfin=1
NSA8 saaf dkb saa vdd pmos_lvt l=20n nfin=1
NSA9 a dk sab vss nmos_lvt l=20n nfin=1
NSA10 a dkb sab vdd pmos_lvt l=20n nfin=1
NSA11 sabb sab vss vss nmos_lvt l=20n nfin=1
NSA12 sabb sab vdd vdd pmos_lvt l=20n nfin=1
NSA13 sabf sabb vss vss nmos_lvt l=20n nfin=1
NSA14 sabf sabb vdd vdd pmos_lvt l=20n nfin=1
NSA15 sabf dkb sab vss nmos_lvt l=20n nfin=1
NSA16 sabf dk sab vdd pmos_lvt l=20n nfin=1
NSA17 saab dk ya vss nmos_lvt l=20n nfin=1
NSA18 saab dkb ya vdd pmos_lvt l=20n nfin=1
NSA19 sabb dkb ya vss nmos_lvt l=20n nfin=1
NSA20 sabb dk ya vdd pmos_lvt l=20n nfin=1
* register B samples b = (ckrec > 0): yb = not b(edge)
NSB1 b dkb sba vss nmos_lvt l=20n nfin=1
NSB2 b dk sba vdd pmos_lvt l=20n nfin=1
NSB3 sbab sba vss vss nmos_lvt l=20n nfin=1
NSB4 sbab sba vdd vdd pmos_lvt l=20n nfin=1
NSB5 sbaf sbab vss vss nmos_lvt l=20n nfin=1
NSB6 sbaf sbab vdd vdd pmos_lvt l=20n nfin=1
NSB7 sbaf dk sba vss nmos_lvt l=20n nfin=1
NSB8 sbaf dkb sba vdd pmos_lvt l=20n nfin=1
NSB9 b dk sbb vss nmos_lvt l=20n nfin=1
NSB10 b dkb sbb vdd pmos_lvt l=20n nfin=1
NSB11 sbbb sbb vss vss nmos_lvt l=20n nfin=1
NSB12 sbbb sbb vdd vdd pmos_lvt l=20n nfin=1
NSB13 sbbf sbbb vss vss nmos_lvt l=20n nfin=1
NSB14 sbbf sbbb vdd vdd pmos_lvt l=20n nfin=1
NSB15 sbbf dkb sbb vss nmos_lvt l=20n nfin=1
NSB16 sbbf dk sbb vdd pmos_lvt l=20n nfin=1
NSB17 sbab dk yb vss nmos_lvt l=20n nfin=1
NSB18 sbab dkb yb vdd pmos_lvt l=20n nfin=1
NSB19 sbbb dkb yb vss nmos_lvt l=20n nfin=1
NSB20 sbbb dk yb vdd pmos_lvt l=20n nfin=1
* ---- XOR of the samples: x = a(edge) XOR b(edge), the rule's cksel ----
* static AOI22 (x = not(ra.rb + ya.yb)): only gates load the registers' outputs (a
* transmission-gate XOR pulled ya/yb to mid-rail by charge sharing)
NX1 ra ya vss vss nmos_lvt l=20n nfin=1
NX2 ra ya vdd vdd pmos_lvt l=20n nfin=1
NX3 rb yb vss vss nmos_lvt l=20n nfin=1
NX4 rb yb vdd vdd pmos_lvt l=20n nfin=1
* pull-down: two stacks of two; nfin=2 so a stack matches one nfin=1 inverter
NX5 x ra xs1 vss nmos_lvt l=20n nfin=2
NX6 xs1 rb vss vss nmos_lvt l=20n nfin=2
NX7 x ya xs2 vss nmos_lvt l=20n nfin=2
NX8 xs2 yb vss vss nmos_lvt l=20n nfin=2
* pull-up: (ra | rb) in series with (ya | yb); nfin=2 for the two-high stack
NX9 xp1 ra vdd vdd pmos_lvt l=20n nfin=2
NX10 xp1 rb vdd vdd pmos_lvt l=20n nfin=2
NX11 x ya xp1 vdd pmos_lvt l=20n nfin=2
NX12 x yb xp1 vdd pmos_lvt l=20n nfin=2

* ---- hold multiplexer: dd = cps_en ? x : cksel (the register reloads itself when off) ----
NH1 x cps_en dd vss nmos_lvt l=20n nfin=1
NH2 x enb dd vdd pmos_lvt l=20n nfin=1
NH3 cksel enb dd vss nmos_lvt l=20n nfin=1
NH4 cksel cps_en dd vdd pmos_lvt l=20n nfin=1

* ---- select register: a third double-edge flip-flop on the data clock delayed by twelve
* inverters (~65 ps: registers A and B plus the XOR settle in ~35 ps; the next data edge
* comes 125 ps later), so cksel never carries the XOR's glitch when both samples flip on
* one edge. Minimum inverters: the delay tracks the registers' over the corners ----
NC1 c1 dk vss vss nmos_lvt l=20n nfin=1
NC2 c1 dk vdd vdd pmos_lvt l=20n nfin=1
NC3 c2 c1 vss vss nmos_lvt l=20n nfin=1
NC4 c2 c1 vdd vdd pmos_lvt l=20n nfin=1
NC5 c3 c2 vss vss nmos_lvt l=20n nfin=1
NC6 c3 c2 vdd vdd pmos_lvt l=20n nfin=1
NC7 c4 c3 vss vss nmos_lvt l=20n nfin=1
NC8 c4 c3 vdd vdd pmos_lvt l=20n nfin=1
NC9 c5 c4 vss vss nmos_lvt l=20n nfin=1
NC10 c5 c4 vdd vdd pmos_lvt l=20n nfin=1
NC11 c6 c5 vss vss nmos_lvt l=20n nfin=1
NC12 c6 c5 vdd vdd pmos_lvt l=20n nfin=1
NC13 c7 c6 vss vss nmos_lvt l=20n nfin=1
NC14 c7 c6 vdd vdd pmos_lvt l=20n nfin=1
NC15 c8 c7 vss vss nmos_lvt l=20n nfin=1
NC16 c8 c7 vdd vdd pmos_lvt l=20n nfin=1
NC17 c9 c8 vss vss nmos_lvt l=20n nfin=1
NC18 c9 c8 vdd vdd pmos_lvt l=20n nfin=1
NC19 c10 c9 vss vss nmos_lvt l=20n nfin=1
NC20 c10 c9 vdd vdd pmos_lvt l=20n nfin=1
NC21 c11 c10 vss vss nmos_lvt l=20n nfin=1
NC22 c11 c10 vdd vdd pmos_lvt l=20n nfin=1
NC23 c12 c11 vss vss nmos_lvt l=20n nfin=1
NC24 c12 c11 vdd vdd pmos_lvt l=20n nfin=1
NSF1 dd c11 sfa vss nmos_lvt l=20n nfin=1
NSF2 dd c12 sfa vdd pmos_lvt l=20n nfin=1
NSF3 sfab sfa vss vss nmos_lvt l=20n nfin=1
NSF4 sfab sfa vdd vdd pmos_lvt l=20n nfin=1
NSF5 sfaf sfab vss vss nmos_lvt l=20n nfin=1
NSF6 sfaf sfab vdd vdd pmos_lvt l=20n nfin=1
NSF7 sfaf c12 sfa vss nmos_lvt l=20n nfin=1
NSF8 sfaf c11 sfa vdd pmos_lvt l=20n nfin=1
NSF9 dd c12 sfb vss nmos_lvt l=20n nfin=1
NSF10 dd c11 sfb vdd pmos_lvt l=20n nfin=1
NSF11 sfbb sfb vss vss nmos_lvt l=20n nfin=1
NSF12 sfbb sfb vdd vdd pmos_lvt l=20n nfin=1
NSF13 sfbf sfbb vss vss nmos_lvt l=20n nfin=1
NSF14 sfbf sfbb vdd vdd pmos_lvt l=20n nfin=1
NSF15 sfbf c11 sfb vss nmos_lvt l=20n nfin=1
NSF16 sfbf c12 sfb vdd pmos_lvt l=20n nfin=1
NSF17 sfab c12 y vss nmos_lvt l=20n nfin=1
NSF18 sfab c11 y vdd pmos_lvt l=20n nfin=1
NSF19 sfbb c11 y vss nmos_lvt l=20n nfin=1
NSF20 sfbb c12 y vdd pmos_lvt l=20n nfin=1
* output driver: nfin 2/2 for the mux's two TG gates, the hold gate and the lane's wire
NO1 cksel y vss vss nmos_lvt l=20n nfin=2
NO2 cksel y vdd vdd pmos_lvt l=20n nfin=2

* ---- wire load on every net ----
Cw1 datap vss {0.15f*wire}
Cw2 datan vss {0.15f*wire}
Cw3 ip vss {0.15f*wire}
Cw4 in vss {0.15f*wire}
Cw5 qp vss {0.15f*wire}
Cw6 qn vss {0.15f*wire}
Cw7 rp vss {0.15f*wire}
Cw8 rn vss {0.15f*wire}
Cw9 cps_en vss {0.15f*wire}
Cw10 cksel vss {0.15f*wire}
Cw11 vdd vss {0.15f*wire}
Cw12 vss vss {0.15f*wire}
Cw13 enb vss {0.15f*wire}
Cw14 dm vss {0.15f*wire}
Cw15 dcs vss {0.15f*wire}
Cw16 do vss {0.15f*wire}
Cw17 dsw vss {0.15f*wire}
Cw18 d1 vss {0.15f*wire}
Cw19 d2 vss {0.15f*wire}
Cw20 dkb vss {0.15f*wire}
Cw21 dk vss {0.15f*wire}
Cw22 qm vss {0.15f*wire}
Cw23 qcs vss {0.15f*wire}
Cw24 qo vss {0.15f*wire}
Cw25 qsw vss {0.15f*wire}
Cw26 a vss {0.15f*wire}
Cw27 rm vss {0.15f*wire}
Cw28 rcs vss {0.15f*wire}
Cw29 ro vss {0.15f*wire}
Cw30 rsw vss {0.15f*wire}
Cw31 bb vss {0.15f*wire}
Cw32 b vss {0.15f*wire}
Cw33 saa vss {0.15f*wire}
Cw34 saab vss {0.15f*wire}
Cw35 saaf vss {0.15f*wire}
Cw36 sab vss {0.15f*wire}
Cw37 sabb vss {0.15f*wire}
Cw38 sabf vss {0.15f*wire}
Cw39 ya vss {0.15f*wire}
Cw40 sba vss {0.15f*wire}
Cw41 sbab vss {0.15f*wire}
Cw42 sbaf vss {0.15f*wire}
Cw43 sbb vss {0.15f*wire}
Cw44 sbbb vss {0.15f*wire}
Cw45 sbbf vss {0.15f*wire}
Cw46 yb vss {0.15f*wire}
Cw47 ra vss {0.15f*wire}
Cw48 rb vss {0.15f*wire}
Cw49 x vss {0.15f*wire}
Cw50 xs1 vss {0.15f*wire}
Cw51 xs2 vss {0.15f*wire}
Cw52 xp1 vss {0.15f*wire}
Cw53 dd vss {0.15f*wire}
Cw54 c1 vss {0.15f*wire}
Cw55 c2 vss {0.15f*wire}
Cw56 c3 vss {0.15f*wire}
Cw57 c4 vss {0.15f*wire}
Cw58 c5 vss {0.15f*wire}
Cw59 c6 vss {0.15f*wire}
Cw60 c7 vss {0.15f*wire}
Cw61 c8 vss {0.15f*wire}
Cw62 c9 vss {0.15f*wire}
Cw63 c10 vss {0.15f*wire}
Cw64 c11 vss {0.15f*wire}
Cw65 c12 vss {0.15f*wire}
Cw66 sfa vss {0.15f*wire}
Cw67 sfab vss {0.15f*wire}
Cw68 sfaf vss {0.15f*wire}
Cw69 sfb vss {0.15f*wire}
Cw70 sfbb vss {0.15f*wire}
Cw71 sfbf vss {0.15f*wire}
Cw72 y vss {0.15f*wire}
.ends cps_sel

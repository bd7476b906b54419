* cps_sel: clock phase selector; releases the selected clock only late in its last 45 degrees.
.subckt cps_sel datap datan ip in qp qn rp rn cps_en cksel vdd vss

* ---- enable: minimum inverter (enb drives the reference switches and the rule's enable) ----
NE1 enb cps_en vss vss nmos_lvt l=20n nfin=1
NE2 enb cps_en vdd vdd pmos_lvt l=20n nfin=1

* ---- reference: 25 uA = (vdd - Vgs) / R into a 2-fin diode (as bias_gen); PMOS switch 4 fins
* (< 5 mV at 25 uA); nr pulled to vss when disabled, so every tail is off ----
NRS rt enb vdd vdd pmos_lvt l=20n nfin=4
RREF rt nr {11.2k*rscale}
NRD nr nr vss vss nmos_lvt l=20n nfin=2
NRO nr enb vss vss nmos_lvt l=20n nfin=1
* 30 fF: nr stays within a few mV while the tails' drains kick it at 4 GHz
CR nr vss {30f*cscale}

* ---- SA: I - Q front stage, sap - san high while I > Q. 40 fins a device for the offset
* (~2 fF on each ring buffer output); 200 uA (tail 16 fins) into 2 kohm, 0.4 V a side,
* edges about as fast as the ring's clk_buf ----
NA1 san ip sas vss nmos_lvt l=20n nfin=40
NA2 san qn sas vss nmos_lvt l=20n nfin=40
NA3 sap in sas vss nmos_lvt l=20n nfin=40
NA4 sap qp sas vss nmos_lvt l=20n nfin=40
NAT sas nr vss vss nmos_lvt l=20n nfin=16
RAP vdd sap {2.0k*rscale}
RAN vdd san {2.0k*rscale}

* ---- RM: clk_mux replica at a quarter of its current: slvt pair 24 fins (for the offset;
* their drains stand in for clk_mux's two pairs), 50 uA (tail 4 fins) into 6 kohm ----
NM1 mn sap ms vss nmos_slvt l=20n nfin=24
NM2 mp san ms vss nmos_slvt l=20n nfin=24
NMT ms nr vss vss nmos_lvt l=20n nfin=4
RMP vdd mp {6k*rscale}
RMN vdd mn {6k*rscale}

* ---- RB: clk_buf replica at a quarter of the current: 100 uA (tail 8 fins) into 3.8 kohm;
* 16 fins (for the offset) load RM as a quarter of clk_buf's; the comparators' gates stand
* in for the latches' clock pins ----
NB1 bn mp bs vss nmos_lvt l=20n nfin=16
NB2 bp mn bs vss nmos_lvt l=20n nfin=16
NBT bs nr vss vss nmos_lvt l=20n nfin=8
RBP vdd bp {3.8k*rscale}
RBN vdd bn {3.8k*rscale}

* ---- CA, CA2: mirror comparators on the replica, one a polarity, since only a rising output
* is fast: a1 = (I' > Q'), a2 = (I' < Q'). Pair and mirror 16 fins (offset <= 15 mV),
* 50 uA (tail 4 fins), two minimum inverters each ----
NCA1 cam bp cas vss nmos_lvt l=20n nfin=16
NCA2 ao bn cas vss nmos_lvt l=20n nfin=16
NCA3 cam cam vdd vdd pmos_lvt l=20n nfin=16
NCA4 ao cam vdd vdd pmos_lvt l=20n nfin=16
NCAT cas nr vss vss nmos_lvt l=20n nfin=4
NCC1 ccm bn ccs vss nmos_lvt l=20n nfin=16
NCC2 ao2 bp ccs vss nmos_lvt l=20n nfin=16
NCC3 ccm ccm vdd vdd pmos_lvt l=20n nfin=16
NCC4 ao2 ccm vdd vdd pmos_lvt l=20n nfin=16
NCCT ccs nr vss vss nmos_lvt l=20n nfin=4
NIA1 a1b ao vss vss nmos_lvt l=20n nfin=1
NIA2 a1b ao vdd vdd pmos_lvt l=20n nfin=1
NIA3 a1 a1b vss vss nmos_lvt l=20n nfin=1
NIA4 a1 a1b vdd vdd pmos_lvt l=20n nfin=1
NIA5 a2b ao2 vss vss nmos_lvt l=20n nfin=1
NIA6 a2b ao2 vdd vdd pmos_lvt l=20n nfin=1
NIA7 a2 a2b vss vss nmos_lvt l=20n nfin=1
NIA8 a2 a2b vdd vdd pmos_lvt l=20n nfin=1

* ---- SC: I + Q front stage, as SA: sup - sun high while I + Q > 0 (same sizes) ----
NU1 sun ip sus vss nmos_lvt l=20n nfin=40
NU2 sun qp sus vss nmos_lvt l=20n nfin=40
NU3 sup in sus vss nmos_lvt l=20n nfin=40
NU4 sup qn sus vss nmos_lvt l=20n nfin=40
NUT sus nr vss vss nmos_lvt l=20n nfin=16
RUP vdd sup {2.0k*rscale}
RUN vdd sun {2.0k*rscale}
* RM2, RB2: replicas as RM and RB, on I + Q
NUM1 mun sup mus vss nmos_slvt l=20n nfin=24
NUM2 mup sun mus vss nmos_slvt l=20n nfin=24
NUMT mus nr vss vss nmos_lvt l=20n nfin=4
RUMP vdd mup {6k*rscale}
RUMN vdd mun {6k*rscale}
NUB1 bun mup bus vss nmos_lvt l=20n nfin=16
NUB2 bup mun bus vss nmos_lvt l=20n nfin=16
NUBT bus nr vss vss nmos_lvt l=20n nfin=8
RUBP vdd bup {3.8k*rscale}
RUBN vdd bun {3.8k*rscale}
* CU, CU2: as CA, CA2: u1 = (I' + Q' > 0), u2 = (I' + Q' < 0)
NCU1 cum bup cus vss nmos_lvt l=20n nfin=16
NCU2 uo bun cus vss nmos_lvt l=20n nfin=16
NCU3 cum cum vdd vdd pmos_lvt l=20n nfin=16
NCU4 uo cum vdd vdd pmos_lvt l=20n nfin=16
NCUT cus nr vss vss nmos_lvt l=20n nfin=4
NCV1 cvm bun cvs vss nmos_lvt l=20n nfin=16
NCV2 uo2 bup cvs vss nmos_lvt l=20n nfin=16
NCV3 cvm cvm vdd vdd pmos_lvt l=20n nfin=16
NCV4 uo2 cvm vdd vdd pmos_lvt l=20n nfin=16
NCVT cvs nr vss vss nmos_lvt l=20n nfin=4
NIU1 u1b uo vss vss nmos_lvt l=20n nfin=1
NIU2 u1b uo vdd vdd pmos_lvt l=20n nfin=1
NIU3 u1 u1b vss vss nmos_lvt l=20n nfin=1
NIU4 u1 u1b vdd vdd pmos_lvt l=20n nfin=1
NIU5 u2b uo2 vss vss nmos_lvt l=20n nfin=1
NIU6 u2b uo2 vdd vdd pmos_lvt l=20n nfin=1
NIU7 u2 u2b vss vss nmos_lvt l=20n nfin=1
NIU8 u2 u2b vdd vdd pmos_lvt l=20n nfin=1

* ---- SB: ckrec front stage: pair 20 fins (9.5 mV sigma), 50 uA (tail 4 fins) into 6.8 kohm ----
NFB1 sbn rp sbs vss nmos_lvt l=20n nfin=20
NFB2 sbp rn sbs vss nmos_lvt l=20n nfin=20
NFBT sbs nr vss vss nmos_lvt l=20n nfin=4
RSBP vdd sbp {6.8k*rscale}
RSBN vdd sbn {6.8k*rscale}
* CB: as CA; b = (ckrec > 0), bb = not b; fast at ckrec's rising crossing
NCB1 cbm sbp cbs vss nmos_lvt l=20n nfin=16
NCB2 ro sbn cbs vss nmos_lvt l=20n nfin=16
NCB3 cbm cbm vdd vdd pmos_lvt l=20n nfin=16
NCB4 ro cbm vdd vdd pmos_lvt l=20n nfin=16
NCBT cbs nr vss vss nmos_lvt l=20n nfin=4
NIB1 bb ro vss vss nmos_lvt l=20n nfin=1
NIB2 bb ro vdd vdd pmos_lvt l=20n nfin=1
NIB3 b bb vss vss nmos_lvt l=20n nfin=1
NIB4 b bb vdd vdd pmos_lvt l=20n nfin=1
* CB2: as CB on the other polarity: kn = (ckrec < 0), fast at ckrec's falling crossing
NCF1 cfm sbn cfs vss nmos_lvt l=20n nfin=16
NCF2 ro2 sbp cfs vss nmos_lvt l=20n nfin=16
NCF3 cfm cfm vdd vdd pmos_lvt l=20n nfin=16
NCF4 ro2 cfm vdd vdd pmos_lvt l=20n nfin=16
NCFT cfs nr vss vss nmos_lvt l=20n nfin=4
NIB5 knb ro2 vss vss nmos_lvt l=20n nfin=1
NIB6 knb ro2 vdd vdd pmos_lvt l=20n nfin=1
NIB7 kn knb vss vss nmos_lvt l=20n nfin=1
NIB8 kn knb vdd vdd pmos_lvt l=20n nfin=1

* ---- SD: data front stage, as SB; 20 fins a side load the CTLE output by ~1 fF ----
NFD1 sdn datap sds vss nmos_lvt l=20n nfin=20
NFD2 sdp datan sds vss nmos_lvt l=20n nfin=20
NFDT sds nr vss vss nmos_lvt l=20n nfin=4
RSDP vdd sdp {6.8k*rscale}
RSDN vdd sdn {6.8k*rscale}
* CD: do rises fast at rising data; CD2: do2 rises fast at falling data (as CA, CA2)
NCD1 cdm sdp cds vss nmos_lvt l=20n nfin=16
NCD2 do sdn cds vss nmos_lvt l=20n nfin=16
NCD3 cdm cdm vdd vdd pmos_lvt l=20n nfin=16
NCD4 do cdm vdd vdd pmos_lvt l=20n nfin=16
NCDT cds nr vss vss nmos_lvt l=20n nfin=4
NCE1 cem sdn ces vss nmos_lvt l=20n nfin=16
NCE2 do2 sdp ces vss nmos_lvt l=20n nfin=16
NCE3 cem cem vdd vdd pmos_lvt l=20n nfin=16
NCE4 do2 cem vdd vdd pmos_lvt l=20n nfin=16
NCET ces nr vss vss nmos_lvt l=20n nfin=4
* park do and do2 high while disabled, so both data clocks stand still (the registers hold)
NCDP do cps_en vdd vdd pmos_lvt l=20n nfin=1
NCEP do2 cps_en vdd vdd pmos_lvt l=20n nfin=1
* the other comparators' outputs parked high too: held by leakage alone, the lane's operating
* point with selection off did not converge
NCAP ao cps_en vdd vdd pmos_lvt l=20n nfin=1
NCCP ao2 cps_en vdd vdd pmos_lvt l=20n nfin=1
NCUP uo cps_en vdd vdd pmos_lvt l=20n nfin=1
NCVP uo2 cps_en vdd vdd pmos_lvt l=20n nfin=1
NCBP ro cps_en vdd vdd pmos_lvt l=20n nfin=1
NCFP ro2 cps_en vdd vdd pmos_lvt l=20n nfin=1
* ~1 uA into each: idle data (0 V differential) gets definite levels and an operating point
RDO vdd do {300k*rscale}
RDO2 vdd do2 {300k*rscale}
* data clocks: dr rises at rising data, df at falling data; drb, dfb their complements.
* A minimum inverter as in the a paths, then drivers of 2/2 fins: each carries seven
* registers' clock gates and the select register's delay line
ND1 dri do vss vss nmos_lvt l=20n nfin=1
ND2 dri do vdd vdd pmos_lvt l=20n nfin=1
ND3 dr dri vss vss nmos_lvt l=20n nfin=2
ND4 dr dri vdd vdd pmos_lvt l=20n nfin=2
ND5 drb dr vss vss nmos_lvt l=20n nfin=2
ND6 drb dr vdd vdd pmos_lvt l=20n nfin=2
ND7 dfi do2 vss vss nmos_lvt l=20n nfin=1
ND8 dfi do2 vdd vdd pmos_lvt l=20n nfin=1
ND9 df dfi vss vss nmos_lvt l=20n nfin=2
ND10 df dfi vdd vdd pmos_lvt l=20n nfin=2
ND11 dfb df vss vss nmos_lvt l=20n nfin=2
ND12 dfb df vdd vdd pmos_lvt l=20n nfin=2

* ---- sample registers: one deff for each of a1, a2, b, kn, u1, u2 and ye, on both data
* edges; each output is the inverse of the sample (y1 = not a1(edge)). Sampling the square
* waves, not their combination, avoids 31 ps pulses the latch could not take at ss ----
XS1 a1 dr drb df dfb y1 vdd vss deff
XS2 a2 dr drb df dfb y2 vdd vss deff
XS3 b dr drb df dfb yb0 vdd vss deff
* kn as b: ykn = not kn(edge)
XS6 kn dr drb df dfb ykn vdd vss deff
* u1, u2 as a1, a2: y3 = not u1(edge), y4 = not u2(edge)
XS4 u1 dr drb df dfb y3 vdd vss deff
XS5 u2 dr drb df dfb y4 vdd vss deff
* ---- the rule (1 = release the selected clock, i.e. swap), b0 = b(edge), k0 = kn(edge):
*   I selected: xq = not(b0.y2 + k0.y1); Q selected: rq = not(b0.y4 + k0.y3)
* AOI22 with 2-fin stacks ----
NX11 k0 ykn vss vss nmos_lvt l=20n nfin=1
NX12 k0 ykn vdd vdd pmos_lvt l=20n nfin=1
NX9 b0 yb0 vss vss nmos_lvt l=20n nfin=1
NX10 b0 yb0 vdd vdd pmos_lvt l=20n nfin=1
NX1 xq b0 xs1 vss nmos_lvt l=20n nfin=2
NX2 xs1 y2 vss vss nmos_lvt l=20n nfin=2
NX3 xq k0 xs2 vss nmos_lvt l=20n nfin=2
NX4 xs2 y1 vss vss nmos_lvt l=20n nfin=2
NX5 xp1 b0 vdd vdd pmos_lvt l=20n nfin=2
NX6 xp1 y2 vdd vdd pmos_lvt l=20n nfin=2
NX7 xq k0 xp1 vdd pmos_lvt l=20n nfin=2
NX8 xq y1 xp1 vdd pmos_lvt l=20n nfin=2
NQ1 rq b0 qs1 vss nmos_lvt l=20n nfin=2
NQ2 qs1 y4 vss vss nmos_lvt l=20n nfin=2
NQ3 rq k0 qs2 vss nmos_lvt l=20n nfin=2
NQ4 qs2 y3 vss vss nmos_lvt l=20n nfin=2
NQ5 qp1 b0 vdd vdd pmos_lvt l=20n nfin=2
NQ6 qp1 y4 vdd vdd pmos_lvt l=20n nfin=2
NQ7 rq k0 qp1 vdd pmos_lvt l=20n nfin=2
NQ8 rq y3 qp1 vdd pmos_lvt l=20n nfin=2
* ---- which clock ckrec follows: qx = (I' > Q') xnor (I' + Q' > 0) taken at ckrec's crossings
* gives ye = 1 while ckrec follows I. qx settles ~20 ps after b moves, so its register takes
* it on b delayed by two minimum inverters (bd2; bd3 its complement). AOI22 with 2-fin
* stacks and minimum gates ----
NW1 qx a1 ws1 vss nmos_lvt l=20n nfin=2
NW2 ws1 u2 vss vss nmos_lvt l=20n nfin=2
NW3 qx a2 ws2 vss nmos_lvt l=20n nfin=2
NW4 ws2 u1 vss vss nmos_lvt l=20n nfin=2
NW5 wp1 a1 vdd vdd pmos_lvt l=20n nfin=2
NW6 wp1 u2 vdd vdd pmos_lvt l=20n nfin=2
NW7 qx a2 wp1 vdd pmos_lvt l=20n nfin=2
NW8 qx u1 wp1 vdd pmos_lvt l=20n nfin=2
NW9 bd1 b vss vss nmos_lvt l=20n nfin=1
NW10 bd1 b vdd vdd pmos_lvt l=20n nfin=1
NW11 bd2 bd1 vss vss nmos_lvt l=20n nfin=1
NW12 bd2 bd1 vdd vdd pmos_lvt l=20n nfin=1
NW13 bd3 bd2 vss vss nmos_lvt l=20n nfin=1
NW14 bd3 bd2 vdd vdd pmos_lvt l=20n nfin=1
XS7 qx bd2 bd3 bd3 bd2 ye vdd vss deff
* ye taken at the data edges: ys = not ye(edge) = 1 while ckrec followed Q
XS8 ye dr drb df dfb ys vdd vss deff
NE3 ysb ys vss vss nmos_lvt l=20n nfin=1
NE4 ysb ys vdd vdd pmos_lvt l=20n nfin=1
* ---- next selection: the rule runs on the clock in effect (ys), and changes cksel only
* while cksel agrees with it (a swap not yet on ckrec is left to land):
*   rb = not(ys.rq + ysb.xq); eqb = ys xor cksel; t = not(rb + eqb + enb);
*   dd = cksel xor t (static, no pass gate on dd)
* AOI22 and NOR3 with 2-fin stacks (NOR3's PMOS 3 fins) ----
NQ11 cselb cksel vss vss nmos_lvt l=20n nfin=1
NQ12 cselb cksel vdd vdd pmos_lvt l=20n nfin=1
NN1 rb ys ns1 vss nmos_lvt l=20n nfin=2
NN2 ns1 rq vss vss nmos_lvt l=20n nfin=2
NN3 rb ysb ns2 vss nmos_lvt l=20n nfin=2
NN4 ns2 xq vss vss nmos_lvt l=20n nfin=2
NN5 np1 ys vdd vdd pmos_lvt l=20n nfin=2
NN6 np1 rq vdd vdd pmos_lvt l=20n nfin=2
NN7 rb ysb np1 vdd pmos_lvt l=20n nfin=2
NN8 rb xq np1 vdd pmos_lvt l=20n nfin=2
NG1 eqb ys gs1 vss nmos_lvt l=20n nfin=2
NG2 gs1 cksel vss vss nmos_lvt l=20n nfin=2
NG3 eqb ysb gs2 vss nmos_lvt l=20n nfin=2
NG4 gs2 cselb vss vss nmos_lvt l=20n nfin=2
NG5 gp1 ys vdd vdd pmos_lvt l=20n nfin=2
NG6 gp1 cksel vdd vdd pmos_lvt l=20n nfin=2
NG7 eqb ysb gp1 vdd pmos_lvt l=20n nfin=2
NG8 eqb cselb gp1 vdd pmos_lvt l=20n nfin=2
NT1 t rb vss vss nmos_lvt l=20n nfin=1
NT2 t eqb vss vss nmos_lvt l=20n nfin=1
NT3 t enb vss vss nmos_lvt l=20n nfin=1
NT4 tp1 rb vdd vdd pmos_lvt l=20n nfin=3
NT5 tp2 eqb tp1 vdd pmos_lvt l=20n nfin=3
NT6 t enb tp2 vdd pmos_lvt l=20n nfin=3
NT7 tb t vss vss nmos_lvt l=20n nfin=1
NT8 tb t vdd vdd pmos_lvt l=20n nfin=1
NH1 dd cksel hs1 vss nmos_lvt l=20n nfin=2
NH2 hs1 t vss vss nmos_lvt l=20n nfin=2
NH3 dd cselb hs2 vss nmos_lvt l=20n nfin=2
NH4 hs2 tb vss vss nmos_lvt l=20n nfin=2
NH5 hp1 cksel vdd vdd pmos_lvt l=20n nfin=2
NH6 hp1 t vdd vdd pmos_lvt l=20n nfin=2
NH7 dd cselb hp1 vdd pmos_lvt l=20n nfin=2
NH8 dd tb hp1 vdd pmos_lvt l=20n nfin=2

* ---- select register: a deff on dr delayed by eighteen minimum inverters, so it loads
* >= 20 ps after dd settles (tt and ss) and before the next edge moves dd ----
NC1 c1 dr vss vss nmos_lvt l=20n nfin=1
NC2 c1 dr vdd vdd pmos_lvt l=20n nfin=1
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
NC25 c13 c12 vss vss nmos_lvt l=20n nfin=1
NC26 c13 c12 vdd vdd pmos_lvt l=20n nfin=1
NC27 c14 c13 vss vss nmos_lvt l=20n nfin=1
NC28 c14 c13 vdd vdd pmos_lvt l=20n nfin=1
NC29 c15 c14 vss vss nmos_lvt l=20n nfin=1
NC30 c15 c14 vdd vdd pmos_lvt l=20n nfin=1
NC31 c16 c15 vss vss nmos_lvt l=20n nfin=1
NC32 c16 c15 vdd vdd pmos_lvt l=20n nfin=1
NC33 c17 c16 vss vss nmos_lvt l=20n nfin=1
NC34 c17 c16 vdd vdd pmos_lvt l=20n nfin=1
NC35 c18 c17 vss vss nmos_lvt l=20n nfin=1
NC36 c18 c17 vdd vdd pmos_lvt l=20n nfin=1
XSF dd c18 c17 c17 c18 y vdd vss deff
* output driver: cksel = dd(edge); 2/2 fins for the mux's two TG gates, the rule's gates
* and the lane's wire
NO1 cksel y vss vss nmos_lvt l=20n nfin=2
NO2 cksel y vdd vdd pmos_lvt l=20n nfin=2

* ---- wire load on every net (the deff instances' inner nets carry theirs in deff) ----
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
Cw14 rt vss {0.15f*wire}
Cw15 nr vss {0.15f*wire}
Cw16 san vss {0.15f*wire}
Cw17 sas vss {0.15f*wire}
Cw18 sap vss {0.15f*wire}
Cw19 mn vss {0.15f*wire}
Cw20 ms vss {0.15f*wire}
Cw21 mp vss {0.15f*wire}
Cw22 bn vss {0.15f*wire}
Cw23 bs vss {0.15f*wire}
Cw24 bp vss {0.15f*wire}
Cw25 cam vss {0.15f*wire}
Cw26 cas vss {0.15f*wire}
Cw27 ao vss {0.15f*wire}
Cw28 ccm vss {0.15f*wire}
Cw29 ccs vss {0.15f*wire}
Cw30 ao2 vss {0.15f*wire}
Cw31 a1b vss {0.15f*wire}
Cw32 a1 vss {0.15f*wire}
Cw33 a2b vss {0.15f*wire}
Cw34 a2 vss {0.15f*wire}
Cw35 sbn vss {0.15f*wire}
Cw36 sbs vss {0.15f*wire}
Cw37 sbp vss {0.15f*wire}
Cw38 cbm vss {0.15f*wire}
Cw39 cbs vss {0.15f*wire}
Cw40 ro vss {0.15f*wire}
Cw41 bb vss {0.15f*wire}
Cw42 b vss {0.15f*wire}
Cw43 sdn vss {0.15f*wire}
Cw44 sds vss {0.15f*wire}
Cw45 sdp vss {0.15f*wire}
Cw46 cdm vss {0.15f*wire}
Cw47 cds vss {0.15f*wire}
Cw48 do vss {0.15f*wire}
Cw49 cem vss {0.15f*wire}
Cw50 ces vss {0.15f*wire}
Cw51 do2 vss {0.15f*wire}
Cw52 dri vss {0.15f*wire}
Cw53 dr vss {0.15f*wire}
Cw54 drb vss {0.15f*wire}
Cw55 dfi vss {0.15f*wire}
Cw56 df vss {0.15f*wire}
Cw57 dfb vss {0.15f*wire}
Cw64 y1 vss {0.15f*wire}
Cw71 y2 vss {0.15f*wire}
Cw78 yb0 vss {0.15f*wire}
Cw79 b0 vss {0.15f*wire}
Cw80 xq vss {0.15f*wire}
Cw81 xs1 vss {0.15f*wire}
Cw82 xs2 vss {0.15f*wire}
Cw83 xp1 vss {0.15f*wire}
Cw84 dd vss {0.15f*wire}
Cw85 c1 vss {0.15f*wire}
Cw86 c2 vss {0.15f*wire}
Cw87 c3 vss {0.15f*wire}
Cw88 c4 vss {0.15f*wire}
Cw89 c5 vss {0.15f*wire}
Cw90 c6 vss {0.15f*wire}
Cw97 y vss {0.15f*wire}
Cw98 sun vss {0.15f*wire}
Cw99 sus vss {0.15f*wire}
Cw100 sup vss {0.15f*wire}
Cw101 mun vss {0.15f*wire}
Cw102 mus vss {0.15f*wire}
Cw103 mup vss {0.15f*wire}
Cw104 bun vss {0.15f*wire}
Cw105 bus vss {0.15f*wire}
Cw106 bup vss {0.15f*wire}
Cw107 cum vss {0.15f*wire}
Cw108 cus vss {0.15f*wire}
Cw109 uo vss {0.15f*wire}
Cw110 cvm vss {0.15f*wire}
Cw111 cvs vss {0.15f*wire}
Cw112 uo2 vss {0.15f*wire}
Cw113 u1b vss {0.15f*wire}
Cw114 u1 vss {0.15f*wire}
Cw115 u2b vss {0.15f*wire}
Cw116 u2 vss {0.15f*wire}
Cw123 y3 vss {0.15f*wire}
Cw130 y4 vss {0.15f*wire}
Cw131 rq vss {0.15f*wire}
Cw132 qs1 vss {0.15f*wire}
Cw133 qs2 vss {0.15f*wire}
Cw134 qp1 vss {0.15f*wire}
Cw135 cselb vss {0.15f*wire}
Cw136 ns1 vss {0.15f*wire}
Cw137 ns2 vss {0.15f*wire}
Cw138 np1 vss {0.15f*wire}
Cw139 cfm vss {0.15f*wire}
Cw140 cfs vss {0.15f*wire}
Cw141 ro2 vss {0.15f*wire}
Cw142 knb vss {0.15f*wire}
Cw143 kn vss {0.15f*wire}
Cw150 ykn vss {0.15f*wire}
Cw151 k0 vss {0.15f*wire}
Cw152 hs1 vss {0.15f*wire}
Cw153 hs2 vss {0.15f*wire}
Cw154 hp1 vss {0.15f*wire}
Cw155 c7 vss {0.15f*wire}
Cw156 c8 vss {0.15f*wire}
Cw157 c9 vss {0.15f*wire}
Cw158 c10 vss {0.15f*wire}
Cw159 c11 vss {0.15f*wire}
Cw160 c12 vss {0.15f*wire}
Cw161 qx vss {0.15f*wire}
Cw162 ws1 vss {0.15f*wire}
Cw163 ws2 vss {0.15f*wire}
Cw164 wp1 vss {0.15f*wire}
Cw171 ye vss {0.15f*wire}
Cw178 ys vss {0.15f*wire}
Cw179 ysb vss {0.15f*wire}
Cw180 rb vss {0.15f*wire}
Cw181 eqb vss {0.15f*wire}
Cw182 gs1 vss {0.15f*wire}
Cw183 gs2 vss {0.15f*wire}
Cw184 gp1 vss {0.15f*wire}
Cw185 t vss {0.15f*wire}
Cw186 tp1 vss {0.15f*wire}
Cw187 tp2 vss {0.15f*wire}
Cw188 tb vss {0.15f*wire}
Cw189 c13 vss {0.15f*wire}
Cw190 c14 vss {0.15f*wire}
Cw191 bd1 vss {0.15f*wire}
Cw192 bd2 vss {0.15f*wire}
Cw193 bd3 vss {0.15f*wire}
Cw194 c15 vss {0.15f*wire}
Cw195 c16 vss {0.15f*wire}
Cw196 c17 vss {0.15f*wire}
Cw197 c18 vss {0.15f*wire}
.ends cps_sel

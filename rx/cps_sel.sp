* cps_sel: clock phase selector (Jalali et al., CICC 2013, Section II and Fig. 3) with the
* release rule of design review T2: on each data edge the selected clock is released only
* when the edge lies in the last 45 degrees before that clock's crossing on the late side
* (+31.25..+62.5 ps from its centre), and held everywhere else. With a = (I' > Q'),
* c = (I' + Q' > 0), k = (ckrec > 0): I selected -> swap on a xor k; Q selected -> swap on
* c xor k. I', Q': I and Q as the latches' clock carries them (each comparison passes a
* replica of clk_mux and clk_buf). cksel = 0 selects I. cps_en = 0: every tail off
* (leakage only), the data clocks stand still and cksel is frozen.
* Ports: datap datan (CML data, common mode ~vdd-0.15 V, 50..300 mV), ip in qp qn (CML
* I and Q from the ring's buffers), rp rn (CML ckrec after clk_buf), cps_en (CMOS),
* cksel (CMOS out), vdd vss.
.subckt cps_sel datap datan ip in qp qn rp rn cps_en cksel vdd vss

* ---- enable (minimum inverter: enb drives the reference switches and the rule's enable) ----
NE1 enb cps_en vss vss nmos_lvt l=20n nfin=1
NE2 enb cps_en vdd vdd pmos_lvt l=20n nfin=1

* ---- reference: 25 uA = (vdd - Vgs) / R into a diode of 2 fins (12.5 uA a fin, as
* bias_gen), so I*R of the loads holds over rscale; PMOS switch at the top (4 fins: < 5 mV
* at 25 uA), and nr pulled to vss when disabled so that every tail is off ----
NRS rt enb vdd vdd pmos_lvt l=20n nfin=4
RREF rt nr {11.2k*rscale}
NRD nr nr vss vss nmos_lvt l=20n nfin=2
NRO nr enb vss vss nmos_lvt l=20n nfin=1
* 30 fF: the line stays within a few mV while the tails' drains kick it at 4 GHz
CR nr vss {30f*cscale}
* current while enabled: 1.14 / 0.88 / 1.50 mA at tt / ss / ff (selector_timing, designer's
* runs st3_tt, st3_ss, st3_ff of 2026-12-21)

* Mismatch of the comparisons (design review L1; sigma = 30 mV / sqrt(nfin) a device,
* resistors ideal; input-referred with the gains measured at tt: SA 1.65 per volt of I - Q,
* RM 2.7, RB 2.0, SB/SD 3.3):
*   SA 4 x 40 fins: 2 x 4.7 = 9.5 mV; RM pair 2 x 24 fins slvt: 8.7 mV / 1.65 = 5.3;
*   RB pair 2 x 16: 10.6 / 4.5 = 2.4; CA pair and mirror 16 fins (<= 15 mV) / 9: 1.7;
*   in all 11.3 mV per volt of I - Q. SC, RM2, RB2 and CU, CU2 repeat these devices,
*   loads and currents on I + Q: 11.3 mV per volt of I + Q.
*   SB, SD pair 2 x 20 fins: 9.5 mV; CB, CB2, CD, CD2 (<= 15 mV) / 3.3: 4.5; in all 10.5 mV.
* ---- SA: I - Q front stage: (ip, qn) against (in, qp) on one tail, sap - san = f(I - Q),
* high while I > Q. 40 fins a device for the offset (above; ~2 fF on each ring buffer
* output); 200 uA (tail 16 fins) into 2 kohm: 0.4 V a side, so its gain (2.0 at tt, 1.5
* at ss) divides the replica's offsets, with edges about as fast as the ring's clk_buf,
* so the mux replica behind it is driven as the real mux is ----
NA1 san ip sas vss nmos_lvt l=20n nfin=40
NA2 san qn sas vss nmos_lvt l=20n nfin=40
NA3 sap in sas vss nmos_lvt l=20n nfin=40
NA4 sap qp sas vss nmos_lvt l=20n nfin=40
NAT sas nr vss vss nmos_lvt l=20n nfin=16
RAP vdd sap {2.0k*rscale}
RAN vdd san {2.0k*rscale}

* ---- RM: clk_mux replica (one clock pair, its tail always on while enabled): slvt pair
* at 0.3 V a side like clk_mux, at a quarter of its current (50 uA, tail 4 fins) into
* 6 kohm. 24 fins (for the offset): their drains stand in for clk_mux's two pairs on its
* loads (2 x 12 fins) ----
NM1 mn sap ms vss nmos_slvt l=20n nfin=24
NM2 mp san ms vss nmos_slvt l=20n nfin=24
NMT ms nr vss vss nmos_lvt l=20n nfin=4
RMP vdd mp {6k*rscale}
RMN vdd mn {6k*rscale}

* ---- RB: clk_buf replica at a quarter of the current: 100 uA (tail 8 fins) into
* 3.8 kohm (0.38 V a side as clk_buf's 950 ohm x 0.4 mA); 16 fins (for the offset), whose
* gates load RM as a quarter of clk_mux's two clk_buf loads (2 x 32 fins). The latches'
* clock pins (~3 fF a side on clk_buf) are stood in for by the two comparators' gates
* (2 x 16 fins) ----
NB1 bn mp bs vss nmos_lvt l=20n nfin=16
NB2 bp mn bs vss nmos_lvt l=20n nfin=16
NBT bs nr vss vss nmos_lvt l=20n nfin=8
RBP vdd bp {3.8k*rscale}
RBN vdd bn {3.8k*rscale}

* ---- CA, CA2: comparators on the replica's output. A mirror comparator (NMOS pair into a
* PMOS mirror) is fast on its output's rise and ~10 ps slower on its fall (its output idles
* above the inverter's trip), so each polarity gets its own comparator and only rising
* outputs time the rule: a1 = (I' > Q') rises fast at I' = Q' going down (the 225-degree
* crossing), a2 = (I' < Q') rises fast at the 45-degree crossing. Pair and mirror 16 fins
* (offset <= 15 mV with gm_p <= gm_n), 50 uA (tail 4 fins); two minimum inverters each
* (the data clocks pass the same) ----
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

* ---- SC: I + Q front stage, as SA: (ip, qp) against (in, qn), sup - sun = f(I + Q), high
* while I + Q > 0 (its zeros lie 45 degrees after Q's centres: the rule's boundary with Q
* selected). Same sizes as SA for the same offset; ~2 fF more on each ring buffer output ----
NU1 sun ip sus vss nmos_lvt l=20n nfin=40
NU2 sun qp sus vss nmos_lvt l=20n nfin=40
NU3 sup in sus vss nmos_lvt l=20n nfin=40
NU4 sup qn sus vss nmos_lvt l=20n nfin=40
NUT sus nr vss vss nmos_lvt l=20n nfin=16
RUP vdd sup {2.0k*rscale}
RUN vdd sun {2.0k*rscale}
* RM2, RB2: the clk_mux and clk_buf replicas of RM and RB, same sizes, on I + Q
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
* CU, CU2: as CA, CA2 (one comparator a polarity, rising outputs time the rule):
* u1 = (I' + Q' > 0), u2 = (I' + Q' < 0); two minimum inverters each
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

* ---- SB: ckrec front stage: pair 20 fins (9.5 mV), 50 uA (tail 4 fins) into 6.8 kohm
* (0.34 V a side); gain 3.5 at tt, 2.6 at ss ----
NFB1 sbn rp sbs vss nmos_lvt l=20n nfin=20
NFB2 sbp rn sbs vss nmos_lvt l=20n nfin=20
NFBT sbs nr vss vss nmos_lvt l=20n nfin=4
RSBP vdd sbp {6.8k*rscale}
RSBN vdd sbn {6.8k*rscale}
* CB: as CA; ro high while ckrec > 0; b = (ckrec > 0), bb = not b; ro rises fast at
* ckrec's rising crossing
NCB1 cbm sbp cbs vss nmos_lvt l=20n nfin=16
NCB2 ro sbn cbs vss nmos_lvt l=20n nfin=16
NCB3 cbm cbm vdd vdd pmos_lvt l=20n nfin=16
NCB4 ro cbm vdd vdd pmos_lvt l=20n nfin=16
NCBT cbs nr vss vss nmos_lvt l=20n nfin=4
NIB1 bb ro vss vss nmos_lvt l=20n nfin=1
NIB2 bb ro vdd vdd pmos_lvt l=20n nfin=1
NIB3 b bb vss vss nmos_lvt l=20n nfin=1
NIB4 b bb vdd vdd pmos_lvt l=20n nfin=1
* CB2: as CB on the other polarity (T3): ro2 rises fast at ckrec's falling crossing,
* kn = (ckrec < 0); so b's rise times one crossing and kn's rise the other, as a1/a2
NCF1 cfm sbn cfs vss nmos_lvt l=20n nfin=16
NCF2 ro2 sbp cfs vss nmos_lvt l=20n nfin=16
NCF3 cfm cfm vdd vdd pmos_lvt l=20n nfin=16
NCF4 ro2 cfm vdd vdd pmos_lvt l=20n nfin=16
NCFT cfs nr vss vss nmos_lvt l=20n nfin=4
NIB5 knb ro2 vss vss nmos_lvt l=20n nfin=1
NIB6 knb ro2 vdd vdd pmos_lvt l=20n nfin=1
NIB7 kn knb vss vss nmos_lvt l=20n nfin=1
NIB8 kn knb vdd vdd pmos_lvt l=20n nfin=1

* ---- SD: data front stage, as SB; 20 fins a side load the CTLE output (~1 fF; the
* latches put 32 fins there) ----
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
* park do and do2 high while disabled, so both data clocks stand still (register holds)
NCDP do cps_en vdd vdd pmos_lvt l=20n nfin=1
NCEP do2 cps_en vdd vdd pmos_lvt l=20n nfin=1
* the other comparators' outputs parked high too: with the tails off they are held by leakage
* alone, and the lane's operating point (selection off) did not converge (design failures)
NCAP ao cps_en vdd vdd pmos_lvt l=20n nfin=1
NCCP ao2 cps_en vdd vdd pmos_lvt l=20n nfin=1
NCUP uo cps_en vdd vdd pmos_lvt l=20n nfin=1
NCVP uo2 cps_en vdd vdd pmos_lvt l=20n nfin=1
NCBP ro cps_en vdd vdd pmos_lvt l=20n nfin=1
NCFP ro2 cps_en vdd vdd pmos_lvt l=20n nfin=1
* ~1 uA into each: a few mV, equal and opposite on the two edges, so idle data (0 V
* differential, as at the lane's start) gives definite levels and the operating point
* converges
RDO vdd do {300k*rscale}
RDO2 vdd do2 {300k*rscale}
* data clocks: dr = rising data (fast edge: dr rising), df = falling data (df rising);
* drb, dfb their complements; the registers close as dr rises and drb falls. A minimum
* inverter as in the a paths (NIA1/2, NIA5/6), then the drivers: the registers close one
* to two inverters after a1b/a2b settle for an edge on the boundary (their setup), and
* the same cells time both paths over the corners. nfin 2/2: each driver carries the
* gates of seven registers and the select register's delay line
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

* ---- sample registers: double-edge flip-flops on the data clocks, one for each of a1,
* a2, b, kn, u1, u2 and ye (the first six square waves 125 ps wide, easy to sample near a boundary of the rule;
* sampling their combination instead left a pulse of 31 ps at most, which the latch could
* not take at ss). Latch a of each is open while dr is low and closes on drb's fall: it
* takes its input at rising data edges; latch b the same on df: falling data edges. The
* latch that holds drives the output, the inverse of the sample:
*   y1 = not a1(edge), y2 = not a2(edge), yb0 = not b(edge).
* Minimum transmission gates and inverters (one or two gates of load each) ----
NS11 a1 drb rS1a vss nmos_lvt l=20n nfin=1
NS12 a1 dr rS1a vdd pmos_lvt l=20n nfin=1
NS13 rS1ab rS1a vss vss nmos_lvt l=20n nfin=1
NS14 rS1ab rS1a vdd vdd pmos_lvt l=20n nfin=1
NS15 rS1af rS1ab vss vss nmos_lvt l=20n nfin=1
NS16 rS1af rS1ab vdd vdd pmos_lvt l=20n nfin=1
NS17 rS1af dr rS1a vss nmos_lvt l=20n nfin=1
NS18 rS1af drb rS1a vdd pmos_lvt l=20n nfin=1
NS19 a1 dfb rS1b vss nmos_lvt l=20n nfin=1
NS110 a1 df rS1b vdd pmos_lvt l=20n nfin=1
NS111 rS1bb rS1b vss vss nmos_lvt l=20n nfin=1
NS112 rS1bb rS1b vdd vdd pmos_lvt l=20n nfin=1
NS113 rS1bf rS1bb vss vss nmos_lvt l=20n nfin=1
NS114 rS1bf rS1bb vdd vdd pmos_lvt l=20n nfin=1
NS115 rS1bf df rS1b vss nmos_lvt l=20n nfin=1
NS116 rS1bf dfb rS1b vdd pmos_lvt l=20n nfin=1
NS117 rS1ab dr y1 vss nmos_lvt l=20n nfin=1
NS118 rS1ab drb y1 vdd pmos_lvt l=20n nfin=1
NS119 rS1bb df y1 vss nmos_lvt l=20n nfin=1
NS120 rS1bb dfb y1 vdd pmos_lvt l=20n nfin=1
NS21 a2 drb rS2a vss nmos_lvt l=20n nfin=1
NS22 a2 dr rS2a vdd pmos_lvt l=20n nfin=1
NS23 rS2ab rS2a vss vss nmos_lvt l=20n nfin=1
NS24 rS2ab rS2a vdd vdd pmos_lvt l=20n nfin=1
NS25 rS2af rS2ab vss vss nmos_lvt l=20n nfin=1
NS26 rS2af rS2ab vdd vdd pmos_lvt l=20n nfin=1
NS27 rS2af dr rS2a vss nmos_lvt l=20n nfin=1
NS28 rS2af drb rS2a vdd pmos_lvt l=20n nfin=1
NS29 a2 dfb rS2b vss nmos_lvt l=20n nfin=1
NS210 a2 df rS2b vdd pmos_lvt l=20n nfin=1
NS211 rS2bb rS2b vss vss nmos_lvt l=20n nfin=1
NS212 rS2bb rS2b vdd vdd pmos_lvt l=20n nfin=1
NS213 rS2bf rS2bb vss vss nmos_lvt l=20n nfin=1
NS214 rS2bf rS2bb vdd vdd pmos_lvt l=20n nfin=1
NS215 rS2bf df rS2b vss nmos_lvt l=20n nfin=1
NS216 rS2bf dfb rS2b vdd pmos_lvt l=20n nfin=1
NS217 rS2ab dr y2 vss nmos_lvt l=20n nfin=1
NS218 rS2ab drb y2 vdd pmos_lvt l=20n nfin=1
NS219 rS2bb df y2 vss nmos_lvt l=20n nfin=1
NS220 rS2bb dfb y2 vdd pmos_lvt l=20n nfin=1
NS31 b drb rS3a vss nmos_lvt l=20n nfin=1
NS32 b dr rS3a vdd pmos_lvt l=20n nfin=1
NS33 rS3ab rS3a vss vss nmos_lvt l=20n nfin=1
NS34 rS3ab rS3a vdd vdd pmos_lvt l=20n nfin=1
NS35 rS3af rS3ab vss vss nmos_lvt l=20n nfin=1
NS36 rS3af rS3ab vdd vdd pmos_lvt l=20n nfin=1
NS37 rS3af dr rS3a vss nmos_lvt l=20n nfin=1
NS38 rS3af drb rS3a vdd pmos_lvt l=20n nfin=1
NS39 b dfb rS3b vss nmos_lvt l=20n nfin=1
NS310 b df rS3b vdd pmos_lvt l=20n nfin=1
NS311 rS3bb rS3b vss vss nmos_lvt l=20n nfin=1
NS312 rS3bb rS3b vdd vdd pmos_lvt l=20n nfin=1
NS313 rS3bf rS3bb vss vss nmos_lvt l=20n nfin=1
NS314 rS3bf rS3bb vdd vdd pmos_lvt l=20n nfin=1
NS315 rS3bf df rS3b vss nmos_lvt l=20n nfin=1
NS316 rS3bf dfb rS3b vdd pmos_lvt l=20n nfin=1
NS317 rS3ab dr yb0 vss nmos_lvt l=20n nfin=1
NS318 rS3ab drb yb0 vdd pmos_lvt l=20n nfin=1
NS319 rS3bb df yb0 vss nmos_lvt l=20n nfin=1
NS320 rS3bb dfb yb0 vdd pmos_lvt l=20n nfin=1
* kn as b: ykn = not kn(edge)
NS61 kn drb rS6a vss nmos_lvt l=20n nfin=1
NS62 kn dr rS6a vdd pmos_lvt l=20n nfin=1
NS63 rS6ab rS6a vss vss nmos_lvt l=20n nfin=1
NS64 rS6ab rS6a vdd vdd pmos_lvt l=20n nfin=1
NS65 rS6af rS6ab vss vss nmos_lvt l=20n nfin=1
NS66 rS6af rS6ab vdd vdd pmos_lvt l=20n nfin=1
NS67 rS6af dr rS6a vss nmos_lvt l=20n nfin=1
NS68 rS6af drb rS6a vdd pmos_lvt l=20n nfin=1
NS69 kn dfb rS6b vss nmos_lvt l=20n nfin=1
NS610 kn df rS6b vdd pmos_lvt l=20n nfin=1
NS611 rS6bb rS6b vss vss nmos_lvt l=20n nfin=1
NS612 rS6bb rS6b vdd vdd pmos_lvt l=20n nfin=1
NS613 rS6bf rS6bb vss vss nmos_lvt l=20n nfin=1
NS614 rS6bf rS6bb vdd vdd pmos_lvt l=20n nfin=1
NS615 rS6bf df rS6b vss nmos_lvt l=20n nfin=1
NS616 rS6bf dfb rS6b vdd pmos_lvt l=20n nfin=1
NS617 rS6ab dr ykn vss nmos_lvt l=20n nfin=1
NS618 rS6ab drb ykn vdd pmos_lvt l=20n nfin=1
NS619 rS6bb df ykn vss nmos_lvt l=20n nfin=1
NS620 rS6bb dfb ykn vdd pmos_lvt l=20n nfin=1
* u1, u2 as a1, a2: y3 = not u1(edge), y4 = not u2(edge)
NS41 u1 drb rS4a vss nmos_lvt l=20n nfin=1
NS42 u1 dr rS4a vdd pmos_lvt l=20n nfin=1
NS43 rS4ab rS4a vss vss nmos_lvt l=20n nfin=1
NS44 rS4ab rS4a vdd vdd pmos_lvt l=20n nfin=1
NS45 rS4af rS4ab vss vss nmos_lvt l=20n nfin=1
NS46 rS4af rS4ab vdd vdd pmos_lvt l=20n nfin=1
NS47 rS4af dr rS4a vss nmos_lvt l=20n nfin=1
NS48 rS4af drb rS4a vdd pmos_lvt l=20n nfin=1
NS49 u1 dfb rS4b vss nmos_lvt l=20n nfin=1
NS410 u1 df rS4b vdd pmos_lvt l=20n nfin=1
NS411 rS4bb rS4b vss vss nmos_lvt l=20n nfin=1
NS412 rS4bb rS4b vdd vdd pmos_lvt l=20n nfin=1
NS413 rS4bf rS4bb vss vss nmos_lvt l=20n nfin=1
NS414 rS4bf rS4bb vdd vdd pmos_lvt l=20n nfin=1
NS415 rS4bf df rS4b vss nmos_lvt l=20n nfin=1
NS416 rS4bf dfb rS4b vdd pmos_lvt l=20n nfin=1
NS417 rS4ab dr y3 vss nmos_lvt l=20n nfin=1
NS418 rS4ab drb y3 vdd pmos_lvt l=20n nfin=1
NS419 rS4bb df y3 vss nmos_lvt l=20n nfin=1
NS420 rS4bb dfb y3 vdd pmos_lvt l=20n nfin=1
NS51 u2 drb rS5a vss nmos_lvt l=20n nfin=1
NS52 u2 dr rS5a vdd pmos_lvt l=20n nfin=1
NS53 rS5ab rS5a vss vss nmos_lvt l=20n nfin=1
NS54 rS5ab rS5a vdd vdd pmos_lvt l=20n nfin=1
NS55 rS5af rS5ab vss vss nmos_lvt l=20n nfin=1
NS56 rS5af rS5ab vdd vdd pmos_lvt l=20n nfin=1
NS57 rS5af dr rS5a vss nmos_lvt l=20n nfin=1
NS58 rS5af drb rS5a vdd pmos_lvt l=20n nfin=1
NS59 u2 dfb rS5b vss nmos_lvt l=20n nfin=1
NS510 u2 df rS5b vdd pmos_lvt l=20n nfin=1
NS511 rS5bb rS5b vss vss nmos_lvt l=20n nfin=1
NS512 rS5bb rS5b vdd vdd pmos_lvt l=20n nfin=1
NS513 rS5bf rS5bb vss vss nmos_lvt l=20n nfin=1
NS514 rS5bf rS5bb vdd vdd pmos_lvt l=20n nfin=1
NS515 rS5bf df rS5b vss nmos_lvt l=20n nfin=1
NS516 rS5bf dfb rS5b vdd pmos_lvt l=20n nfin=1
NS517 rS5ab dr y4 vss nmos_lvt l=20n nfin=1
NS518 rS5ab drb y4 vdd pmos_lvt l=20n nfin=1
NS519 rS5bb df y4 vss nmos_lvt l=20n nfin=1
NS520 rS5bb dfb y4 vdd pmos_lvt l=20n nfin=1
* ---- the rule from the samples (1 = release the selected clock, i.e. swap):
*   I selected: release when (I' > Q') XOR (ckrec > 0):   xq = not(b0.y2 + k0.y1)
*   Q selected: release when (I' + Q' > 0) XOR (ckrec > 0): rq = not(b0.y4 + k0.y3)
* (b0 = b(edge), k0 = kn(edge); each clock is released only in the last 45 degrees before
* its own crossing, on the late side). Just after a crossing b0 and k0 can both be 1 (one
* comparator's slow fall): xq = a1.a2 = 0 and rq = u1.u2 = 0 there (hold), which is the
* rule's answer after either crossing. AOI22 with 2-fin stacks ----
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
* ---- which clock ckrec follows: clk_mux swaps up to 155 ps after cksel, and until then
* ckrec's sign is the old clock's, so the rule runs on the clock that ckrec follows, not on
* the register's output. At I's crossings (0, 180 degrees) I - Q and I + Q differ
* in sign, at Q's (90, 270) they agree: qx = (I' > Q') xnor (I' + Q' > 0) taken at each
* crossing of ckrec gives ye = 1 while ckrec follows I. The comparisons' boundaries lie
* 31 ps either side of the crossing, but a comparator's fall is ~10 ps slower than its rise,
* so qx settles only ~20 ps after b moves: the double-edge flip-flop takes qx on b delayed
* by two minimum inverters (bd2; bd3 its complement), inside qx's window. AOI22 (2-fin
* stacks) and minimum gates ----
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
NS71 qx bd3 rS7a vss nmos_lvt l=20n nfin=1
NS72 qx bd2 rS7a vdd pmos_lvt l=20n nfin=1
NS73 rS7ab rS7a vss vss nmos_lvt l=20n nfin=1
NS74 rS7ab rS7a vdd vdd pmos_lvt l=20n nfin=1
NS75 rS7af rS7ab vss vss nmos_lvt l=20n nfin=1
NS76 rS7af rS7ab vdd vdd pmos_lvt l=20n nfin=1
NS77 rS7af bd2 rS7a vss nmos_lvt l=20n nfin=1
NS78 rS7af bd3 rS7a vdd pmos_lvt l=20n nfin=1
NS79 qx bd2 rS7b vss nmos_lvt l=20n nfin=1
NS710 qx bd3 rS7b vdd pmos_lvt l=20n nfin=1
NS711 rS7bb rS7b vss vss nmos_lvt l=20n nfin=1
NS712 rS7bb rS7b vdd vdd pmos_lvt l=20n nfin=1
NS713 rS7bf rS7bb vss vss nmos_lvt l=20n nfin=1
NS714 rS7bf rS7bb vdd vdd pmos_lvt l=20n nfin=1
NS715 rS7bf bd3 rS7b vss nmos_lvt l=20n nfin=1
NS716 rS7bf bd2 rS7b vdd pmos_lvt l=20n nfin=1
NS717 rS7ab bd2 ye vss nmos_lvt l=20n nfin=1
NS718 rS7ab bd3 ye vdd pmos_lvt l=20n nfin=1
NS719 rS7bb bd3 ye vss nmos_lvt l=20n nfin=1
NS720 rS7bb bd2 ye vdd pmos_lvt l=20n nfin=1
* ye taken at the data edges like a1: ys = not ye(edge) = 1 while ckrec followed Q
NS81 ye drb rS8a vss nmos_lvt l=20n nfin=1
NS82 ye dr rS8a vdd pmos_lvt l=20n nfin=1
NS83 rS8ab rS8a vss vss nmos_lvt l=20n nfin=1
NS84 rS8ab rS8a vdd vdd pmos_lvt l=20n nfin=1
NS85 rS8af rS8ab vss vss nmos_lvt l=20n nfin=1
NS86 rS8af rS8ab vdd vdd pmos_lvt l=20n nfin=1
NS87 rS8af dr rS8a vss nmos_lvt l=20n nfin=1
NS88 rS8af drb rS8a vdd pmos_lvt l=20n nfin=1
NS89 ye dfb rS8b vss nmos_lvt l=20n nfin=1
NS810 ye df rS8b vdd pmos_lvt l=20n nfin=1
NS811 rS8bb rS8b vss vss nmos_lvt l=20n nfin=1
NS812 rS8bb rS8b vdd vdd pmos_lvt l=20n nfin=1
NS813 rS8bf rS8bb vss vss nmos_lvt l=20n nfin=1
NS814 rS8bf rS8bb vdd vdd pmos_lvt l=20n nfin=1
NS815 rS8bf df rS8b vss nmos_lvt l=20n nfin=1
NS816 rS8bf dfb rS8b vdd pmos_lvt l=20n nfin=1
NS817 rS8ab dr ys vss nmos_lvt l=20n nfin=1
NS818 rS8ab drb ys vdd pmos_lvt l=20n nfin=1
NS819 rS8bb df ys vss nmos_lvt l=20n nfin=1
NS820 rS8bb dfb ys vdd pmos_lvt l=20n nfin=1
NE3 ysb ys vss vss nmos_lvt l=20n nfin=1
NE4 ysb ys vdd vdd pmos_lvt l=20n nfin=1
* ---- next selection. The rule runs on the clock that ckrec followed (ys), and it may
* change cksel only while cksel agrees with it (a swap not yet on ckrec is left to land):
*   rb = not(ys.rq + ysb.xq)                   (not: the clock in effect is released)
*   eqb = ys xor cksel = not(ys.cksel + ysb.cselb)
*   t = not(rb + eqb + enb)                    (swap now; 0 while cps_en is low)
*   dd = cksel xor t = not(cksel.t + cselb.tb) (static, no pass gate on dd: T4)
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

* ---- select register: a double-edge flip-flop on the rising-data clock delayed by eighteen
* minimum inverters (T4): the rule's output dd settles <= 101 / 130 ps after the data edge
* at tt / ss and the next edge moves it >= ~200 ps after at ss, and the register loads at
* 121 / 135 ps (tt) and 158 / 179 ps (ss) for the two polarities (dr's slow fall), >= 20 ps
* after dd settles (designer's runs dbg4_tt, dbg4_ss; with fourteen inverters it loaded at
* 132 / 152 ps at ss and one decision waited an edge). It loads on both edges of dr; dr's
* rise follows rising data edges, its (slower) fall falling ones ----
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
NSF1 dd c17 sfa vss nmos_lvt l=20n nfin=1
NSF2 dd c18 sfa vdd pmos_lvt l=20n nfin=1
NSF3 sfab sfa vss vss nmos_lvt l=20n nfin=1
NSF4 sfab sfa vdd vdd pmos_lvt l=20n nfin=1
NSF5 sfaf sfab vss vss nmos_lvt l=20n nfin=1
NSF6 sfaf sfab vdd vdd pmos_lvt l=20n nfin=1
NSF7 sfaf c18 sfa vss nmos_lvt l=20n nfin=1
NSF8 sfaf c17 sfa vdd pmos_lvt l=20n nfin=1
NSF9 dd c18 sfb vss nmos_lvt l=20n nfin=1
NSF10 dd c17 sfb vdd pmos_lvt l=20n nfin=1
NSF11 sfbb sfb vss vss nmos_lvt l=20n nfin=1
NSF12 sfbb sfb vdd vdd pmos_lvt l=20n nfin=1
NSF13 sfbf sfbb vss vss nmos_lvt l=20n nfin=1
NSF14 sfbf sfbb vdd vdd pmos_lvt l=20n nfin=1
NSF15 sfbf c17 sfb vss nmos_lvt l=20n nfin=1
NSF16 sfbf c18 sfb vdd pmos_lvt l=20n nfin=1
NSF17 sfab c18 y vss nmos_lvt l=20n nfin=1
NSF18 sfab c17 y vdd pmos_lvt l=20n nfin=1
NSF19 sfbb c17 y vss nmos_lvt l=20n nfin=1
NSF20 sfbb c18 y vdd pmos_lvt l=20n nfin=1
* output driver: y = not dd(edge), cksel = not y = dd(edge); nfin 2/2 for the mux's two TG
* gates, the rule's gates and the lane's wire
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
Cw58 rS1a vss {0.15f*wire}
Cw59 rS1ab vss {0.15f*wire}
Cw60 rS1af vss {0.15f*wire}
Cw61 rS1b vss {0.15f*wire}
Cw62 rS1bb vss {0.15f*wire}
Cw63 rS1bf vss {0.15f*wire}
Cw64 y1 vss {0.15f*wire}
Cw65 rS2a vss {0.15f*wire}
Cw66 rS2ab vss {0.15f*wire}
Cw67 rS2af vss {0.15f*wire}
Cw68 rS2b vss {0.15f*wire}
Cw69 rS2bb vss {0.15f*wire}
Cw70 rS2bf vss {0.15f*wire}
Cw71 y2 vss {0.15f*wire}
Cw72 rS3a vss {0.15f*wire}
Cw73 rS3ab vss {0.15f*wire}
Cw74 rS3af vss {0.15f*wire}
Cw75 rS3b vss {0.15f*wire}
Cw76 rS3bb vss {0.15f*wire}
Cw77 rS3bf vss {0.15f*wire}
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
Cw91 sfa vss {0.15f*wire}
Cw92 sfab vss {0.15f*wire}
Cw93 sfaf vss {0.15f*wire}
Cw94 sfb vss {0.15f*wire}
Cw95 sfbb vss {0.15f*wire}
Cw96 sfbf vss {0.15f*wire}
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
Cw117 rS4a vss {0.15f*wire}
Cw118 rS4ab vss {0.15f*wire}
Cw119 rS4af vss {0.15f*wire}
Cw120 rS4b vss {0.15f*wire}
Cw121 rS4bb vss {0.15f*wire}
Cw122 rS4bf vss {0.15f*wire}
Cw123 y3 vss {0.15f*wire}
Cw124 rS5a vss {0.15f*wire}
Cw125 rS5ab vss {0.15f*wire}
Cw126 rS5af vss {0.15f*wire}
Cw127 rS5b vss {0.15f*wire}
Cw128 rS5bb vss {0.15f*wire}
Cw129 rS5bf vss {0.15f*wire}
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
Cw144 rS6a vss {0.15f*wire}
Cw145 rS6ab vss {0.15f*wire}
Cw146 rS6af vss {0.15f*wire}
Cw147 rS6b vss {0.15f*wire}
Cw148 rS6bb vss {0.15f*wire}
Cw149 rS6bf vss {0.15f*wire}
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
Cw165 rS7a vss {0.15f*wire}
Cw166 rS7ab vss {0.15f*wire}
Cw167 rS7af vss {0.15f*wire}
Cw168 rS7b vss {0.15f*wire}
Cw169 rS7bb vss {0.15f*wire}
Cw170 rS7bf vss {0.15f*wire}
Cw171 ye vss {0.15f*wire}
Cw172 rS8a vss {0.15f*wire}
Cw173 rS8ab vss {0.15f*wire}
Cw174 rS8af vss {0.15f*wire}
Cw175 rS8b vss {0.15f*wire}
Cw176 rS8bb vss {0.15f*wire}
Cw177 rS8bf vss {0.15f*wire}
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

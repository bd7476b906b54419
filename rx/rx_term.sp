* rx_term: 50 ohm terminations, pads, calibration isolation and the vcm driver.
* vcm = vdd x 11/14 = 0.550 V at tt (0.523 V at ss): the CTLE input pair (slvt,
* Vgs ~0.27 V) wants an input common mode of vdd - 0.15 V, equal to the CTLE's own
* output common mode, so both stages bias alike.
* cal_en = 0 (mission): series PMOS switches pad -> inp/inn on, shunts off, vcm held
*   by the 14 kohm divider alone (50 uA) and a 20 pF decoupling capacitor.
* cal_en = 1 (reset and calibration): series switches off, shunts tie inp/inn to vcm,
*   and a switched class-AB driver holds vcm at the divider's target against the board
*   coupling capacitors' charging current (up to 11 mA: 0.55 V over 2 x 100 ohm legs
*   when both 100 nF capacitors start discharged and the far end sits at 0 V), so the
*   CTLE sees its common mode during calibration however far the pads are from settled.
* Driver: two 5-transistor OTAs compare vcm with a switched reference ladder; the one
*   at vref_lo = target - 3 mV drives a 4800-fin rvt PMOS that sources, the one at
*   vref_hi = target + 7 mV drives a 600-fin rvt NMOS that sinks. The 10 mV dead band
*   between them keeps the two output devices from conducting together (crowbar
*   below ~0.5 mA). Measured at tt: vcm within 4.7 mV of target 1 us after power-up
*   while sourcing 10 mA; 6.8 mV at ss.
.subckt rx_term padp padn inp inn vcm cal_en vdd vss
* terminations and pads (the pad capacitance is a pad figure: no cscale)
Rtp padp vcm {50*rscale}
Rtn padn vcm {50*rscale}
Cpp padp vss {150f}
Cpn padn vss {150f}
* series switches, on while cal_en = 0: PMOS since the signal sits at 0.55 V
* (Vsg 0.55 V against an NMOS's 0.15 V); slvt gives ~7.9 kohm x fin, so 96 fins
* give ~80 ohm, which with the CTLE's ~8 fF input is a pole above 200 GHz, and add
* a few fF (gate ~0.04 fF/fin plus junctions) to the pad's 150 fF. The switch carries
* no termination current (the 50 ohm sits on the pad side), so its resistance only
* meets the CTLE's gate capacitance, not the 50 ohm match
Nsp padp cal_en inp vdd pmos_slvt l=20n nfin=96
Nsn padn cal_en inn vdd pmos_slvt l=20n nfin=96
* shunt switches, on while cal_en = 1 (gate calb low): they only hold the CTLE
* gates at vcm, no DC current, 4 fins (~2 kohm)
Nhp inp calb vcm vdd pmos_slvt l=20n nfin=4
Nhn inn calb vcm vdd pmos_slvt l=20n nfin=4
* inverse of cal_en: minimum inverter (static control)
Nip calb cal_en vdd vdd pmos_lvt l=20n nfin=1
Nin calb cal_en vss vss nmos_lvt l=20n nfin=1
* vcm divider: 3k/11k sets 11/14 of vdd; 14 kohm = 50 uA; Thevenin 2.4 kohm
Rd1 vdd vcm {3k*rscale}
Rd2 vcm vss {11k*rscale}
* decoupling: with 2.4 kohm a 50 ns corner for supply noise; it also holds vcm
* against the pads' common-mode currents at the data rate
Cd vcm vss {20p*cscale}
*
* ---- driver, enabled by cal_en ----
* reference ladder (7 uA while on): 19.0k / 1.4k / 76.5k under an 8-fin PMOS
* header (~1 kohm, counted in the top leg) gives vref_hi = target + 7 mV, vref_lo =
* target - 3 mV (ratios of vdd, like the divider); the source loop settles a few mV
* under vref_lo at full load, so the low side of the dead band is the narrow one. The header is on top so that the
* ladder, and with it both OTAs' inputs, falls to 0 V while cal_en = 0
Nrh rtop calb vdd vdd pmos_lvt l=20n nfin=8
Rr1 rtop vrh {19.0k*rscale}
Rr2 vrh vrl {1.4k*rscale}
Rr3 vrl vss {76.5k*rscale}
* OTA bias: 10 uA = (0.7 - 0.33 V)/36k into a 2-fin diode; PMOS header on while
* cal_en = 1; off, the diode node falls to 0 and the tails stop
Nbh bh calb vdd vdd pmos_lvt l=20n nfin=2
Rb bh nbd {36k*rscale}
Nbd nbd nbd vss vss nmos_lvt l=20n nfin=2
* source loop: 20 uA tail (4 fins on the 2-fin diode), 5 uA/fin in the pair; the
* pair is rvt so that its Vgs (~0.41 V) puts the tail node near 0.14 V: with slvt
* it sat at 0.25 V and the pair went into triode once gs fell to ~0.33 V, leaving
* the OTA a gain of ~2. Diode side on vcm, output side on vref_lo, so a falling vcm
* pulls gs low and the PMOS sources
Nsa1 sa vcm st vss nmos_rvt l=20n nfin=2
Nsa2 gs vrl st vss nmos_rvt l=20n nfin=2
Nsat st nbd vss vss nmos_lvt l=20n nfin=4
Nsm1 sa sa vdd vdd pmos_lvt l=20n nfin=2
Nsm2 gs sa vdd vdd pmos_lvt l=20n nfin=2
* source device: rvt, for its off-state leakage (9 pA/fin at tt, 10x below lvt):
* in mission it sits off across the divider, and an lvt device of 2400 fins moved
* vcm up by 13 mV at ss/105 C (4 mV with rvt). rvt gives ~2.3 uA/fin at Vsg 0.36 V
* and 5 uA/fin at 0.45 V (Vsd 0.15 V), so 4800 fins carry the ~11 mA needed just
* after power-up near the OTA's resting output (~0.34 V) and reach ~24 mA at 0.25 V
Nsrc vcm gs vdd vdd pmos_rvt l=20n nfin=4800
* off while cal_en = 0: gs pulled to vdd
Nsoff gs cal_en vdd vdd pmos_lvt l=20n nfin=2
* sink loop: same OTA on vref_hi; a rising vcm pulls gk high and the NMOS sinks
Nka1 ka vcm kt vss nmos_rvt l=20n nfin=2
Nka2 gk vrh kt vss nmos_rvt l=20n nfin=2
Nkat kt nbd vss vss nmos_lvt l=20n nfin=4
Nkm1 ka ka vdd vdd pmos_lvt l=20n nfin=2
Nkm2 gk ka vdd vdd pmos_lvt l=20n nfin=2
* sink device: rvt so that at the sink OTA's resting output (~0.26 V while vcm sits
* at vref_lo) it passes only tens of uA; 24 uA/fin at Vgs 0.6 V: 600 fins sink 14 mA
Nsnk vcm gk vss vss nmos_rvt l=20n nfin=600
* off while cal_en = 0: gk pulled to vss
Nkoff gk calb vss vss nmos_lvt l=20n nfin=2
* loop compensation: 2 pF at each OTA output (plus the output devices' gate
* capacitance) makes it the dominant pole, well below the vcm node's pole
* (~50 ohm of the two legs with 20 pF: 160 MHz); the power-up transient settles
* in ~100 ns without ringing
Ccs gs vdd {2p*cscale}
Cck gk vss {2p*cscale}
* wire load of every net
Cw1 padp vss {0.15f*wire}
Cw2 padn vss {0.15f*wire}
Cw3 inp vss {0.15f*wire}
Cw4 inn vss {0.15f*wire}
Cw5 vcm vss {0.15f*wire}
Cw6 cal_en vss {0.15f*wire}
Cw7 vdd vss {0.15f*wire}
Cw8 calb vss {0.15f*wire}
Cw9 vrh vss {0.15f*wire}
Cw10 vrl vss {0.15f*wire}
Cw11 rtop vss {0.15f*wire}
Cw12 bh vss {0.15f*wire}
Cw13 nbd vss {0.15f*wire}
Cw14 sa vss {0.15f*wire}
Cw15 gs vss {0.15f*wire}
Cw16 st vss {0.15f*wire}
Cw17 ka vss {0.15f*wire}
Cw18 gk vss {0.15f*wire}
Cw19 kt vss {0.15f*wire}
.ends rx_term

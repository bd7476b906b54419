* rx_term: 50 ohm terminations, pads, calibration switches and the vcm divider and driver.
.subckt rx_term padp padn inp inn vcm cal_en vdd vss
* terminations and pads (the pad capacitance is a pad figure: no cscale)
Rtp padp vcm {50*rscale}
Rtn padn vcm {50*rscale}
Cpp padp vss {150f}
Cpn padn vss {150f}
* series switches, on while cal_en = 0: PMOS slvt 96 fins (~80 ohm; the signal sits at 0.55 V);
* with the CTLE's ~8 fF input a pole above 200 GHz, and a few fF on the pad
Nsp padp cal_en inp vdd pmos_slvt l=20n nfin=96
Nsn padn cal_en inn vdd pmos_slvt l=20n nfin=96
* shunt switches, on while cal_en = 1: they hold the CTLE gates at vcm, no DC current, 4 fins
Nhp inp calb vcm vdd pmos_slvt l=20n nfin=4
Nhn inn calb vcm vdd pmos_slvt l=20n nfin=4
* inverse of cal_en: minimum inverter (static control)
Nip calb cal_en vdd vdd pmos_lvt l=20n nfin=1
Nin calb cal_en vss vss nmos_lvt l=20n nfin=1
* vcm divider: 3k / 11k sets 11/14 of vdd; 14 kohm = 50 uA, Thevenin 2.4 kohm
Rd1 vdd vcm {3k*rscale}
Rd2 vcm vss {11k*rscale}
* decoupling 20 pF: a 50 ns corner with 2.4 kohm; holds vcm against the pads' common-mode currents
Cd vcm vss {20p*cscale}
* ---- driver, enabled by cal_en ----
* reference ladder (7 uA while on): 19.0k / 1.4k / 76.5k under an 8-fin PMOS header (~1 kohm,
* counted in the top leg): vref_hi = target + 7 mV, vref_lo = target - 3 mV; the header on
* top lets the ladder fall to 0 V while cal_en = 0
Nrh rtop calb vdd vdd pmos_lvt l=20n nfin=8
Rr1 rtop vrh {19.0k*rscale}
Rr2 vrh vrl {1.4k*rscale}
Rr3 vrl vss {76.5k*rscale}
* OTA bias: 10 uA = (0.7 - 0.33 V) / 36k into a 2-fin diode; header on while cal_en = 1
Nbh bh calb vdd vdd pmos_lvt l=20n nfin=2
Rb bh nbd {36k*rscale}
Nbd nbd nbd vss vss nmos_lvt l=20n nfin=2
* source loop: 20 uA tail (4 fins); rvt pair keeps the tail node near 0.14 V (slvt put the
* pair in triode); diode side on vcm, so a falling vcm pulls gs low and the PMOS sources
Nsa1 sa vcm st vss nmos_rvt l=20n nfin=2
Nsa2 gs vrl st vss nmos_rvt l=20n nfin=2
Nsat st nbd vss vss nmos_lvt l=20n nfin=4
Nsm1 sa sa vdd vdd pmos_lvt l=20n nfin=2
Nsm2 gs sa vdd vdd pmos_lvt l=20n nfin=2
* source device rvt 4800 fins: ~11 mA near the OTA's resting output, ~24 mA at 0.25 V; rvt
* for its off-state leakage across the divider (lvt moved vcm by 13 mV at ss, 105 C)
Nsrc vcm gs vdd vdd pmos_rvt l=20n nfin=4800
* off while cal_en = 0: gs pulled to vdd
Nsoff gs cal_en vdd vdd pmos_lvt l=20n nfin=2
* sink loop: same OTA on vref_hi; a rising vcm pulls gk high and the NMOS sinks
Nka1 ka vcm kt vss nmos_rvt l=20n nfin=2
Nka2 gk vrh kt vss nmos_rvt l=20n nfin=2
Nkat kt nbd vss vss nmos_lvt l=20n nfin=4
Nkm1 ka ka vdd vdd pmos_lvt l=20n nfin=2
Nkm2 gk ka vdd vdd pmos_lvt l=20n nfin=2
* sink device rvt 600 fins: tens of uA at the OTA's resting output, 14 mA at Vgs 0.6 V
Nsnk vcm gk vss vss nmos_rvt l=20n nfin=600
* off while cal_en = 0: gk pulled to vss
Nkoff gk calb vss vss nmos_lvt l=20n nfin=2
* loop compensation: 2 pF at each OTA output is the dominant pole, well below the vcm
* node's (~160 MHz)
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

* vcm_det: is the receiver's input common mode in range? (second review, case S1)
* vcm_ok = 1 while vcm sits inside a window of +-40 mV around rx_term's target
* (11/14 of vdd); rx_logic synchronises it and holds calibration and every retry
* until it is high. It runs whatever cal_en is, since a retry waits in BAND with
* cal_en = 0.
* Window: a ladder with rx_term's divider ratio +- 0.04/0.7, so it tracks vdd and the
*   resistor corner as the target does (both ratios of ideal resistors). +-40 mV holds
*   the driver's 10 mV settling tolerance (row vcm_startup) with 30 mV to spare for the
*   comparators' offset (3 sigma = 23 mV), while a dead common mode (both coupling
*   capacitors discharged: vcm pulled towards 0.3-0.4 V) reads out of range.
* Two 5-transistor comparators on bias_gen's CML line (1 fin = 12.5 uA at tt), a
*   skewed inverter after each (the comparators' low level is their tail node,
*   ~0.3 V) and a NOR. 30 uA in all at tt: ladder 5 uA, tails 2 x 12.5 uA.
* Offset: each input device 32 fins, sigma_vt = 30 mV / sqrt(32) = 5.3 mV a device,
*   7.5 mV for the pair (rvt), input-referred (the mirror's 2-fin pair adds ~10 % through
*   its gm ratio at 0.4 uA/fin in the pair); response is not critical (the logic waits
*   for vcm_ok in reference periods of 10 ns).
* Measured trips against the target (vcm_window deck, designer's runs of 2026-12-20):
*   -39 / +37 mV at tt, -37 / +34 mV at ss, -41 / +41 mV at ff.
.subckt vcm_det vcm nb vcm_ok vdd vss
* ladder: 22.0k / 16.0k / 102.0k (140 kohm, 5 uA at 0.7 V): vhi = 0.8429 vdd
* (0.590 V at 0.7 V), vlo = 0.7286 vdd (0.510 V), around the target 0.7857 vdd
Rl1 vdd vhi {22.0k*rscale}
Rl2 vhi vlo {16.0k*rscale}
Rl3 vlo vss {102.0k*rscale}
* low comparator: vcm on the diode side, vlo on the output side: ca high while
* vcm > vlo. 32-fin rvt pair in weak inversion (0.2 uA/fin); 1-fin tail off nb.
* rvt, not lvt: its larger Vgs keeps the tail node low enough, at the high
* comparator's 0.59 V common mode, for the output to swing under the inverter's
* threshold; with lvt the high trip sat at +22 mV instead of +40 (tt, vcm_window deck)
Nla1 la vcm lt vss nmos_rvt l=20n nfin=32
Nla2 ca vlo lt vss nmos_rvt l=20n nfin=32
Nlat lt nb vss vss nmos_lvt l=20n nfin=1
Nlm1 la la vdd vdd pmos_lvt l=20n nfin=2
Nlm2 ca la vdd vdd pmos_lvt l=20n nfin=2
* high comparator: vhi on the diode side, vcm on the output side: cb high while
* vcm < vhi
Nha1 ha vhi ht vss nmos_rvt l=20n nfin=32
Nha2 cb vcm ht vss nmos_rvt l=20n nfin=32
Nhat ht nb vss vss nmos_lvt l=20n nfin=1
Nhm1 ha ha vdd vdd pmos_lvt l=20n nfin=2
Nhm2 cb ha vdd vdd pmos_lvt l=20n nfin=2
* skewed inverters (rvt NMOS, lvt PMOS of 2 fins): their threshold sits above the
* comparators' ~0.3 V low level, so a low input gives a clean high
Nlip cab ca vdd vdd pmos_lvt l=20n nfin=2
Nlin cab ca vss vss nmos_rvt l=20n nfin=1
Nhip cbb cb vdd vdd pmos_lvt l=20n nfin=2
Nhin cbb cb vss vss nmos_rvt l=20n nfin=1
* NOR: vcm_ok = 1 when neither side is out of range; drives rx_logic's input pin
Nop1 on1 cab vdd vdd pmos_lvt l=20n nfin=2
Nop2 vcm_ok cbb on1 vdd pmos_lvt l=20n nfin=2
Non1 vcm_ok cab vss vss nmos_lvt l=20n nfin=1
Non2 vcm_ok cbb vss vss nmos_lvt l=20n nfin=1
* wire load of every net
Cw1 vcm vss {0.15f*wire}
Cw2 nb vss {0.15f*wire}
Cw3 vcm_ok vss {0.15f*wire}
Cw4 vdd vss {0.15f*wire}
Cw5 vhi vss {0.15f*wire}
Cw6 vlo vss {0.15f*wire}
Cw7 la vss {0.15f*wire}
Cw8 ca vss {0.15f*wire}
Cw9 lt vss {0.15f*wire}
Cw10 ha vss {0.15f*wire}
Cw11 cb vss {0.15f*wire}
Cw12 ht vss {0.15f*wire}
Cw13 cab vss {0.15f*wire}
Cw14 cbb vss {0.15f*wire}
Cw15 on1 vss {0.15f*wire}
.ends vcm_det

* rx_lane: the whole receiver slice, pads to d<7:0> and clk_word (parent; Architecture,
* block diagram). Leaves come from the signoff netlist; parents ctle, ring, pd and demux
* are included by the deck before this file.
*
* Clocking: ring I and Q (buffered) -> clk_mux (cksel) -> ckrec; one clk_buf drives the
* four detector latches, a second drives cps_sel's ckrec input and the demultiplexer, so
* the selector's and dividers' loads never slow the latch clock.
*
* The IP's own values (design review L4) are this parent's defaults; a bench may override
* one only by naming it, and every bench simulates this same rx_lane.
*   lf_r  = 700 ohm, lf_c1 = 13.5 pF, lf_c2 = 1 pF: the type-2 loop from the measured
*           Kvco (8.2 / 5.4 / 9.6 GHz/V at tt / ss / ff) and the detector's measured gain
*           with PRBS7 (0.197 / 0.157 / 0.261 uA/ps at ncp = 2): fn 27.6 / 18.6 / 37.2 MHz,
*           damping 0.82 / 0.73 / 0.80 (blocks bench, signoff run of efc9e3b,
*           2026-12-21). C1 was 27 pF (fn 19.5 / 13.1 / 26.3 MHz, damping 1.16 / 1.03 / 1.13):
*           its slow pole (~150 bits) left 1.2-2.2 ps of tail in the counted bits, so row
*           lane_settled sat at 1.86 / 1.89 ps against 2 and read 2.22 ps on another
*           aggressor pattern (design failures); with 13.5 pF the phase model gives a mean
*           drift of 0.87 / 0.73 / 0.88 ps against 1.42 / 1.47 / 1.23 ps (8 seeds a corner,
*           designer's runs of 2026-12-21); the lane gave 1.14 / 0.84 / 0.75 ps (signoff
*           run of efc9e3b).
*           C2 = C1/13.5 keeps the ripple pole (R C1 C2 / (C1 + C2) = 0.65 ns, 245 MHz)
*           near 9 x fn at tt. The Architecture's 30 to 50 MHz is reached at ff only.
*   cp_n  = 2: Icp = 25 uA; with R = 700 ohm the ERR pulse (2 Icp) steps vctrl by 35 mV,
*           ~1.4 % of frequency at 8.2 GHz/V, and the pump stays centred (chargepump).
*   lt_lsb = 1.7: the latch trims' code-1 current in uA at tt (trim_dac's lsb). The
*           latch needs 1.23 / 0.78 / 1.71 uA per mV at tt / ss / ff (latch_trim deck),
*           so a step averages 1.50 / 1.78 / 1.47 mV at the latch input and 31 codes
*           reach 47.4 / 55.5 / 46.2 mV (Architecture, block table: LSB <= 1.5 mV, range
*           >= 46 mV; the window is ~1 % wide against a ~20 % spread of the latch's uA per
*           mV over the corners, so ss's step is 1.78 mV: listed in the datasheet).
* vhold, where lf_hold parks vctrl, is vco_tune's own reference (ring port vhold): no
* ideal source and no port. vcm_ok is the logic's common-mode flag (vcm_det).
.subckt rx_lane padp padn vdd vss band0 band1 band2 band3 band4
+ ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 etrim_s etrim0 etrim1 etrim2 etrim3 etrim4
+ otrim_s otrim0 otrim1 otrim2 otrim3 otrim4 cal_en cps_en lf_hold
+ d0 d1 d2 d3 d4 d5 d6 d7 clk_word cksel vctrl vcm_ok
+ params: lf_r=1700 lf_c1=6.2p lf_c2=0.4p cp_n=2 lt_lsb=1.7
Xbias nb_cml nb_vco nb_cp vdd vss bias_gen
Xterm padp padn inp inn vcm cal_en vdd vss rx_term
* vcm in range for rx_logic's vcm_ok (second review, case S1): calibration and retries
* wait for it; on the CML bias line, 30 uA at tt
Xvdet vcm nb_cml vcm_ok vdd vss vcm_det
Xctle inp inn dp dn ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 nb_cml vdd vss ctle
Xpd dp dn ckp ckn evp evn odp odn err errb ref refb t1p t1n t2p t2n nb_cml vdd vss pd
* latch trims: L1 (even) and L2 (odd); lsb sized for the latch's mV per uA
Xte etrim_s etrim0 etrim1 etrim2 etrim3 etrim4 t1p t1n nb_cml vdd vss trim_dac lsb={lt_lsb}
Xto otrim_s otrim0 otrim1 otrim2 otrim3 otrim4 t2p t2n nb_cml vdd vss trim_dac lsb={lt_lsb}
Xcp err errb ref refb vctrl nb_cp vdd vss chargepump ncp={cp_n}
* the pump's bleed while selection is on (cps_bleed: ~0.1 Icp at cp_n = 2 out of vctrl; off in TRACK)
Xbleed cps_en vctrl nb_cp vdd vss cps_bleed
Xlf vctrl lf_hold vhold vss loop_filter r={lf_r} c1={lf_c1} c2={lf_c2}
Xring vctrl band0 band1 band2 band3 band4 ip in qp qn vhold nb_vco vdd vss ring
Xmux ip in qp qn cksel mxp mxn vdd vss clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd vss clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd vss clk_buf
Xsel dp dn ip in qp qn rkp rkn cps_en cksel vdd vss cps_sel
Xdmx evp evn odp odn rkp rkn d0 d1 d2 d3 d4 d5 d6 d7 clk_word vdd vss demux
.ends rx_lane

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
*   lf_r  = 1.15 kohm, lf_c1 = 10 pF, lf_c2 = 0.65 pF: the type-2 loop from the measured
*           Kvco (8.2 / 5.4 / 9.6 GHz/V at tt / ss / ff) and detector gain with PRBS7
*           (0.195 / 0.156 / 0.259 uA/ps at ncp = 2), wn^2 = kpd Kvco / (f0 C1),
*           zeta = R C1 wn / 2: fn 31.9 / 21.5 / 43.0 MHz, damping 1.15 / 1.03 / 1.12
*           (blocks bench). Kvco kpd / cscale spreads 4.0 x from ss to ff, so fn spreads
*           2.0 x whatever R, C1 or ncp, against the Architecture's 30 to 50 MHz (1.67 x).
*           C1 no smaller, for the lane's start: before the first data edge the idle
*           detector nets ~Icp into vctrl, and that charge's offset on C1 must stay under
*           the phase-only pull-in at ff with the 13.5 pF loop's margin (phase model;
*           6.2 pF, fn 54.6 MHz there, ran away: design failures). R keeps damping >= 1 at
*           ss, no more: the overdamped loop's slow pole (69 / 75 / 48 bits) is the tail
*           left in the counted bits (1.3 kohm settled the lanes later; design failures).
*           Crossings: ~0.63 at ss transistors with fast passives, ~0.83 at ff, 105 C,
*           0.665 V.
*           C2 = C1 / 15.4: ripple pole R C1 C2 / (C1 + C2) = 0.70 ns (227 MHz), ~3 x the
*           gain crossover (phase margin 62 degrees at every corner). One transition's ERR
*           (2 Icp, UI/2) and REF (Icp, UI) move C2 by 2 Icp UI/2 / C2 = 4.6 mV, a phase
*           wobble of ~0.9 / 0.4 / 1.6 ps peak after each transition at tt / ss / ff.
*           C1 takes 74 % of the 13.5 pF area it replaces.
*   cp_n  = 2: Icp = 25 uA from bias_gen, down 1.16 Icp; the pump's design ratio
*           up / (2 down) = 0.864 (design review P2) and window are sized here (chargepump). More units would change neither the wobble nor the
*           start's offset: for the same fn and damping C1 and C2 grow with Icp.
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
+ params: lf_r=1150 lf_c1=10p lf_c2=0.65p cp_n=2 lt_lsb=1.7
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

* rx_lane (parent): the whole receiver slice, pads to d<7:0> and clk_word.
* Defaults are the IP's values (reasons in the block notes): lf_r, lf_c1, lf_c2 the type-2
* loop; cp_n = 2 (Icp 25 uA); lt_lsb = 1.7 uA, the latch trims' code-1 current.
.subckt rx_lane padp padn vdd vss band0 band1 band2 band3 band4
+ ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 etrim_s etrim0 etrim1 etrim2 etrim3 etrim4
+ otrim_s otrim0 otrim1 otrim2 otrim3 otrim4 cal_en cps_en lf_hold
+ d0 d1 d2 d3 d4 d5 d6 d7 clk_word cksel vctrl vcm_ok
+ params: lf_r=1150 lf_c1=10p lf_c2=0.65p cp_n=2 lt_lsb=1.7
Xbias nb_cml nb_vco nb_cp vdd vss bias_gen
Xterm padp padn inp inn vcm cal_en vdd vss rx_term
* vcm_det: the logic's vcm_ok, on the CML bias line
Xvdet vcm nb_cml vcm_ok vdd vss vcm_det
Xctle inp inn dp dn ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 nb_cml vdd vss ctle
Xpd dp dn ckp ckn evp evn odp odn err errb ref refb t1p t1n t2p t2n nb_cml vdd vss pd
* latch trims: L1 (even) and L2 (odd); lsb sized for the latch's mV per uA
Xte etrim_s etrim0 etrim1 etrim2 etrim3 etrim4 t1p t1n nb_cml vdd vss trim_dac lsb={lt_lsb}
Xto otrim_s otrim0 otrim1 otrim2 otrim3 otrim4 t2p t2n nb_cml vdd vss trim_dac lsb={lt_lsb}
Xcp err errb ref refb vctrl nb_cp vdd vss chargepump ncp={cp_n}
* the pump's bleed while selection is on (off in TRACK)
Xbleed cps_en vctrl nb_cp vdd vss cps_bleed
Xlf vctrl lf_hold vhold vss loop_filter r={lf_r} c1={lf_c1} c2={lf_c2}
Xring vctrl band0 band1 band2 band3 band4 ip in qp qn vhold nb_vco vdd vss ring
Xmux ip in qp qn cksel mxp mxn vdd vss clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd vss clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd vss clk_buf
Xsel dp dn ip in qp qn rkp rkn cps_en cksel vdd vss cps_sel
Xdmx evp evn odp odn rkp rkn d0 d1 d2 d3 d4 d5 d6 d7 clk_word vdd vss demux
.ends rx_lane

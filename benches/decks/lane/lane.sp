* Whole lane at the corner (Specification, Part 2; Architecture, "Benches"): far-end
* victim and aggressor sources (50 ohm per side, 150 fF pads), the coupled channel,
* 100 nF board coupling in each victim leg, the aggressor's receiver end terminated (or
* driven by the near-end aggressor), and rx_lane with band and vctrl from the model,
* selection off, trims at code 0, lf_hold low. The run starts from the initial conditions
* (uic), as at power-up: ring nodes at full swing, the loop filter's capacitors at the
* model's vctrl, vcm and the pads at vcm, the coupling capacitors charged to it; every other
* node starts at 0 V and settles within the 2 ns of idle (the whole netlist has no reliable
* DC operating point: TSPC storage nodes and the selector's comparators at 0 V input).
.include @CHANNEL@
.include @SOURCES@
Vdd vdd 0 {vdd}
Rv1 vsp fvp 50
Rv2 vsn fvn 50
Cv1 fvp 0 150f
Cv2 fvn 0 150f
Ra1 asp fap 50
Ra2 asn fan 50
Ca1 fap 0 150f
Ca2 fan 0 150f
Xch fvp fvn fap fan rvp rvn rap ran 0 stripline
@AGG_RX@
Cc1 rvp padp 100n
Cc2 rvn padn 100n
Xrx padp padn vdd 0 band0 band1 band2 band3 band4
+ ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 etrim_s etrim0 etrim1 etrim2 etrim3 etrim4
+ otrim_s otrim0 otrim1 otrim2 otrim3 otrim4 cal_en cps_en lf_hold
+ d0 d1 d2 d3 d4 d5 d6 d7 clk_word cksel vctrl rx_lane
@BAND@
Vct ctrim_s 0 0
Vc0 ctrim0 0 0
Vc1 ctrim1 0 0
Vc2 ctrim2 0 0
Vc3 ctrim3 0 0
Vc4 ctrim4 0 0
Vet etrim_s 0 0
Ve0 etrim0 0 0
Ve1 etrim1 0 0
Ve2 etrim2 0 0
Ve3 etrim3 0 0
Ve4 etrim4 0 0
Vot otrim_s 0 0
Vo0 otrim0 0 0
Vo1 otrim1 0 0
Vo2 otrim2 0 0
Vo3 otrim3 0 0
Vo4 otrim4 0 0
Vcal cal_en 0 0
Vcps cps_en 0 0
Vlfh lf_hold 0 0
.ic @IC@
.save v(xrx.dp) v(xrx.dn) v(xrx.ckp) v(xrx.ckn) v(vctrl) i(vdd) v(cksel) v(clk_word)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.option method=gear
* 2 ps largest step: the whole lane at tt gave 193 mV and 0.82 UI with 2 ps steps in
* 44 CPU-minutes, and 197 mV and 0.82 UI with 1 ps steps in 70 CPU-minutes
.tran 1p @TSTOP@ 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
let vd = v(xrx.dp) - v(xrx.dn)
let vck = v(xrx.ckp) - v(xrx.ckn)
let idd = -i(vdd)
wrdata lane.dat vd vck idd v(vctrl) v(cksel) v(clk_word) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end

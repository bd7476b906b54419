* vco/pump_window: the charge pump's compliance window, the fine-tune range over which the
* vco bench reads the ring (Specification, Part 2, rows vco_low, vco_high, vco_top: "the
* fine-tune control between the charge pump's compliance limits"). Two copies of the
* chargepump at rx_lane's ncp (@NCP@), biased from bias_gen's nb_cp, with static inputs:
* XU with err = 1 (sources 2 Icp into its vctrl), XN with ref = 1 (sinks Icp). One DC sweep
* of vctrl from 0 to vdd in 5 mV steps through two 0 V ammeters; the bench reads the
* currents from the wrdata file: the window is where each current stays within 10 % of its
* value at vhold = vdd/2 (the level vco_tune's reference parks vctrl at), as the blocks
* bench measures it.
Vdd vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
XU vdd 0 0 vdd vu nb_cp vdd 0 chargepump ncp=@NCP@
XN 0 vdd vdd 0 vn nb_cp vdd 0 chargepump ncp=@NCP@
Vs vs 0 {vdd/2}
VU vs vu 0
VN vs vn 0
.control
set wr_singlescale
set wr_vecnames
dc Vs 0 @VDD@ 0.005
let iup = -i(VU)
let idn = i(VN)
wrdata pump_window.dat iup idn
.endc
.end

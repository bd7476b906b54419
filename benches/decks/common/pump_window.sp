* Charge pump's compliance window: two chargepump copies at @NCP@ units, biased from
* bias_gen's nb_cp, XU with err = 1 (sources 2 Icp), XN with ref = 1 (sinks Icp); one DC
* sweep of vctrl from 0 to vdd through two 0 V ammeters (benches.signals reads the window).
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

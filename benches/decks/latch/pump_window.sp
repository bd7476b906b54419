* latch/pump_window: the compliance window of the charge pump without mismatch, as the
* blocks bench's pump window reads it: two copies at rx_lane's ncp (@NCP@) biased from
* bias_gen's nb_cp with static inputs, XU with err = 1 (sources 2 Icp into its vctrl), XN
* with ref = 1 (sinks the down current), one DC sweep of vctrl from 0 to vdd through two
* 0 V ammeters. The window: each current within 10 % of its value at vhold = vdd/2.
VSUP vdd 0 {vdd}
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
rusage all
.endc
.end

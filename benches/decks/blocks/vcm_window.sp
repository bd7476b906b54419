* vcm_window: vcm_det biased from bias_gen, vcm swept slowly from 0.40 to 0.70 V and back
* (1 us each way): where vcm_ok rises and falls against rx_term's target, both ways.
Vdd vdd 0 {vdd}
Vtg tgt 0 {vdd*11/14}
Vcm vcm 0 pwl(0 0.40 0.1u 0.40 1.1u 0.70 2.1u 0.40)
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
Xd vcm nb_cml ok vdd 0 vcm_det
.option method=gear
.tran 0.1n 2.1u 0 0.2n
.control
run
meas tran target find v(tgt) at=0.1u
meas tran vrise find v(vcm) when v(ok)={vdd/2} rise=1
meas tran vfall find v(vcm) when v(ok)={vdd/2} fall=1
meas tran vrise2 find v(vcm) when v(ok)={vdd/2} rise=2
meas tran vfall2 find v(vcm) when v(ok)={vdd/2} fall=2
meas tran okmax max v(ok) from=0.1u to=2.1u
let lo = 1000*(vrise - target)
let hi = 1000*(vfall - target)
let hi_dn = 1000*(vrise2 - target)
let lo_dn = 1000*(vfall2 - target)
let win = min(-lo, hi)
let win2 = min(-lo_dn, hi_dn)
let wmin = min(win, win2)
echo "vcm_ok_lo_mv = $&lo"
echo "vcm_ok_hi_mv = $&hi"
echo "vcm_ok_lo_down_mv = $&lo_dn"
echo "vcm_ok_hi_down_mv = $&hi_dn"
echo "vcm_ok_high_v = $&okmax"
echo "vcm_window_mv = $&wmin"
.endc
.end

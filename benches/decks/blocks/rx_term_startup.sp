* rx_term_startup: power-up with both 100 nF coupling capacitors discharged and the far end
* at 0 V, cal_en = 1 from time 0: vcm against its target while the driver charges them.
* Supply and cal_en ramp from 0 in 10 ns; every node starts at 0 V (uic).
Vdt vddt 0 dc {vdd} pwl(0 0 10n {vdd})
Vcal cal 0 dc {vdd} pwl(0 0 10n {vdd})
* far end: 50 ohm per side to 0 V
Rfp fp 0 {50*rscale}
Rfn fn 0 {50*rscale}
* board AC coupling, discharged at t = 0
Cacp fp padp 100n ic=0
Cacn fn padn 100n ic=0
* the target, 11/14 of vdd (the divider's ratio), as a node to measure
Vtg tgt 0 {vdd*11/14}
X1 padp padn inp inn vcm cal vddt 0 rx_term
* CTLE input load stand-in (gate capacitance of the first stage's pair)
Cip inp 0 5f
Cin inn 0 5f
.option method=gear
.tran 2n 20u uic
.control
run
meas tran target find v(tgt) at=1u
meas tran vcm1 find v(vcm) at=1u
meas tran inp1 find v(inp) at=1u
meas tran inn1 find v(inn) at=1u
meas tran padp20 find v(padp) at=20u
meas tran padn20 find v(padn) at=20u
meas tran idrv1 find i(Vdt) at=1u
meas tran idrv20 find i(Vdt) at=20u
meas tran vcmmin min v(vcm) from=0.2u to=20u
meas tran vcmmax max v(vcm) from=0.2u to=20u
* driver internals at 1 us (OTA outputs, tail, reference)
meas tran gs1 find v(x1.gs) at=1u
meas tran gk1 find v(x1.gk) at=1u
meas tran st1 find v(x1.st) at=1u
meas tran vrl1 find v(x1.vrl) at=1u
meas tran sa1 find v(x1.sa) at=1u
meas tran nbd1 find v(x1.nbd) at=1u
let vcm_err = abs(vcm1 - target)*1000
let inp_cm = (inp1 + inn1)/2
let pad_cm = (padp20 + padn20)/2
let idrv = -1000*idrv1
let idrv20x = -1000*idrv20
* waveforms into the run folder (never committed)
wrdata rx_term_startup_vcm.txt v(vcm) v(padp) v(inp) i(Vdt) v(x1.gs) v(x1.gk)
echo "vcm_target_v = $&target"
echo "vcm_at_1us_v = $&vcm1"
echo "vcm_err_mv = $&vcm_err"
echo "vcm_min_after_200ns_v = $&vcmmin"
echo "vcm_max_after_200ns_v = $&vcmmax"
echo "inp_cm_at_1us_v = $&inp_cm"
echo "pad_cm_at_20us_v = $&pad_cm"
echo "i_drv_ma = $&idrv"
echo "i_drv_20us_ma = $&idrv20x"
* cal_en = 0 at DC (caps open = settled): the divider alone
alter Vcal dc=0
op
let vdiv = v(vcm)
let ioff = -1000*i(Vdt)
echo "vcm_divider_v = $&vdiv"
echo "i_off_ma = $&ioff"
.endc

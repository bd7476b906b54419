* ctle_ac (lane): small-signal response from the pads to the latch inputs, as rx_lane loads them.
* The model's CTLE (model/ctle.py) is fitted to H = (dp - dn) / (padp - padn); the model's
* receiver end (model/pda.py) takes the pads' differential impedance Zin = (padp - padn) / i.
* As in the lane: board coupling 100 nF a side, rx_term with cal_en = 0, the ctle parent at
* trim code 0, every bias from bias_gen. On dp/dn, what rx_lane puts there: the pd parent
* (latches L1 and L2, with their trim_dacs at code 0) and cps_sel with cps_en = 0
* (selection off, as in the lane: its data pair's gates only). The latch and selector
* clocks stand at their CML common mode (AC-coupled to the tails, so both tails sit at nb).
* Also the output noise at the latch inputs (.noise), for the model's voltage budget.
Vdd vdd 0 {vdd}
Xb nbc nbv nbp vdd 0 bias_gen
* source: 1 V differential AC behind 50 ohm a side (the lane's far-end source impedance)
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sfp 50
Rsn sn sfn 50
Cacp sfp sip 100n
Cacn sfn sin 100n
* 0 V sense sources: the pad currents for Zin
Vip sip padp 0
Vin sin padn 0
Vcal cal 0 0
Xt padp padn inp inn vcm cal vdd 0 rx_term
* CTLE trim at code 0, driven low as the lane's inverters drive it
Vlo lo 0 0
Xc inp inn dp dn lo lo lo lo lo lo nbc vdd 0 ctle
* latch and selector clocks and ring phases: CML common mode, no swing
Vck ck 0 {vdd-0.17}
Xpd dp dn ck ck evp evn odp odn err errb ref refb t1p t1n t2p t2n nbc vdd 0 pd
Xte lo lo lo lo lo lo t1p t1n nbc vdd 0 trim_dac lsb=1.7
Xto lo lo lo lo lo lo t2p t2n nbc vdd 0 trim_dac lsb=1.7
Xsel dp dn ck ck ck ck ck ck lo cksel vdd 0 cps_sel
.control
op
let ocm = (v(dp)+v(dn))/2
let icm = (v(inp)+v(inn))/2
echo "ac_out_cm_v = $&ocm"
echo "ac_in_cm_v = $&icm"
ac dec 40 1e6 4e10
let hd = (v(dp)-v(dn))/(v(padp)-v(padn))
let zin = (v(padp)-v(padn))/i(Vip)
let hre = real(hd)
let him = imag(hd)
let zre = real(zin)
let zim = imag(zin)
set wr_singlescale
set wr_vecnames
wrdata ctle_ac.dat hre him zre zim
* output noise at the latch inputs, integrated over 1 MHz to 40 GHz (the default solver:
* KLU breaks .noise)
noise v(dp,dn) Vsp dec 20 1e6 4e10
setplot noise2
let nrms = onoise_total
echo "ac_noise_rms_v = $&nrms"
.endc
.end

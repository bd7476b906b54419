* ctle_ac (lane): small-signal response from the pads to the latch inputs as rx_lane loads
* them (pd at trim code 0, cps_sel off), for the model's CTLE fit, the pads' impedance and
* the output noise at the latch inputs.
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

* front_noise: rx_term (cal_en = 0) and the ctle parent with the latch inputs' 4 fF a side,
* driven through the board's 100 nF from 50 ohm a side: H(f) from source to latch inputs
* and the output noise, 1 MHz to 40 GHz. Default solver: KLU breaks .noise.
Vdd vdd 0 {vdd}
Xb nbc nbv nbp vdd 0 bias_gen
* source: 1 V differential AC behind 50 ohm a side, 0 V common mode
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sfp {50*rscale}
Rsn sn sfn {50*rscale}
Cacp sfp padp 100n
Cacn sfn padn 100n
Vcal cal 0 0
Xt padp padn inp inn vcm cal vdd 0 rx_term
* trim at code 0 (its current is the DAC's reference only)
Vts ts 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Xc inp inn outp outn ts t0 t1 t2 t3 t4 nbc vdd 0 ctle
Clp outp 0 4f
Cln outn 0 4f
.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1e6 4e10
let hre = real((v(outp)-v(outn))/(v(sp)-v(sn)))
let him = imag((v(outp)-v(outn))/(v(sp)-v(sn)))
wrdata front_ac.dat hre him
noise v(outp,outn) Vsp dec 40 1e6 4e10
setplot noise2
let onv = onoise_total
let inv = inoise_total
echo "front_onoise_v = $&onv"
echo "front_inoise_v = $&inv"
.endc
.end

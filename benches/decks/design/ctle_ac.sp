* ctle_ac: AC response of the front end, pads through the board's 100 nF and rx_term
* (cal_en = 0) to the ctle's output with 4 fF a side, DC gain read at 1 MHz; and the CTLE
* trim's offset at the pads from DC operating points.
*   python3 -m benches.spice benches/decks/design/ctle_ac.sp --corner tt --dir RUNDIR --parents ctle
Vdd vdd 0 {vdd}
Xb nbc nbv nbp vdd 0 bias_gen
* source: 1 V differential AC behind 50 ohm per side, 0 V common mode
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sfp {50*rscale}
Rsn sn sfn {50*rscale}
Cacp sfp padp 100n
Cacn sfn padn 100n
Vcal cal 0 0
Xt padp padn inp inn vcm cal vdd 0 rx_term
* trim code as CMOS sources (1 = vdd); code 0 for the AC run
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
op
let ocm = (v(outp)+v(outn))/2
let vcmv = v(vcm)
let itot = -1000*i(Vdd)
let off0 = v(outp)-v(outn)
set off0 = "$&off0"
let vh = v(vdd)
set vh = "$&vh"
echo "out_cm_v = $&ocm"
echo "vcm_v = $&vcmv"
echo "i_total_ma = $&itot"
ac dec 50 1e6 4e10
let hd = (v(outp)-v(outn))/(v(padp)-v(padn))
let g = db(hd)
let gsrc = db((v(outp)-v(outn))/(v(sp)-v(sn)))
meas ac dc_gain_db find g at=1e6
meas ac gain_4g_db find g at=4e9
meas ac gmax max g from=1e8 to=4e10
let gpk = gmax - 0.005
meas ac f_peak when g=gpk rise=1
meas ac src_gain_4g_db find gsrc at=4e9
let pk = gain_4g_db - dc_gain_db
let fpk = f_peak/1e9
let glin = 10^(dc_gain_db/20)
set glin = "$&glin"
echo "dc_gain_db = $&dc_gain_db"
echo "gain_4g_db = $&gain_4g_db"
echo "peaking_db = $&pk"
echo "f_peak_ghz = $&fpk"
echo "gain_max_db = $&gmax"
echo "src_to_out_4g_db = $&src_gain_4g_db"
* trim: +31 (s = 1, all bits), -31 (s = 0, all bits), +1 (s = 1, b0)
alter Vt0 dc=$vh
alter Vt1 dc=$vh
alter Vt2 dc=$vh
alter Vt3 dc=$vh
alter Vt4 dc=$vh
alter Vts dc=$vh
op
let offp = v(outp)-v(outn)
set offp = "$&offp"
alter Vts dc=0
op
let offm = v(outp)-v(outn)
set offm = "$&offm"
alter Vt1 dc=0
alter Vt2 dc=0
alter Vt3 dc=0
alter Vt4 dc=0
alter Vts dc=$vh
op
let off1 = v(outp)-v(outn)
set off1 = "$&off1"
let p31 = 1000*($offp - $off0)/$glin
let m31 = 1000*($offm - $off0)/$glin
let l1 = 1000*($off1 - $off0)/$glin
let rng = min(abs(p31), abs(m31))
let lsbavg = (abs(p31)+abs(m31))/62
let lsb1 = abs(l1)
echo "ctrim_p31_mv = $&p31"
echo "ctrim_m31_mv = $&m31"
echo "ctrim_range_mv = $&rng"
echo "ctrim_lsb_mv = $&lsbavg"
echo "ctrim_lsb_code1_mv = $&lsb1"
.endc

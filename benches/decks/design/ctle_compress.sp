* ctle_compress: the CTLE's 1 dB compression point (input, differential peak), from a DC
* sweep of its inputs and from a 4 GHz sine at the pads (fundamental over 8 periods).
*   python3 -m benches.spice benches/decks/design/ctle_compress.sp --corner tt --dir RUNDIR --parents ctle
Vdd vdd 0 {vdd}
Xb nbc nbv nbp vdd 0 bias_gen
Vcal cal 0 0
Vts ts 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
* ---- DC copy: CTLE inputs from rx_term's vcm +- vd/2
* the copy's pads float as behind the coupling capacitors (rx_term's termination holds them)
Cpd pdp 0 150f
Cnd pdn 0 150f
Xtd pdp pdn tip tin vcmd cal vdd 0 rx_term
Vd vd 0 0
Bip dip 0 V = v(vcmd) + v(vd)/2
Bin din 0 V = v(vcmd) - v(vd)/2
Xcd dip din dop don ts t0 t1 t2 t3 t4 nbc vdd 0 ctle
Cdp dop 0 4f
Cdn don 0 4f
* ---- 4 GHz copy: sine behind 50 ohm a side, 100 nF, pads, rx_term, CTLE
Vsp sp 0 dc 0 sin(0 0.005 4e9)
Vsn sn 0 dc 0 sin(0 -0.005 4e9)
Rsp sp sfp {50*rscale}
Rsn sn sfn {50*rscale}
Cacp sfp padp 100n
Cacn sfn padn 100n
Xt padp padn inp inn vcm cal vdd 0 rx_term
Xc inp inn outp outn ts t0 t1 t2 t3 t4 nbc vdd 0 ctle
Clp outp 0 4f
Cln outn 0 4f
.options method=gear
.control
set noaskquit
* DC, positive and negative
dc Vd 0 0.5 0.0025
let vo = v(dop)-v(don)
let vi = v(vd)
let g0 = vo[1]/vi[1]
let r = vo/(g0*vi+1e-12)
let r[0] = 1
meas dc p1db_dc_pos_v when r=0.8913 fall=1
let g0db = db(g0)
let vcmx = v(vcmd)[0]
echo "dc_gain_small_db = $&g0db"
echo "ctle_in_cm_v = $&vcmx"
echo "p1db_dc_pos_v = $&p1db_dc_pos_v"
let vo5 = vo[100]
echo "out_at_0p25_dc_v = $&vo5"
dc Vd 0 -0.5 -0.0025
let vo = v(dop)-v(don)
let vi = v(vd)
let g0 = vo[1]/vi[1]
let r = vo/(g0*vi-1e-12)
let r[0] = 1
meas dc p1db_dc_neg_v when r=0.8913 fall=1
let pn = -p1db_dc_neg_v
echo "p1db_dc_neg_v = $&pn"
* 4 GHz: each amplitude's pad amplitude and output fundamental (differential peaks) go to
* ctle_4g.txt; the post-step (below, as ctle_post.py) prints the gains and p1db_4g_v
shell rm -f ctle_4g.txt
shell sed -n s:^.ctlepy.::p ctle_compress.sp | tee ctle_post.py | wc -l
foreach ah 0.01 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5
  alter @vsp[sin] = [ 0 $ah 4e9 ]
  alter @vsn[sin] = [ 0 -$ah 4e9 ]
  tran 1p 3n 0 2p
  let vo = v(outp)-v(outn)
  let vp = v(padp)-v(padn)
  let so = vo*sin(2*pi*4e9*time)
  let co = vo*cos(2*pi*4e9*time)
  let sp = vp*sin(2*pi*4e9*time)
  let cp = vp*cos(2*pi*4e9*time)
  meas tran iso integ so from=1n to=3n
  meas tran ico integ co from=1n to=3n
  meas tran isp integ sp from=1n to=3n
  meas tran icp integ cp from=1n to=3n
  let ao = sqrt(iso^2+ico^2)/1e-9
  let ap = sqrt(isp^2+icp^2)/1e-9
  echo "$&ap $&ao" >> ctle_4g.txt
end
shell python3 ctle_post.py ctle_4g.txt
.endc
*ctlepy import sys
*ctlepy import numpy as np
*ctlepy a = np.loadtxt(sys.argv[1], ndmin=2)
*ctlepy ap, ao = a[:, 0], a[:, 1]
*ctlepy g = 20 * np.log10(ao / ap)
*ctlepy for x, y in zip(ap, g):
*ctlepy     print("gain_4g_db_at_%03dmv = %.3f" % (round(x * 1e3), y))
*ctlepy print("gain_4g_small_db = %.3f" % g[0])
*ctlepy d = g - g[0] + 1
*ctlepy k = np.nonzero(d < 0)[0]
*ctlepy if len(k):
*ctlepy     k = k[0]
*ctlepy     print("p1db_4g_v = %.4f" % (ap[k - 1] + (ap[k] - ap[k - 1]) * d[k - 1] / (d[k - 1] - d[k])))
*ctlepy else:
*ctlepy     print("p1db_4g_above_v = %.4f" % ap[-1])

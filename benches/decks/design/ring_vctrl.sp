* ring_vctrl: the ring's frequency over vctrl from 0 to vdd (25 mV steps) at one band code,
* loaded as in vco/ring_sweep: where it stops following vctrl, and the 2 % / 98 % span.
*   python3 -m benches.spice benches/decks/design/ring_vctrl.sp --corner tt --dir RUNDIR --parents ring
.param code=16 nstep=30 tstep=0.9n dv=0.025
.option method=trap klu
Vdd vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
Xring vctrl b0 b1 b2 b3 b4 ip in qp qn vhold nb_vco vdd 0 ring
Xmux ip in qp qn cksel mxp mxn vdd 0 clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd 0 clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd 0 clk_buf
Xsel dp dn ip in qp qn rkp rkn cps_en cksel vdd 0 cps_sel
Cl1 ckp 0 4f
Cl2 ckn 0 4f
Cl3 rkp 0 2f
Cl4 rkn 0 2f
Vdp dp 0 {vdd-0.15}
Vdn dn 0 {vdd-0.15}
Vcps cps_en 0 0
Vcks cksel 0 0
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 b4 0 {vdd*floor(code/16)}
* staircase: step k (from k x tstep) holds k x dv, reached by a 20 ps ramp, capped at vdd
Bvc vctrl 0 V = min({vdd}, {dv}*max(0, floor(time/{tstep}) - 1 + min(1, (time-{tstep}*floor(time/{tstep}))/20p)))
.ic v(xring.s1p)={vdd-0.125+0.125} v(xring.s1n)={vdd-0.125-0.125} v(xring.s2p)={vdd-0.125+0.088}
+ v(xring.s2n)={vdd-0.125-0.088} v(xring.s3p)={vdd-0.125} v(xring.s3n)={vdd-0.125}
+ v(xring.s4p)={vdd-0.125-0.088} v(xring.s4n)={vdd-0.125+0.088}
.control
set wr_singlescale
set wr_vecnames
shell sed -n s:^.vcpy.::p ring_vctrl.sp | tee ring_vctrl_post.py | wc -l
save v(vctrl) v(xring.s1p) v(xring.s1n) v(xring.s2p) v(xring.s2n) v(xring.s3p) v(xring.s3n) v(xring.s4p) v(xring.s4n)
tran 1p 28.8n 0 4p
let v1 = v(xring.s1p) - v(xring.s1n)
let v2 = v(xring.s2p) - v(xring.s2n)
let v3 = v(xring.s3p) - v(xring.s3n)
let v4 = v(xring.s4p) - v(xring.s4n)
let vc = v(vctrl)
wrdata ring_vctrl.dat vc v1 v2 v3 v4
shell python3 ring_vctrl_post.py ring_vctrl.dat 0.9e-9 0.3e-9
.endc
*vcpy import sys
*vcpy import numpy as np
*vcpy f, tstep, skip = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
*vcpy names = open(f).readline().split()
*vcpy a = np.loadtxt(f, skiprows=1)
*vcpy c = {n: a[:, i] for i, n in enumerate(names)}
*vcpy t = c["time"]
*vcpy def cross(v):
*vcpy     i = np.nonzero((np.sign(v[:-1]) != np.sign(v[1:])) & (v[:-1] != 0))[0]
*vcpy     return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
*vcpy tc = [cross(c["v%d" % k]) for k in range(1, 5)]
*vcpy vs, fs = [], []
*vcpy k = 0
*vcpy while (k + 1) * tstep <= t[-1] + 1e-15:
*vcpy     t0, t1 = k * tstep + skip, (k + 1) * tstep
*vcpy     hp = []
*vcpy     for x in tc:
*vcpy         x = x[(x > t0) & (x < t1)]
*vcpy         hp += list(np.diff(x))
*vcpy     vc = float(np.interp((t0 + t1) / 2, t, c["vc"]))
*vcpy     f = 1 / (2 * np.mean(hp)) if len(hp) >= 2 else float("nan")
*vcpy     vs.append(vc); fs.append(f)
*vcpy     print("f_ghz_at_%03dmv = %.4f" % (round(vc * 1e3), f / 1e9))
*vcpy     k += 1
*vcpy vs, fs = np.array(vs), np.array(fs)
*vcpy keep = np.concatenate([[True], np.diff(vs) > 1e-4])
*vcpy vs, fs = vs[keep], fs[keep]
*vcpy s = np.gradient(fs, vs)
*vcpy smax = np.nanmax(s)
*vcpy ok = np.nonzero(s >= 0.1 * smax)[0]
*vcpy print("kvco_max_ghz_per_v = %.3f" % (smax / 1e9))
*vcpy print("kvco_max_at_v = %.3f" % vs[int(np.nanargmax(s))])
*vcpy print("follow_lo_v = %.3f" % vs[ok[0]])
*vcpy print("follow_hi_v = %.3f" % vs[ok[-1]])
*vcpy lo, hi = np.nanmin(fs), np.nanmax(fs)
*vcpy print("f_sat_lo_ghz = %.4f" % (lo / 1e9))
*vcpy print("f_sat_hi_ghz = %.4f" % (hi / 1e9))
*vcpy print("span_98_lo_v = %.3f" % np.interp(lo + 0.02 * (hi - lo), fs, vs))
*vcpy print("span_98_hi_v = %.3f" % np.interp(lo + 0.98 * (hi - lo), fs, vs))

* latch_resolve: one cml_latch, 4 GHz CML clock, nb from bias_gen: resolve time, swings,
* tracking gain and supply current (threshold and trims: deck latch_trim).
*   python3 -m benches.spice benches/decks/design/latch_resolve.sp --corner tt --dir RUNDIR
.option method=gear reltol=1e-4
VSUP vdd 0 {vdd}
* bias_gen on a supply of its own, so that i_latch_ma is the latch alone
VSB vddb 0 {vdd}
XB nb nbv nbp vddb 0 bias_gen
* clock: each side between vdd and vdd - 0.3 V, 4 GHz, 25 ps edges; ck high 0..125 ps
* (transparent), ck - ckb crosses 0 downward at 137.5 ps + n x 250 ps
VCK ck 0 pulse({vdd-0.3} {vdd} 0 25p 25p 100p 250p)
VCKB ckb 0 pulse({vdd} {vdd-0.3} 0 25p 25p 100p 250p)
* data: common mode vdd - 0.15 V, differential v(va) x v(vs):
*   vs  +-1, flips at 190 ps + n x 250 ps (during hold), settled 170 ps before each edge
VS vs 0 pulse(-1 1 190p 20p 20p 230p 500p)
VA va 0 dc 10m
Bd d 0 V = {vdd-0.15} + 0.5*v(va)*v(vs)
Bdb db 0 V = {vdd-0.15} - 0.5*v(va)*v(vs)
* the next stage's input (latch or comparator pair): ~1 fF a side, plus the trim_dac's drain
CLP q 0 1f
CLN qb 0 1f
XL d db ck ckb q qb trimp trimn nb vdd 0 cml_latch
.control
* ---- 1. resolve, held swing, current, track gain (+-10 mV) ----
tran 0.5p 2.4n 0 0.5p
let qd = v(q) - v(qb)
let ckd = v(ck) - v(ckb)
* sampling edges at 1637.5 ps (d - db < 0 before it) and 1887.5 ps (d - db > 0)
meas tran te1 when ckd=0 fall=1 td=1.55n
meas tran te2 when ckd=0 fall=1 td=1.8n
meas tran vfn min qd from=1.6375n to=1.7625n
meas tran vfp max qd from=1.8875n to=2.0125n
let vfull = (vfp - vfn) / 2
let held_swing_v = vfp
if -vfn < held_swing_v
  let held_swing_v = -vfn
end
let v80 = 0.8 * vfull
let mv80 = -v80
meas tran tn when qd=mv80 fall=1 td=1.55n
meas tran tp when qd=v80 rise=1 td=1.8n
let r1 = (tp - te2) * 1e12
let r2 = (tn - te1) * 1e12
let resolve_ps = r1
if r2 > r1
  let resolve_ps = r2
end
echo "resolve_ps = $&resolve_ps"
echo "resolve_pos_ps = $&r1"
echo "resolve_neg_ps = $&r2"
echo "held_swing_v = $&held_swing_v"
meas tran qmax max v(q) from=1.4n to=2.4n
meas tran qmin min v(q) from=1.4n to=2.4n
let swing_v = qmax - qmin
echo "swing_v = $&swing_v"
echo "vdiff_full_v = $&vfull"
meas tran isup avg i(vsup) from=1.4n to=2.4n
let i_latch_ma = -isup * 1000
echo "i_latch_ma = $&i_latch_ma"
meas tran vsn find qd at=1.625n
meas tran vsp find qd at=1.875n
let track_gain = (vsp - vsn) / (2 * 10m)
echo "track_gain = $&track_gain"
destroy all
* ---- 2. tracking swing at +-0.3 V and +-0.1 V differential input ----
alter va dc=0.3
tran 0.5p 2.4n 0 0.5p
let qd = v(q) - v(qb)
meas tran wsn find qd at=1.625n
meas tran wsp find qd at=1.875n
let track_swing_v = wsp
if -wsn < track_swing_v
  let track_swing_v = -wsn
end
echo "track_swing_v = $&track_swing_v"
destroy all
alter va dc=0.1
tran 0.5p 2.4n 0 0.5p
let qd = v(q) - v(qb)
meas tran usn find qd at=1.625n
meas tran usp find qd at=1.875n
let track_swing_0p1_v = usp
if -usn < track_swing_0p1_v
  let track_swing_0p1_v = -usn
end
echo "track_swing_0p1_v = $&track_swing_0p1_v"
.endc

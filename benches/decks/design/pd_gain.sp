* pd_gain: pd and chargepump on ideal CML sources, 4 GHz clock and alternating 8 Gb/s data,
* vctrl held: mean pump current against the clock's lateness (-0.5 to +0.5 UI), gain and
* lock point, the pump's window and the supply current. L1 samples at 137.5 ps + n 250 ps,
* L2 at 12.5 ps + n 250 ps.
*   python3 -m benches.spice benches/decks/design/pd_gain.sp --corner tt --dir RUNDIR --parents pd
.option method=gear reltol=1e-4
VSUP vdd 0 {vdd}
* second supply for the two DC-swept pumps, so that i_total_ma counts pd + one pump
VSUP2 vdd2 0 {vdd}
* bias lines from bias_gen, as rx_lane has them (no ideal nb)
Xb nb vnb_vco nb_cp vdd 0 bias_gen
* clock: each side between vdd and vdd - 0.3 V, 25 ps edges
VCK ck 0 pulse({vdd-0.3} {vdd} 0 25p 25p 100p 250p)
VCKB ckb 0 pulse({vdd} {vdd-0.3} 0 25p 25p 100p 250p)
* data: common mode vdd - 0.15 V, 0.2 V differential peak (+-0.1 V a side), 25 ps edges;
* the delay is set by the sweep below (alter)
VD d 0 pulse({vdd-0.25} {vdd-0.05} 187.5p 25p 25p 100p 250p)
VDB db 0 pulse({vdd-0.05} {vdd-0.25} 187.5p 25p 25p 100p 250p)
XPD d db ck ckb evp evn odp odn err errb ref refb t1p t1n t2p t2n nb vdd 0 pd
* even/odd drive a cml2cmos each (~1 fF): 2 fF a side here
CEP evp 0 2f
CEN evn 0 2f
COP odp 0 2f
CON odn 0 2f
XCP err errb ref refb vctrl nb_cp vdd 0 chargepump
* vctrl held at mid-window; i(vct) > 0 when the pump sources current into vctrl
VCT vctrl 0 {vdd/2}
* compliance: pump XU with err = 1 (sources 2 Icp), pump XN with ref = 1 (sinks Icp)
XU vdd2 0 0 vdd2 vu nb_cp vdd2 0 chargepump
XN 0 vdd2 vdd2 0 vn nb_cp vdd2 0 chargepump
VU vu 0 {vdd/2}
VN vn 0 {vdd/2}
.tran 0.5p 2n 0 0.5p
.control
* results live in the const plot, which every later plot can read
setplot const
let vdd_v = 0
let cp_vlo = 0
let cp_vhi = 0
let lock_ps = 1000
let prev_x = 0
let prev_i = 0
let i_total_ma = 0
let iup_c = 0
let idn_c = 0
let ip10 = 0
let im10 = 0
op
let const.vdd_v = v(vdd)
set vddv = "$&const.vdd_v"
* --- compliance window: each steered current within 10 % of its mid-window value;
* walk out from mid-window (5 mV steps) while the current stays within 10 %
dc vu 0 $vddv 0.005
let iu = i(vu)
let m = floor(length(iu) / 2)
let iun = iu[m]
let const.iup_c = iun
let j = m
let go = 1
while go > 0.5
  if j < 1
    let go = 0
  else
    if abs(iu[j-1] / iun - 1) > 0.1
      let go = 0
    else
      let j = j - 1
    end
  end
end
let const.cp_vlo = j * 0.005
let j = m
let go = 1
while go > 0.5
  if j > length(iu) - 2
    let go = 0
  else
    if abs(iu[j+1] / iun - 1) > 0.1
      let go = 0
    else
      let j = j + 1
    end
  end
end
let const.cp_vhi = j * 0.005
let iup_ua = iun * 1e6
print iup_ua
dc vn 0 $vddv 0.005
let idn = -i(vn)
let m = floor(length(idn) / 2)
let idnn = idn[m]
let const.idn_c = idnn
let j = m
let go = 1
while go > 0.5
  if j < 1
    let go = 0
  else
    if abs(idn[j-1] / idnn - 1) > 0.1
      let go = 0
    else
      let j = j - 1
    end
  end
end
if j * 0.005 > const.cp_vlo
  let const.cp_vlo = j * 0.005
end
let j = m
let go = 1
while go > 0.5
  if j > length(idn) - 2
    let go = 0
  else
    if abs(idn[j+1] / idnn - 1) > 0.1
      let go = 0
    else
      let j = j + 1
    end
  end
end
if j * 0.005 < const.cp_vhi
  let const.cp_vhi = j * 0.005
end
let idn_ua = idnn * 1e6
print idn_ua
let cp_vlo = const.cp_vlo
let cp_vhi = const.cp_vhi
print cp_vlo cp_vhi
* up/down ratio at mid-window: 0 % means 2 Icp up exactly twice Icp down
let up_dn_mismatch_pct = (const.iup_c / (2 * const.idn_c) - 1) * 100
print up_dn_mismatch_pct
* --- phase sweep: x = clock lateness against the eye centre, ps
let x = -62.5
let td = 187.5e-12 - x * 1e-12
let lo = const.vdd_v - 0.25
let hi = const.vdd_v - 0.05
alter @vd[pulse] = [ $&lo $&hi $&td 25p 25p 100p 250p ]
alter @vdb[pulse] = [ $&hi $&lo $&td 25p 25p 100p 250p ]
tran 0.5p 2n 0 0.5p
meas tran icpm avg i(vct) from=1n to=2n
meas tran isupm avg i(vsup) from=1n to=2n
let i_cp_ua_at_m62p5ps = icpm * 1e6
print i_cp_ua_at_m62p5ps
let x = -62.5
let ic = icpm * 1e6
let const.prev_x = x
let const.prev_i = ic
let x = -50
let td = 187.5e-12 - x * 1e-12
let lo = const.vdd_v - 0.25
let hi = const.vdd_v - 0.05
alter @vd[pulse] = [ $&lo $&hi $&td 25p 25p 100p 250p ]
alter @vdb[pulse] = [ $&hi $&lo $&td 25p 25p 100p 250p ]
tran 0.5p 2n 0 0.5p
meas tran icpm avg i(vct) from=1n to=2n
meas tran isupm avg i(vsup) from=1n to=2n
let i_cp_ua_at_m50ps = icpm * 1e6
print i_cp_ua_at_m50ps
let x = -50
let ic = icpm * 1e6
if const.lock_ps > 999
  if const.prev_i < 0 & ic >= 0
    let const.lock_ps = const.prev_x - const.prev_i * (x - const.prev_x) / (ic - const.prev_i)
  end
end
let const.prev_x = x
let const.prev_i = ic
let x = -25
let td = 187.5e-12 - x * 1e-12
let lo = const.vdd_v - 0.25
let hi = const.vdd_v - 0.05
alter @vd[pulse] = [ $&lo $&hi $&td 25p 25p 100p 250p ]
alter @vdb[pulse] = [ $&hi $&lo $&td 25p 25p 100p 250p ]
tran 0.5p 2n 0 0.5p
meas tran icpm avg i(vct) from=1n to=2n
meas tran isupm avg i(vsup) from=1n to=2n
let i_cp_ua_at_m25ps = icpm * 1e6
print i_cp_ua_at_m25ps
let x = -25
let ic = icpm * 1e6
if const.lock_ps > 999
  if const.prev_i < 0 & ic >= 0
    let const.lock_ps = const.prev_x - const.prev_i * (x - const.prev_x) / (ic - const.prev_i)
  end
end
let const.prev_x = x
let const.prev_i = ic
let x = -10
let td = 187.5e-12 - x * 1e-12
let lo = const.vdd_v - 0.25
let hi = const.vdd_v - 0.05
alter @vd[pulse] = [ $&lo $&hi $&td 25p 25p 100p 250p ]
alter @vdb[pulse] = [ $&hi $&lo $&td 25p 25p 100p 250p ]
tran 0.5p 2n 0 0.5p
meas tran icpm avg i(vct) from=1n to=2n
meas tran isupm avg i(vsup) from=1n to=2n
let i_cp_ua_at_m10ps = icpm * 1e6
print i_cp_ua_at_m10ps
let x = -10
let ic = icpm * 1e6
if const.lock_ps > 999
  if const.prev_i < 0 & ic >= 0
    let const.lock_ps = const.prev_x - const.prev_i * (x - const.prev_x) / (ic - const.prev_i)
  end
end
let const.prev_x = x
let const.prev_i = ic
let const.im10 = ic
let x = 0
let td = 187.5e-12 - x * 1e-12
let lo = const.vdd_v - 0.25
let hi = const.vdd_v - 0.05
alter @vd[pulse] = [ $&lo $&hi $&td 25p 25p 100p 250p ]
alter @vdb[pulse] = [ $&hi $&lo $&td 25p 25p 100p 250p ]
tran 0.5p 2n 0 0.5p
meas tran icpm avg i(vct) from=1n to=2n
meas tran isupm avg i(vsup) from=1n to=2n
let i_cp_ua_at_0ps = icpm * 1e6
print i_cp_ua_at_0ps
let x = 0
let ic = icpm * 1e6
if const.lock_ps > 999
  if const.prev_i < 0 & ic >= 0
    let const.lock_ps = const.prev_x - const.prev_i * (x - const.prev_x) / (ic - const.prev_i)
  end
end
let const.prev_x = x
let const.prev_i = ic
let const.i_total_ma = -isupm * 1e3
let x = 10
let td = 187.5e-12 - x * 1e-12
let lo = const.vdd_v - 0.25
let hi = const.vdd_v - 0.05
alter @vd[pulse] = [ $&lo $&hi $&td 25p 25p 100p 250p ]
alter @vdb[pulse] = [ $&hi $&lo $&td 25p 25p 100p 250p ]
tran 0.5p 2n 0 0.5p
meas tran icpm avg i(vct) from=1n to=2n
meas tran isupm avg i(vsup) from=1n to=2n
let i_cp_ua_at_10ps = icpm * 1e6
print i_cp_ua_at_10ps
let x = 10
let ic = icpm * 1e6
if const.lock_ps > 999
  if const.prev_i < 0 & ic >= 0
    let const.lock_ps = const.prev_x - const.prev_i * (x - const.prev_x) / (ic - const.prev_i)
  end
end
let const.prev_x = x
let const.prev_i = ic
let const.ip10 = ic
let x = 25
let td = 187.5e-12 - x * 1e-12
let lo = const.vdd_v - 0.25
let hi = const.vdd_v - 0.05
alter @vd[pulse] = [ $&lo $&hi $&td 25p 25p 100p 250p ]
alter @vdb[pulse] = [ $&hi $&lo $&td 25p 25p 100p 250p ]
tran 0.5p 2n 0 0.5p
meas tran icpm avg i(vct) from=1n to=2n
meas tran isupm avg i(vsup) from=1n to=2n
let i_cp_ua_at_25ps = icpm * 1e6
print i_cp_ua_at_25ps
let x = 25
let ic = icpm * 1e6
if const.lock_ps > 999
  if const.prev_i < 0 & ic >= 0
    let const.lock_ps = const.prev_x - const.prev_i * (x - const.prev_x) / (ic - const.prev_i)
  end
end
let const.prev_x = x
let const.prev_i = ic
let x = 50
let td = 187.5e-12 - x * 1e-12
let lo = const.vdd_v - 0.25
let hi = const.vdd_v - 0.05
alter @vd[pulse] = [ $&lo $&hi $&td 25p 25p 100p 250p ]
alter @vdb[pulse] = [ $&hi $&lo $&td 25p 25p 100p 250p ]
tran 0.5p 2n 0 0.5p
meas tran icpm avg i(vct) from=1n to=2n
meas tran isupm avg i(vsup) from=1n to=2n
let i_cp_ua_at_50ps = icpm * 1e6
print i_cp_ua_at_50ps
let x = 50
let ic = icpm * 1e6
if const.lock_ps > 999
  if const.prev_i < 0 & ic >= 0
    let const.lock_ps = const.prev_x - const.prev_i * (x - const.prev_x) / (ic - const.prev_i)
  end
end
let const.prev_x = x
let const.prev_i = ic
let x = 62.5
let td = 187.5e-12 - x * 1e-12
let lo = const.vdd_v - 0.25
let hi = const.vdd_v - 0.05
alter @vd[pulse] = [ $&lo $&hi $&td 25p 25p 100p 250p ]
alter @vdb[pulse] = [ $&hi $&lo $&td 25p 25p 100p 250p ]
tran 0.5p 2n 0 0.5p
meas tran icpm avg i(vct) from=1n to=2n
meas tran isupm avg i(vsup) from=1n to=2n
let i_cp_ua_at_62p5ps = icpm * 1e6
print i_cp_ua_at_62p5ps
let x = 62.5
let ic = icpm * 1e6
if const.lock_ps > 999
  if const.prev_i < 0 & ic >= 0
    let const.lock_ps = const.prev_x - const.prev_i * (x - const.prev_x) / (ic - const.prev_i)
  end
end
let const.prev_x = x
let const.prev_i = ic
* gain near lock from the +-10 ps steps
let kpd_ua_per_ps = (const.ip10 - const.im10) / 20
print kpd_ua_per_ps
let lock_ps = const.lock_ps
print lock_ps
let i_total_ma = const.i_total_ma
print i_total_ma
.endc

* latch_trim: one cml_latch with its trim_dac as rx_lane has them: the input threshold by
* bisection (preconditioned decisions), the trim's step and range, and the offset sigma
* from delvtrand on the input and regeneration pairs. lt_lsb is rx_lane's default, copied.
*   python3 -m benches.spice benches/decks/design/latch_trim.sp --corner tt --dir RUNDIR
.option method=gear reltol=1e-4
.param lt_lsb=1.7
VSUP vdd 0 {vdd}
VSB vddb 0 {vdd}
XB nb nbv nbp vddb 0 bias_gen
VCK ck 0 pulse({vdd-0.3} {vdd} 0 25p 25p 100p 250p)
VCKB ckb 0 pulse({vdd} {vdd-0.3} 0 25p 25p 100p 250p)
* data: common mode vdd - 0.15 V, differential v(vt) + v(vpa) x v(vp): vt the test
* input, vp a preconditioning input of sign v(vpa) until 0.45 ns
VT vt 0 dc 0
VPA vpa 0 dc 0
VP vp 0 pulse(1 0 450p 20p 20p 10n 20n)
Bd d 0 V = {vdd-0.15} + 0.5*(v(vt) + v(vpa)*v(vp))
Bdb db 0 V = {vdd-0.15} - 0.5*(v(vt) + v(vpa)*v(vp))
CLP q 0 1f
CLN qb 0 1f
ITR trimp 0 dc 0
VTS ts 0 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
XTD ts t0 t1 t2 t3 t4 trimp trimn nb vddb 0 trim_dac lsb={lt_lsb}
XL d db ck ckb q qb trimp trimn nb vdd 0 cml_latch
.control
op
let vh = v(vdd)
set vhs = "$&vh"
destroy all
* Cases: 0/1 code 0 (s = 0), 2/3 10 uA at trimp, 4/5 +10 mV on ND1, 6/7 on NX1,
* 8/9 code 0 with s = 1, 10/11 code +1, 12/13 code +31; even cases precondition with
* +60 mV, odd with -60 mV.
let thr = vector(14)
let c = 0
while c < 14
  let pre = 0.06
  if c % 2 = 1
    let pre = -0.06
  end
  set pres = "$&pre"
  alter vpa dc=$pres
  if c = 2
    alter itr dc=10u
  end
  if c = 4
    alter itr dc=0
    alter @n.xl.nd1[delvtrand]=0.01
  end
  if c = 6
    alter @n.xl.nd1[delvtrand]=0
    alter @n.xl.nx1[delvtrand]=0.01
  end
  if c = 8
    alter @n.xl.nx1[delvtrand]=0
    alter vts dc=$vhs
  end
  if c = 10
    alter vt0 dc=$vhs
  end
  if c = 12
    alter vt1 dc=$vhs
    alter vt2 dc=$vhs
    alter vt3 dc=$vhs
    alter vt4 dc=$vhs
  end
  let lo = -0.1
  let hi = 0.1
  let k = 0
  while k < 14
    let mid = (lo + hi) / 2
    set mids = "$&mid"
    alter vt dc=$mids
    tran 1p 0.72n 0 1p
    let npt = length(v(q))
    let qf = v(q)[npt - 1] - v(qb)[npt - 1]
    if qf > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let thr[c] = (lo + hi) / 2
  let c = c + 1
end
let thr_mv = 500 * (thr[0] + thr[1])
let hyst_mv = 1000 * (thr[0] - thr[1])
let thr_trim = 0.5 * (thr[2] + thr[3])
let thr_d = 0.5 * (thr[4] + thr[5])
let thr_x = 0.5 * (thr[6] + thr[7])
let thr0 = 0.5 * (thr[0] + thr[1])
let trim_ua_per_mv = 10 / abs(1000 * (thr_trim - thr0))
let tz = 0.5 * (thr[8] + thr[9])
let t1c = 0.5 * (thr[10] + thr[11])
let t31 = 0.5 * (thr[12] + thr[13])
let zero_step_mv = 1000 * abs(tz - thr0)
let trim_code1_mv = 1000 * abs(t1c - thr0)
let trim_lsb_mv = 1000 * abs(t31 - t1c) / 30
let trim_range_mv = 1000 * abs(t31 - thr0)
let s_track = abs(thr_d - thr0) / 0.01
let s_regen = abs(thr_x - thr0) / 0.01
let nfd = @n.xl.nd1[nfin] * @n.xl.nd1[nf]
let nfx = @n.xl.nx1[nfin] * @n.xl.nx1[nf]
let sig_d = s_track * 30 / sqrt(nfd)
let sig_x = s_regen * 30 / sqrt(nfx)
let sigma_latch_mv = sqrt(2 * sig_d * sig_d + 2 * sig_x * sig_x)
let sig_dp = sqrt(2) * sig_d
let sig_xp = sqrt(2) * sig_x
echo "thr_mv = $&thr_mv"
echo "hyst_mv = $&hyst_mv"
echo "trim_ua_per_mv = $&trim_ua_per_mv"
echo "zero_step_mv = $&zero_step_mv"
echo "trim_code1_mv = $&trim_code1_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "s_track = $&s_track"
echo "s_regen = $&s_regen"
echo "sigma_track_pair_mv = $&sig_dp"
echo "sigma_regen_pair_mv = $&sig_xp"
echo "sigma_latch_mv = $&sigma_latch_mv"
.endc

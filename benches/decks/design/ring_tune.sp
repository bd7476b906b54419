* ring_tune: frequency, band steps, fine range, Kvco, swing, start-up and current of the
* ring with the lane's clock loads; each point an operating point and a transient from it.
*   python3 -m benches.spice benches/decks/design/ring_tune.sp --corner tt --dir RUNDIR --parents ring
.param code=16 vc=0.35 v0=0.5 kick=20m
* supply of the ring alone (its current is i_ring); the bias stand-in has its own
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
* nb from bias_gen's nb_vco line, as in rx_lane, on its own supply
Xb nbc nb nbcp vddb 0 bias_gen
* a start for Newton near the balanced point (the ring's outputs, the tune lines)
.nodeset v(nb)=0.42 v(xr.s1p)=0.56 v(xr.s1n)=0.56 v(xr.s2p)=0.56 v(xr.s2n)=0.56
+ v(xr.s3p)=0.56 v(xr.s3n)=0.56 v(xr.s4p)=0.56 v(xr.s4n)=0.56 v(xr.tunep)=0.5 v(xr.tunen)=0.5
Vc vctrl 0 {vc}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 b4 0 {vdd*floor(code/16)}
* 1 Meg from each control to ground: the band and vctrl sources drive gates only, and
* while the solver steps the sources their branches are otherwise left undetermined
Rb0 b0 0 1meg
Rb1 b1 0 1meg
Rb2 b2 0 1meg
Rb3 b3 0 1meg
Rb4 b4 0 1meg
Rvc vctrl 0 1meg
Xr vctrl b0 b1 b2 b3 b4 ip in qp qn vhold nb vdd 0 ring
* lane loads on the buffered clocks: clock mux and selector samplers, ~4 fF a side
Cip ip 0 4f
Cin in 0 4f
Cqp qp 0 4f
Cqn qn 0 4f
* kick: every stage output starts at the common operating point v0 (all four stages
* are alike, so the balanced point has one output level), stage 1's pulled kick apart
.ic v(xr.s1p)={v0+kick/2} v(xr.s1n)={v0-kick/2} v(xr.s2p)={v0} v(xr.s2n)={v0}
+ v(xr.s3p)={v0} v(xr.s3n)={v0} v(xr.s4p)={v0} v(xr.s4n)={v0}
* Newton alone does not converge on this operating point (BSIM-CMG through OSDI); gmin
* stepping gets there but warns of singular matrices on the way, so step the sources;
* rshunt (1e9 ohm on every node, < 1 nA a node) keeps the band switches' gate nodes defined while the
* supplies are low during that stepping
.options method=gear reltol=1e-4 gminsteps=0 rshunt=1e9
.control
set noaskquit
let fl = vector(32)*0
let fm = vector(32)*0
let fh = vector(32)*0
let fk = vector(2)*0
let stv = vector(8)*0
let ovv = vector(2)*0
let stv2 = vector(3)*0
* ---- frequency points: codes with all three vctrl (window 0.15, vdd/2, vdd - 0.15) ----
foreach c 0 8 15 16 17 24 31 1 30
  foreach sel 0 1 2
    alterparam code=$c
    alterparam kick=20m
    reset
    let vddx = @vdd[dc]
    if $sel = 0
      let vcv = 0.15
    end
    if $sel = 1
      let vcv = vddx/2
    end
    if $sel = 2
      let vcv = vddx-0.15
    end
    alter @vc[dc] = vcv
    op
    let v0v = v(xr.s1p)
    alterparam v0 = $&v0v
    reset
    alter @vc[dc] = vcv
    tran 2p 5n
    let ds = v(xr.s1p)-v(xr.s1n)
    let dd = v(ip)-v(in)
    let dq2 = v(qp)-v(qn)
    meas tran smax max ds from=2.5n to=5n
    meas tran smin min ds from=2.5n to=5n
    let stall = 0
    if smax-smin < 0.05
      let stall = 1
      echo "ring_stalled_code$c = 1"
      let ta = 0
      let tb = 1
    else
      meas tran ta when dd=0 td=2.5n rise=1
      meas tran tb when dd=0 td=2.5n rise=4
    end
    let fq = 3/(tb-ta)/1e9*(1-stall)
    if $sel = 0
      let fl[$c] = fq
    end
    if $sel = 1
      let fm[$c] = fq
    end
    if $sel = 2
      let fh[$c] = fq
    end
    let cv = $c
    let cb4 = floor(cv/16)
    let cb3 = floor(cv/8)-2*floor(cv/16)
    let cb2 = floor(cv/4)-2*floor(cv/8)
    let cb1 = floor(cv/2)-2*floor(cv/4)
    let cb0 = cv-2*floor(cv/2)
    let mv = floor(vcv*1000+0.5)
    set bs4 = "$&cb4"
    set bs3 = "$&cb3"
    set bs2 = "$&cb2"
    set bs1 = "$&cb1"
    set bs0 = "$&cb0"
    set smv = "$&mv"
    echo "f_ghz_b{$bs4}{$bs3}{$bs2}{$bs1}{$bs0}_v{$smv} = $&fq"
    if $c = 16 & $sel = 1
      meas tran dmax max dd from=2.5n to=5n
      meas tran dmin min dd from=2.5n to=5n
      meas tran pmax max v(ip) from=2.5n to=5n
      meas tran pmin min v(ip) from=2.5n to=5n
      meas tran rmax max v(xr.s1p) from=2.5n to=5n
      meas tran rmin min v(xr.s1p) from=2.5n to=5n
      meas tran idd avg i(vdd) from=2.5n to=5n
      let swing_v = dmax-dmin
      let swing_side_v = pmax-pmin
      let ring_side_v = rmax-rmin
      let i_ring_ma = -idd*1000
      * I to Q: Q lags I by a quarter period
      meas tran tq when dq2=0 td=2.5n rise=1
      let dq = (tq-ta)*fq*1e9
      let iq_deg = 360*(dq-floor(dq))
      echo "swing_v = $&swing_v"
      echo "swing_side_v = $&swing_side_v"
      echo "ring_side_v = $&ring_side_v"
      echo "i_ring_ma = $&i_ring_ma"
      echo "iq_deg = $&iq_deg"
    end
  end
end
* ---- Kvco at band 10000 around mid vctrl (+-25 mV) ----
foreach s 0 1
  alterparam code=16
  alterparam kick=20m
  reset
  let vddx = @vdd[dc]
  let vcv = vddx/2-0.025+0.05*$s
  alter @vc[dc] = vcv
  op
  let v0v = v(xr.s1p)
  alterparam v0 = $&v0v
  reset
  alter @vc[dc] = vcv
  tran 2p 5n
  let dd = v(ip)-v(in)
  meas tran ta when dd=0 td=2.5n rise=1
  meas tran tb when dd=0 td=2.5n rise=4
  let fk[$s] = 3/(tb-ta)/1e9
end
let kvco_ghz_per_v = (fk[1]-fk[0])/0.05
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
* ---- band steps at mid vctrl (per code; across runs of several codes, the mean) ----
let st1 = 100*(fm[1]/fm[0]-1)
let st2 = 100*((fm[8]/fm[1])^(1/7)-1)
let st3 = 100*((fm[15]/fm[8])^(1/7)-1)
let st4 = 100*(fm[16]/fm[15]-1)
let st5 = 100*(fm[17]/fm[16]-1)
let st6 = 100*((fm[24]/fm[17])^(1/7)-1)
let st7 = 100*((fm[30]/fm[24])^(1/6)-1)
let st8 = 100*(fm[31]/fm[30]-1)
let stv[0] = st1
let stv[1] = st2
let stv[2] = st3
let stv[3] = st4
let stv[4] = st5
let stv[5] = st6
let stv[6] = st7
let stv[7] = st8
let step_pct_max = vecmax(stv)
let step_pct_min = vecmin(stv)
echo "step_pct_b00000_b00001 = $&st1"
echo "step_pct_b01111_b10000 = $&st4"
echo "step_pct_b10000_b10001 = $&st5"
echo "step_pct_b11110_b11111 = $&st8"
echo "step_pct_max = $&step_pct_max"
echo "step_pct_min = $&step_pct_min"
* ---- fine range over the window and overlap of neighbouring bands ----
let fine_lo_pct_b10000 = 100*(fl[16]/fm[16]-1)
let fine_hi_pct_b10000 = 100*(fh[16]/fm[16]-1)
let ov1 = 100*(fh[15]-fl[16])/fm[16]
let ov2 = 100*(fh[16]-fl[17])/fm[16]
let ovv[0] = ov1
let ovv[1] = ov2
let overlap_pct_min = vecmin(ovv)
let fine_lo_pct_b00000 = 100*(fl[0]/fm[0]-1)
let fine_hi_pct_b11111 = 100*(fh[31]/fm[31]-1)
echo "fine_lo_pct_b10000 = $&fine_lo_pct_b10000"
echo "fine_hi_pct_b10000 = $&fine_hi_pct_b10000"
echo "fine_lo_pct_b00000 = $&fine_lo_pct_b00000"
echo "fine_hi_pct_b11111 = $&fine_hi_pct_b11111"
echo "overlap_pct_min = $&overlap_pct_min"
let fmin_ghz = fl[0]
let fmax_ghz = fh[31]
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
* ---- start-up from rest with a 1 mV kick: 10000 at vdd/2, 00000 at 0, 11111 at vdd ----
foreach k 0 1 2
  if $k = 0
    alterparam code=16
  end
  if $k = 1
    alterparam code=0
  end
  if $k = 2
    alterparam code=31
  end
  alterparam kick=1m
  reset
  let vddx = @vdd[dc]
  let vcv = vddx/2
  if $k = 1
    let vcv = 0
  end
  if $k = 2
    let vcv = vddx
  end
  alter @vc[dc] = vcv
  op
  let v0v = v(xr.s1p)
  alterparam v0 = $&v0v
  reset
  alter @vc[dc] = vcv
  tran 2p 12n
  let ds = v(xr.s1p)-v(xr.s1n)
  meas tran fmx max ds from=10n to=12n
  if fmx < 0.05
    echo "ring_stalled_start$k = 1"
    let stv2[$k] = 99
  else
    let thr = 0.8*fmx
    meas tran tst when ds=$&thr rise=1
    let stv2[$k] = tst*1e9
  end
end
let start_ns = stv2[0]
let start_ns_b00000_v000 = stv2[1]
let start_ns_b11111_vdd = stv2[2]
let start_ns_max = vecmax(stv2)
echo "start_ns = $&start_ns"
echo "start_ns_b00000_v000 = $&start_ns_b00000_v000"
echo "start_ns_b11111_vdd = $&start_ns_b11111_vdd"
echo "start_ns_max = $&start_ns_max"
.endc

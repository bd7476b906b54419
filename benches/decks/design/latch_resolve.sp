* latch_resolve: one cml_latch, 4 GHz CML clock, +-10 mV input settled before the
* sampling edge (sign flips every cycle). Prints resolve_ps (ck - ckb crossing 0
* downward to 80 % of the full differential output), swing_v (single-ended swing of q),
* i_latch_ma (mean supply current over 4 whole periods), and the trim sensitivity
* trim_ua_per_mv (uA sunk at trimp that shift the input-referred threshold by 1 mV).
.param vin=10m
.option method=gear reltol=1e-4
VSUP vdd 0 {vdd}
* nb: ideal 50 uA into a diode nmos_lvt nfin=4, as bias_gen makes it
IB vdd nb 50u
NBD nb nb 0 0 nmos_lvt l=20n nfin=4
* clock: each side between vdd and vdd - 0.3 V, 4 GHz, 25 ps edges; ck high 0..125 ps
* (transparent), ck - ckb crosses 0 downward at 137.5 ps + n x 250 ps
VCK ck 0 pulse({vdd-0.3} {vdd} 0 25p 25p 100p 250p)
VCKB ckb 0 pulse({vdd} {vdd-0.3} 0 25p 25p 100p 250p)
* data: common mode vdd - 0.15 V, +-vin/2 a side, sign flips every cycle; it changes at
* 190 ps + n x 250 ps (during hold), so it is settled 170 ps before each sampling edge
VD d 0 pulse({vdd-0.15-vin/2} {vdd-0.15+vin/2} 190p 20p 20p 230p 500p)
VDB db 0 pulse({vdd-0.15+vin/2} {vdd-0.15-vin/2} 190p 20p 20p 230p 500p)
* the next stage's input (latch or xor pair): ~1 fF a side, plus the trim_dac's drain
CLP q 0 1f
CLN qb 0 1f
ITR trimp 0 dc 0
XL d db ck ckb q qb trimp trimn nb vdd 0 cml_latch
.tran 0.5p 2.4n 0 0.5p
.control
run
let qd = v(q) - v(qb)
let ckd = v(ck) - v(ckb)
* sampling edges at 1637.5 ps (d - db < 0 before it) and 1887.5 ps (d - db > 0)
meas tran te1 when ckd=0 fall=1 td=1.55n
meas tran te2 when ckd=0 fall=1 td=1.8n
* full output: largest differential level in each hold phase
meas tran vfn min qd from=1.6375n to=1.7625n
meas tran vfp max qd from=1.8875n to=2.0125n
let vfull = (vfp - vfn) / 2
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
print resolve_ps
echo "resolve_pos_ps = $&r1"
echo "resolve_neg_ps = $&r2"
meas tran qmax max v(q) from=1.4n to=2.4n
meas tran qmin min v(q) from=1.4n to=2.4n
let swing_v = qmax - qmin
print swing_v
echo "vdiff_full_v = $&vfull"
meas tran isup avg i(vsup) from=1.4n to=2.4n
let i_latch_ma = -isup * 1000
print i_latch_ma
* track gain: output 12.5 ps before the sampling edge (clock just leaving its top, no
* regeneration yet) per volt of input; it includes the residue of the previous decision
meas tran vsn find qd at=1.625n
meas tran vsp find qd at=1.875n
let gtrack = (vsp - vsn) / (2 * 10m)
echo "track_gain = $&gtrack"
set gtr = "$&gtrack"
set vs0 = "$&vsn"
* trim: the same run with 10 uA sunk at trimp; the change of the output at the same
* instant, over the track gain, is the input-referred shift of the threshold
alter itr dc=10u
run
let qd2 = v(q) - v(qb)
meas tran vst find qd2 at=1.625n
let shift_mv = -(vst - $vs0) / $gtr * 1000
let trim_ua_per_mv = 10 / shift_mv
print trim_ua_per_mv
.endc

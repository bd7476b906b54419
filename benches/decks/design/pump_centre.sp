* pump_centre: the charge pump's up current (2 Icp, err = 1) against twice its down current
* (Icp, ref = 1) over vctrl, with its bias from bias_gen (nb_cp) and ncp as rx_lane uses it.
* Prints, at vhold (vdd/2, vco_tune's reference): iup_ua, idn_ua, up_dn_mismatch_pct
* (0 % when 2 Icp up is exactly twice Icp down: the detector then locks at the eye centre),
* and the compliance window cp_vlo_v, cp_vhi_v (each steered current within 10 % of its
* value at vdd/2), from DC sweeps of two pumps with static inputs.
*   python3 -m benches.spice benches/decks/design/pump_centre.sp --corner tt --dir RUNDIR
.param cp_n=2
VSUP vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
* pump XU: err = 1 (sources 2 Icp into vu); pump XN: ref = 1 (sinks Icp from vn)
XU vdd 0 0 vdd vu nb_cp vdd 0 chargepump ncp={cp_n}
XN 0 vdd vdd 0 vn nb_cp vdd 0 chargepump ncp={cp_n}
VU vu 0 {vdd/2}
VN vn 0 {vdd/2}
.control
op
let vh = v(vdd) / 2
let iup_ua = i(vu) * 1e6
let idn_ua = -i(vn) * 1e6
let up_dn_mismatch_pct = (iup_ua / (2 * idn_ua) - 1) * 100
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "up_dn_mismatch_pct = $&up_dn_mismatch_pct"
set vddv = "$&v(vdd)"
dc vu 0 $vddv 0.005 vn 0 $vddv 0.005
let iu = i(vu)
let idn = -i(vn)
let n = length(iu)
* the sweep is 2-D; take the diagonal vu = vn
let k = 0
let lo = 1
let hi = 0
let m = floor(sqrt(n))
let mid = floor(m / 2)
let iun = iu[mid * m + mid]
let idnn = idn[mid * m + mid]
while k < m
  let a = iu[k * m + k] / iun - 1
  let b = idn[k * m + k] / idnn - 1
  if abs(a) < 0.1 & abs(b) < 0.1
    if k * 0.005 < lo
      let lo = k * 0.005
    end
    if k * 0.005 > hi
      let hi = k * 0.005
    end
  end
  let k = k + 1
end
echo "cp_vlo_v = $&lo"
echo "cp_vhi_v = $&hi"
.endc
.end

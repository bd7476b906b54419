* pump_centre: the pump's up current against twice its down current over vctrl (bias from
* bias_gen, rx_lane's ncp), its compliance window from a DC sweep, and the charge of its
* steered up and down pulses against current times width.
*   python3 -m benches.spice benches/decks/design/pump_centre.sp --corner tt --dir RUNDIR
.param cp_n=2
VSUP vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
XU vdd 0 0 vdd vu nb_cp vdd 0 chargepump ncp={cp_n}
XN 0 vdd vdd 0 vn nb_cp vdd 0 chargepump ncp={cp_n}
Vs vs 0 {vdd/2}
VU vs vu 0
VN vs vn 0
* XP: err every 1 ns (62.5 ps at half vdd), ref every 1 ns from 500 ps on (125 ps)
XP err errb ref refb vp nb_cp vdd 0 chargepump ncp={cp_n}
VP vp 0 {vdd/2}
VE err 0 pulse(0 {vdd} 200p 15p 15p 47.5p 1n)
VEB errb 0 pulse({vdd} 0 200p 15p 15p 47.5p 1n)
VR ref 0 pulse(0 {vdd} 700p 15p 15p 110p 1n)
VRB refb 0 pulse({vdd} 0 700p 15p 15p 110p 1n)
.control
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd) / 2
let iup = -i(VU)
let idn = i(VN)
let iup_ua = iup * 1e6
let idn_ua = idn * 1e6
let pump_ratio = iup / (2 * idn)
let up_dn_mismatch_pct = (pump_ratio - 1) * 100
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "pump_ratio = $&pump_ratio"
echo "up_dn_mismatch_pct = $&up_dn_mismatch_pct"
set iu0 = "$&iup"
set vhv = "$&vh"
set id0 = "$&idn"
set vddv = "$&v(vdd)"
dc Vs 0 $vddv 0.005
let iu = -i(VU)
let idd = i(VN)
let m = length(iu)
let mid = floor($vhv / 0.005 + 0.5)
let un = iu[mid]
let dnn = idd[mid]
let k = mid
let go = 1
while go > 0
  let go = 0
  if k > 0
    if abs(iu[k - 1] / un - 1) < 0.1 & abs(idd[k - 1] / dnn - 1) < 0.1
      let k = k - 1
      let go = 1
    end
  end
end
let lo = k * 0.005
let k = mid
let go = 1
while go > 0
  let go = 0
  if k < m - 1
    if abs(iu[k + 1] / un - 1) < 0.1 & abs(idd[k + 1] / dnn - 1) < 0.1
      let k = k + 1
      let go = 1
    end
  end
end
let hi = k * 0.005
echo "cp_vlo_v = $&lo"
echo "cp_vhi_v = $&hi"
* pulses: the third period (2 to 3 ns) after the first two have set the switched nodes
tran 0.5p 3n 0 0.5p
let ip = i(VP)
meas tran qup integ ip from=2.05n to=2.5n
meas tran qdn integ ip from=2.55n to=3n
let q_up_pct = (qup / ($iu0 * 62.5p) - 1) * 100
let q_dn_pct = (-qdn / ($id0 * 125p) - 1) * 100
let q_ratio = (qup / 62.5p) / (2 * (-qdn) / 125p)
echo "q_up_pct = $&q_up_pct"
echo "q_dn_pct = $&q_dn_pct"
echo "q_ratio = $&q_ratio"
rusage all
.endc
.end

* comparator_offset: input-referred offset sigma of the comparators after the data latches
* (pd_xor's comparator on input a, one cml2cmos): the threshold from a slow ramp (a DC sweep
* through the high-gain point failed to converge), then +10 mV of delvtrand on each device
* in turn, summed as variances with the law 30 mV / sqrt(nfin nf).
*   python3 -m benches.spice benches/decks/design/comparator_offset.sp --corner tt --dir RUNDIR
.option reltol=1e-5
VDD vdd 0 {vdd}
VDD2 vdd2 0 {vdd}
VCM cm 0 {vdd-0.17}
VD vd 0 pwl(0 -0.1 40n 0.1)
Bap a 0 V = v(cm) + 0.5*v(vd)
Ban ab 0 V = v(cm) - 0.5*v(vd)
* b held: b high, bb low (a full held latch output)
VB b 0 {vdd}
VBB bb 0 {vdd-0.33}
XX a ab b bb y yb vdd 0 pd_xor
XC a ab out vdd2 0 cml2cmos
Cy y 0 1f
Cyb yb 0 1f
Co out 0 1f
.control
tran 20p 40n
let vmid = 0.5 * v(vdd)[0]
set vms = "$&vmid"
meas tran x0 find v(vd) when v(y)=vmid cross=1
meas tran c0 find v(vd) when v(out)=vmid cross=1
let x0m = 1000 * x0
let c0m = 1000 * c0
echo "xor_thr_mv = $&x0m"
echo "c2c_thr_mv = $&c0m"
meas tran ixs find i(vdd) at=20n
meas tran ics find i(vdd2) at=20n
let i_xor_ma = -1000 * ixs
let i_c2c_ma = -1000 * ics
echo "i_xor_ma = $&i_xor_ma"
echo "i_c2c_ma = $&i_c2c_ma"
set x0s = "$&x0"
set c0s = "$&c0"
destroy all
let xsum = 0
foreach dev na1 na2 npa1 npa2 nta nia1n nia1p
  alter @n.xx.{$dev}[delvtrand]=0.01
  tran 20p 40n
  meas tran xk find v(vd) when v(y)=$vms cross=1
  let s = abs(xk - $x0s) / 0.01
  let nfn = @n.xx.{$dev}[nfin] * @n.xx.{$dev}[nf]
  let sd = 1000 * s * 0.03 / sqrt(nfn)
  set sds = "$&sd"
  destroy all
  let xsum = xsum + $sds * $sds
  echo "xs_$dev = $sds"
  alter @n.xx.{$dev}[delvtrand]=0
end
let xs = sqrt(xsum)
echo "xor_sigma_mv = $&xs"
let csum = 0
foreach dev ncn1 ncn2 ncp3 ncp4 ncn5 ncp6 ncn6
  alter @n.xc.{$dev}[delvtrand]=0.01
  tran 20p 40n
  meas tran ck find v(vd) when v(out)=$vms cross=1
  let s = abs(ck - $c0s) / 0.01
  let nfn = @n.xc.{$dev}[nfin] * @n.xc.{$dev}[nf]
  let sd = 1000 * s * 0.03 / sqrt(nfn)
  set sds = "$&sd"
  destroy all
  let csum = csum + $sds * $sds
  echo "cs_$dev = $sds"
  alter @n.xc.{$dev}[delvtrand]=0
end
let cs = sqrt(csum)
echo "c2c_sigma_mv = $&cs"
.endc

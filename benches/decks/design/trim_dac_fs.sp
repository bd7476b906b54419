* trim_dac_fs: one trim_dac's full-scale and code-1 currents, reference current and leakage
* (outputs at vdd - 0.2 V), and the full scale's sigma from delvtrand on each device.
* lsbd: the DAC's lsb parameter as a host sets it (the ctle's value here).
*   python3 -m benches.spice benches/decks/design/trim_dac_fs.sp --corner tt --dir RUNDIR
.param lsbd=4.8
VDD vdd 0 {vdd}
VSB vddb 0 {vdd}
XB nb nbv nbp vddb 0 bias_gen
VOP outp 0 {vdd-0.2}
VON outn 0 {vdd-0.2}
VS s 0 {vdd}
VB0 b0 0 {vdd}
VB1 b1 0 {vdd}
VB2 b2 0 {vdd}
VB3 b3 0 {vdd}
VB4 b4 0 {vdd}
XT s b0 b1 b2 b3 b4 outp outn nb vdd 0 trim_dac lsb={lsbd}
.control
op
let ifs = i(vop)
set ifss = "$&ifs"
let i_fs_ua = 1e6 * ifs
echo "i_fs_ua = $&i_fs_ua"
* headroom of the PMOS mirror's output (vdd - vbl) and of the cells (y)
let vsd_out = v(vdd) - v(xt.vbl)
let vbl_v = v(xt.vbl)
let y_v = v(xt.y)
echo "mirror_out_vsd_v = $&vsd_out"
echo "vbl_v = $&vbl_v"
echo "y_v = $&y_v"
let vh = v(vdd)
set vhs = "$&vh"
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
op
let i_code1_ua = 1e6 * i(vop)
echo "i_code1_ua = $&i_code1_ua"
alter vb0 dc=0
op
let i_ref_ma = -1000 * i(vdd)
let i_leak_ua = 1e6 * i(vop)
echo "i_leak_ua = $&i_leak_ua"
echo "i_ref_ma = $&i_ref_ma"
alter vb0 dc=$vhs
alter vb1 dc=$vhs
alter vb2 dc=$vhs
alter vb3 dc=$vhs
alter vb4 dc=$vhs
destroy all
let vsum = 0
foreach dev nr1 nr2 nrp1 nrp1b nrp2 nrp2b nd1 nd2 nd3 nd4 nc01 nc02 nc03 nc04 nc11 nc12 nc13 nc14 nc21 nc22 nc23 nc24 nc31 nc32 nc33 nc34 nc41 nc42 nc43 nc44 nb0 nb1 nb2 nb3 nb4 nsp
  alter @n.xt.{$dev}[delvtrand]=0.01
  op
  let rel = abs(i(vop) / $ifss - 1) / 0.01
  let nfn = @n.xt.{$dev}[nfin] * @n.xt.{$dev}[nf]
  let sd = 100 * rel * 0.03 / sqrt(nfn)
  set sds = "$&sd"
  destroy all
  let vsum = vsum + $sds * $sds
  echo "fs_$dev = $sds"
  alter @n.xt.{$dev}[delvtrand]=0
end
let fs_sigma_pct = sqrt(vsum)
echo "fs_sigma_pct = $&fs_sigma_pct"
.endc

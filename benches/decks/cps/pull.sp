* cps/pull: selector, detector and pump on ideal I and Q at 4 GHz x (1 + @FOFF@), PRBS7 data
* (@DATA@), vctrl held at vdd/2 (i(VCT) > 0 sourcing), the demultiplexer's clock path on the
* second clk_buf; two more pumps and a bleed give Icp, 2 Icp and the bleed. cps_en: @EN@.
* From power-up (uic): the div2 chain has no static operating point; T0 lets it settle.
.option reltol=1e-3 method=gear
VSUP vdd 0 {vdd}
VSUP2 vdd2 0 {vdd}
VEN cps_en 0 @EN@
Xbias nb_cml nb_vco nb_cp vdd 0 bias_gen
Vip ip 0 sin({vdd-0.15} 0.15 {4e9*(1+@FOFF@)} 0 0 0)
Vin in 0 sin({vdd-0.15} -0.15 {4e9*(1+@FOFF@)} 0 0 0)
Vqp qp 0 sin({vdd-0.15} 0.15 {4e9*(1+@FOFF@)} 0 0 -90)
Vqn qn 0 sin({vdd-0.15} -0.15 {4e9*(1+@FOFF@)} 0 0 -90)
.include @DATA@
* data source behind 100 ohm a side (~0.3 ps with the gates it drives)
Bdp dpx 0 V = vdd - 0.15 + v(dsrc)
Bdn dnx 0 V = vdd - 0.15 - v(dsrc)
Rdp dpx dp 100
Rdn dnx dn 100
Xsel dp dn ip in qp qn rkp rkn cps_en cksel vdd 0 cps_sel
Xmux ip in qp qn cksel mxp mxn vdd 0 clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd 0 clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd 0 clk_buf
Xpd dp dn ckp ckn evp evn odp odn err errb ref refb t1p t1n t2p t2n nb_cml vdd 0 pd
* the demultiplexer's converters on even and odd (its load on the latches' outputs)
Xcev evp evn ev vdd 0 cml2cmos
Xcod odp odn od vdd 0 cml2cmos
* the demultiplexer's clock path: converter, local inverter, the divider chain
Xcck rkp rkn ck4 vdd 0 cml2cmos
Nmp1 ck4b ck4 vdd vdd pmos_lvt l=20n nfin=2
Nmn1 ck4b ck4 0 0 nmos_lvt l=20n nfin=2
Xdv4 ck4 ck4b ck2 ck2b 0 vdd 0 div2
Xdv2 ck2b ck2 ck1 ck1b 0 vdd 0 div2
Xdv1 ck1b ck1 ckw ckwb 0 vdd 0 div2
Xcp err errb ref refb vctrl nb_cp vdd 0 chargepump ncp=2
* the pump's bleed while selection is on (as in rx_lane); the pump nets it in i(VCT)
Xbl cps_en vctrl nb_cp vdd 0 cps_bleed
VCT vctrl 0 {vdd/2}
* a second bleed on its own source at vdd/2: its current alone (VBM)
Xblm cps_en vbm nb_cp vdd2 0 cps_bleed
VBM vbm 0 {vdd/2}
* Icp as built: XN sinks Icp (ref = 1), XU sources 2 Icp (err = 1), both at vdd/2
XU vdd2 0 0 vdd2 vu nb_cp vdd2 0 chargepump ncp=2
XN 0 vdd2 vdd2 0 vn nb_cp vdd2 0 chargepump ncp=2
VU vu 0 {vdd/2}
VN vn 0 {vdd/2}
Bck ckd 0 V = v(ckp) - v(ckn)
Bmx mxd 0 V = v(mxp) - v(mxn)
.control
set wr_singlescale
set wr_vecnames
save v(mxd) v(ckd) v(cksel) v(ckw) vct#branch vn#branch vu#branch vbm#branch
tran 0.5p @TSTOP@ 0 @TMAX@ uic
meas tran ipump avg i(vct) from=@T0@ to=@TSTOP@
meas tran idn avg i(vn) from=@T0@ to=@TSTOP@
meas tran iup avg i(vu) from=@T0@ to=@TSTOP@
meas tran ibl avg i(vbm) from=@T0@ to=@TSTOP@
let ipump_ua = ipump*1e6
let icp_ua = -idn*1e6
let icp_up_ua = iup*1e6/2
let ibleed_ua = -ibl*1e6
print ipump_ua icp_ua icp_up_ua ibleed_ua
linearize v(mxd) v(ckd) v(cksel) v(ckw)
wrdata @NAME@.dat v(mxd) v(ckd) v(cksel) v(ckw)
.endc
.end

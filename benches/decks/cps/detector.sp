* cps/detector: the detector's pump current against the data edge's phase over a whole UI.
* Ideal I and Q -> clk_mux (I) -> two clk_buf; pd drives the pump at @NCP@ units into vctrl
* held at vdd/2 (i(VCT) > 0 sourcing); two more pumps and a bleed give Icp, 2 Icp and the
* bleed. Alternating data whose bit is @SLIP@ longer than the clock's half period slides
* @STEP@ a bit from @XSTART@ to @XEND@ (past both wraps).
.option reltol=1e-3 method=gear
VSUP vdd 0 {vdd}
VSUP2 vdd2 0 {vdd}
Xbias nb_cml nb_vco nb_cp vdd 0 bias_gen
Vip ip 0 sin({vdd-0.15} 0.15 4e9 0 0 0)
Vin in 0 sin({vdd-0.15} -0.15 4e9 0 0 0)
Vqp qp 0 sin({vdd-0.15} 0.15 4e9 0 0 -90)
Vqn qn 0 sin({vdd-0.15} -0.15 4e9 0 0 -90)
Vds dsrc 0 pulse(-0.1 0.1 @TD@ 30p 30p @PW@ @PER@)
Bdp dpx 0 V = vdd - 0.15 + v(dsrc)
Bdn dnx 0 V = vdd - 0.15 - v(dsrc)
Rdp dpx dp 100
Rdn dnx dn 100
Vks cksel 0 0
Xmux ip in qp qn cksel mxp mxn vdd 0 clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd 0 clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd 0 clk_buf
* cps_sel's ckrec front stage (20 fins a side)
Crp rkp 0 2f
Crn rkn 0 2f
Xcck rkp rkn ck4 vdd 0 cml2cmos
Xpd dp dn ckp ckn evp evn odp odn err errb ref refb t1p t1n t2p t2n nb_cml vdd 0 pd
Xcev evp evn ev vdd 0 cml2cmos
Xcod odp odn od vdd 0 cml2cmos
Xcp err errb ref refb vctrl nb_cp vdd 0 chargepump ncp=@NCP@
VCT vctrl 0 {vdd/2}
XU vdd2 0 0 vdd2 vu nb_cp vdd2 0 chargepump ncp=@NCP@
XN 0 vdd2 vdd2 0 vn nb_cp vdd2 0 chargepump ncp=@NCP@
VU vu 0 {vdd/2}
VN vn 0 {vdd/2}
* the pump's bleed (cps_bleed) with selection on, alone on its own source: its current
Xblm vdd2 vbm nb_cp vdd2 0 cps_bleed
VBM vbm 0 {vdd/2}
Bck ckd 0 V = v(ckp) - v(ckn)
Bdd dd 0 V = v(dp) - v(dn)
.control
set wr_singlescale
set wr_vecnames
save v(ckd) v(dd) vct#branch vn#branch vu#branch vbm#branch
tran 0.5p @TSTOP@ 0 @TMAX@
meas tran idn avg i(vn) from=@T0@ to=@TSTOP@
meas tran iup avg i(vu) from=@T0@ to=@TSTOP@
meas tran ibl avg i(vbm) from=@T0@ to=@TSTOP@
let icp_ua = -idn*1e6
let icp_up_ua = iup*1e6/2
let ibleed_ua = -ibl*1e6
print icp_ua icp_up_ua ibleed_ua
let ipump = i(vct)
wrdata @NAME@.dat v(ckd) v(dd) ipump
.endc
.end

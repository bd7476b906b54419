* cps/selector_fit: cps_sel's decisions in its clock loop (cksel drives clk_mux) on ideal I
* and Q at 4 GHz x (1 + @FOFF@), alternating data (@DATA@) with edges spread up to
* +-@SPREAD@ off their grid. From power-up (uic): cps_sel has no operating point with
* cps_en high.
.option reltol=1e-3 method=gear
VSUP vdd 0 {vdd}
VEN cps_en 0 {vdd}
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
XL1 dp dn ckp ckn l1p l1n t1p t1n nb_cml vdd 0 cml_latch
XL2 dp dn ckn ckp l2p l2n t2p t2n nb_cml vdd 0 cml_latch
XL3 l1p l1n ckn ckp evp evn t3p t3n nb_cml vdd 0 cml_latch
XL4 l2p l2n ckp ckn odp odn t4p t4n nb_cml vdd 0 cml_latch
Xcck rkp rkn ck4 vdd 0 cml2cmos
Bck ckd 0 V = v(ckp) - v(ckn)
Bdd dd 0 V = v(dp) - v(dn)
Bvi vi 0 V = v(ip) - v(in)
Bvq vq 0 V = v(qp) - v(qn)
.control
set wr_singlescale
set wr_vecnames
save v(ckd) v(dd) v(vi) v(vq) v(cksel)
tran 0.5p @TSTOP@ 0 @TMAX@ uic
wrdata @NAME@.dat v(ckd) v(dd) v(vi) v(vq) v(cksel)
.endc
.end

* decision (lane): where the latches decide against their clock pins' crossing. pd as rx_lane
* loads it, the clock from ring stages (@AMP_NOTE@) through clk_buf, clk_mux and clk_buf;
* data edges at the lane's slope and level, each pair @STEP@ later against its crossing.
* From 0 V (uic): no reliable operating point; bias and clock settle before @T0@.
.option method=gear reltol=1e-3
Vdd vdd 0 {vdd}
Xbias nb_cml nb_vco nb_cp vdd 0 bias_gen
* the ring's stages 1 (I) and 3 (Q): a side swings v(am) around vdd - v(am) (v(am) = 0.17 V
* gives a stage slew of 2 pi 4 GHz 0.34 V = 8.5 mV/ps; the blocks bench's ring at lock:
* 8.8 mV/ps at tt)
Vam am 0 PWL(@AMP@)
Bs1p s1p 0 V = vdd - v(am) + v(am)*sin(2*pi*4e9*time)
Bs1n s1n 0 V = vdd - v(am) - v(am)*sin(2*pi*4e9*time)
Bs3p s3p 0 V = vdd - v(am) - v(am)*cos(2*pi*4e9*time)
Bs3n s3n 0 V = vdd - v(am) + v(am)*cos(2*pi*4e9*time)
XbI s1p s1n ip in nb_vco vdd 0 clk_buf
XbQ s3p s3n qp qn nb_vco vdd 0 clk_buf
* the selector's clock inputs on I and Q (~4 fF a side, as the ring's notes give them)
Csi1 ip 0 4f
Csi2 in 0 4f
Csq1 qp 0 4f
Csq2 qn 0 4f
Vlo lo 0 0
Xmux ip in qp qn lo mxp mxn vdd 0 clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd 0 clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd 0 clk_buf
* data: differential PWL (V), common mode vdd - 0.15 V as the CTLE's output, each side
* behind 600 ohm: the CTLE's output stage load (ctle_stage), its output resistance
Vds ds 0 PWL(@DATA@)
Bdp dpx 0 V = vdd - 0.15 + 0.5*v(ds)
Bdn dnx 0 V = vdd - 0.15 - 0.5*v(ds)
Rdp dpx dp {600*rscale}
Rdn dnx dn {600*rscale}
Xpd dp dn ckp ckn evp evn odp odn err errb ref refb t1p t1n t2p t2n nb_cml vdd 0 pd
Xte lo lo lo lo lo lo t1p t1n nb_cml vdd 0 trim_dac lsb=@LSB@
Xto lo lo lo lo lo lo t2p t2n nb_cml vdd 0 trim_dac lsb=@LSB@
Xcp err errb ref refb vctrl nb_cp vdd 0 chargepump ncp=@NCP@
Vct vctrl 0 {vdd/2}
* cps_sel's data front stage (NFD1/NFD2, 20 fins a side) with selection off: tail gate at 0
NFD1 sdn dp sds 0 nmos_lvt l=20n nfin=20
NFD2 sdp dn sds 0 nmos_lvt l=20n nfin=20
NFDT sds lo 0 0 nmos_lvt l=20n nfin=4
RSDP vdd sdp {6.8k*rscale}
RSDN vdd sdn {6.8k*rscale}
Cw1 dp 0 {0.15f*wire}
Cw2 dn 0 {0.15f*wire}
* the demultiplexer's input converters
Xcev evp evn ev vdd 0 cml2cmos
Xcod odp odn od vdd 0 cml2cmos
Xcck rkp rkn ck4 vdd 0 cml2cmos
Bck ckd 0 V = v(ckp) - v(ckn)
Bdd dd 0 V = v(dp) - v(dn)
Bl1 l1 0 V = v(xpd.l1p) - v(xpd.l1n)
Bl2 l2 0 V = v(xpd.l2p) - v(xpd.l2n)
.control
set wr_singlescale
set wr_vecnames
save v(ckd) v(dd) v(l1) v(l2)
tran 0.2p @TSTOP@ 0 @TMAX@ uic
wrdata decision.dat v(ckd) v(dd) v(l1) v(l2)
rusage all
.endc
.end

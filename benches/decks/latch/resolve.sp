* latch/resolve: the detector (pd) as the lane loads it (trims at code 0, converters, pump),
* ideal 4 GHz CML clock (L1 samples at 137.5 ps + n 250 ps, L2 at 12.5 ps + n 250 ps), and
* @VIN@ V of data flipping every 250 ps from @TD@, settled 167.5 ps before the sampling edge.
.option method=gear
VSUP vdd 0 {vdd}
Xbias nb nbv nbp vdd 0 bias_gen
VCK ck 0 pulse({vdd-0.3} {vdd} 0 25p 25p 100p 250p)
VCKB ckb 0 pulse({vdd} {vdd-0.3} 0 25p 25p 100p 250p)
VS vs 0 pulse(-1 1 @TD@ 20p 20p 230p 500p)
Bd d 0 V = {vdd-0.15} + 0.5*@VIN@*v(vs)
Bdb db 0 V = {vdd-0.15} - 0.5*@VIN@*v(vs)
Xpd d db ck ckb evp evn odp odn err errb ref refb t1p t1n t2p t2n nb vdd 0 pd
* trims at code 0 (sign 0), as rx_lane's trim DACs after reset
Xt1 0 0 0 0 0 0 t1p t1n nb vdd 0 trim_dac lsb=@LSB@
Xt2 0 0 0 0 0 0 t2p t2n nb vdd 0 trim_dac lsb=@LSB@
Xcev evp evn ev vdd 0 cml2cmos
Xcod odp odn od vdd 0 cml2cmos
Xcp err errb ref refb vctrl nbp vdd 0 chargepump ncp=@NCP@
VCT vctrl 0 {vdd/2}
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(ckb) v(xpd.l1p) v(xpd.l1n) v(xpd.l2p) v(xpd.l2n) v(d) v(db)
tran 0.5p @TSTOP@ 0 1p
linearize v(ck) v(ckb) v(xpd.l1p) v(xpd.l1n) v(xpd.l2p) v(xpd.l2n) v(d) v(db)
wrdata latch.dat v(ck) v(ckb) v(xpd.l1p) v(xpd.l1n) v(xpd.l2p) v(xpd.l2n) v(d) v(db)
rusage all
.endc
.end

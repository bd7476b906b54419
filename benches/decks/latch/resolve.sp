* latch/resolve: the data latches as the lane loads them (Specification, Part 2, row
* latch_resolve). The whole detector (pd: L1 to L4 and both pd_xor) with rx_lane's trim DACs
* on L1's and L2's trim nodes at code 0, the demultiplexer's converters on the even and odd
* bits, and the charge pump on ERR and REF into an ideal vctrl at vdd/2; bias from bias_gen.
* Clock: ideal 4 GHz CML as clk_buf gives the latches, each side between vdd and vdd - 0.3 V,
* 25 ps edges; ck high 0..125 ps, so ck - ckb crosses 0 downward (L1 samples) at
* 137.5 ps + n x 250 ps and upward (L2 samples) at 12.5 ps + n x 250 ps.
* Data: common mode vdd - 0.15 V, @VIN@ V differential, its sign flipping every 250 ps (20 ps
* ramps) from @TD@: with 190 ps the flips end 167.5 ps before each of L1's sampling edges,
* with 65 ps 167.5 ps before each of L2's; the measured latch samples +, -, +, ...
* Largest step 1 ps at ngspice's default reltol: at tt the same figures within 0.02 ps and
* 0.1 mV as 0.5 ps at reltol 1e-4 (resolve 16.94 ps for 16.96; designer's runs of
* 2026-12-21), at 20 CPU-s for both runs instead of 34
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

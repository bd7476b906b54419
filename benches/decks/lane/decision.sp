* decision (lane): where the lane's latches decide against their clock pins' crossing
* (design review P2). The detector pd as rx_lane loads it: latch trims L1 and L2 at code 0
* (trim_dac at lt_lsb), the pump at rx_lane's ncp on err/ref with vctrl held, and the
* demultiplexer's input converters (cml2cmos, the demux's first stage) on evp/evn, odp/odn
* and the second clock buffer. On dp/dn, beside the latches, cps_sel's data front stage
* as rx_lane has it with selection off (20 fins a side, its tail off: the only part of
* the selector on those nets); the rest of the selector and of the demultiplexer loads
* neither the data nor the latches' clock.
* The clock as rx_lane gives it: the ring's stages 1 and 3 (near-sinusoidal at 4 GHz, from
* vdd down, @AMP_NOTE@) -> the ring's output clk_buf (XbI, XbQ) -> clk_mux (cksel = 0, I) ->
* clk_buf (Xcbl, the latches' own buffer) -> ckp/ckn; a second clk_buf (Xcbs) on the same
* mux output, as in rx_lane. Bias from bias_gen. The stages' swing is chosen by the bench
* so that the clock's slope at the latches' pins is the lane's own (a first run of this
* deck steps the swing with the data held).
* Data: a PWL differential source (written by benches/lane.py) behind the CTLE's output
* resistance into dp/dn, its edges at the lane's own slope and level, one edge at each
* clock crossing, each pair of edges @STEP@ later against its crossing than the pair before
* (alternating data, one UI of history before each edge): first L2 sees falling and L1
* rising edges, then, after one crossing without an edge, L1 falling and L2 rising.
* The bench reads each latch's held output a quarter period after its crossing.
* The run starts from 0 V (uic), as the lane does at power-up (the pump's and converters'
* nodes give the netlist no reliable operating point); the bias and the clock path settle
* before the first edge (@T0@).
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

* selector_timing: where cps_sel's swap boundary sits on the latches' clock (the cps bench
* measures the rows): ideal I and Q, 1010 data whose delay ramps across the 45-degree
* boundary and back; `python3 -m benches.cps --timing RUNDIR/sel_timing.dat` prints each swap.
* From power-up (uic): the selector's registers have no unique operating point.
*   python3 -m benches.spice benches/decks/design/selector_timing.sp --corner tt --dir RUNDIR
.option reltol=1e-3 method=gear
Vc vddc 0 {vdd}
Vm vddm 0 {vdd}
Vb vdd 0 {vdd}
Ven cps_en 0 {vdd}
Xbias nb_cml nb_vco nb_cp vdd 0 bias_gen
* ideal CML clocks: I peaks at 62.5 ps + n x 250 ps
Vip ip 0 sin({vdd-0.15} 0.15 4e9 0 0 0)
Vin in 0 sin({vdd-0.15} -0.15 4e9 0 0 0)
Vqp qp 0 sin({vdd-0.15} 0.15 4e9 0 0 -90)
Vqn qn 0 sin({vdd-0.15} -0.15 4e9 0 0 -90)
* data delay in ps (1 V = 1 ps): 87.5 ps for 1.5 ns, up to 121.5 ps at 10 ns, back at 18.5 ns
Vph ph 0 pwl(0 87.5 1.5n 87.5 10n 121.5 18.5n 87.5)
Bdp datap 0 V = vdd - 0.15 + 0.1*tanh(2*sin(2*pi*4e9*(time - v(ph)*1e-12)))
Bdn datan 0 V = vdd - 0.15 - 0.1*tanh(2*sin(2*pi*4e9*(time - v(ph)*1e-12)))
Xsel datap datan ip in qp qn rkp rkn cps_en cksel vddc 0 cps_sel
Xmux ip in qp qn cksel mxp mxn vddm 0 clk_mux
Xcbl mxp mxn ckp ckn nb_cml vdd 0 clk_buf
Xcbs mxp mxn rkp rkn nb_cml vdd 0 clk_buf
* the detector's four latches on ckp/ckn, as in pd (the latches' clock pins)
XL1 datap datan ckp ckn l1p l1n t1p t1n nb_cml vdd 0 cml_latch
XL2 datap datan ckn ckp l2p l2n t2p t2n nb_cml vdd 0 cml_latch
XL3 l1p l1n ckn ckp evp evn t3p t3n nb_cml vdd 0 cml_latch
XL4 l2p l2n ckp ckn odp odn t4p t4n nb_cml vdd 0 cml_latch
* the demultiplexer's clock converter on rkp/rkn
Xcck rkp rkn ck4 vdd 0 cml2cmos
Bck ckd 0 V = v(ckp) - v(ckn)
Bmx mxd 0 V = v(mxp) - v(mxn)
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 18.5n 0 2p uic
meas tran icps avg i(vc) from=1.5n to=18.5n
let i_cps_ma = -icps*1e3
print i_cps_ma
linearize v(ph) v(ckd) v(cksel) v(mxd)
wrdata sel_timing.dat v(ph) v(ckd) v(cksel) v(mxd)
.endc
.end

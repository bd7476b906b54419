* Whole lane at the corner (Specification, Part 2; Architecture, "Benches"): far-end
* victim and aggressor sources (50 ohm per side, 150 fF pads), the coupled channel,
* 100 nF board coupling in each victim leg, the aggressor's receiver end terminated (or
* driven by the near-end aggressor), and rx_lane with band and vctrl from the model,
* selection off, trims at code 0, lf_hold low. The run starts from the initial conditions
* (uic), as at power-up: ring nodes at full swing, the loop filter's capacitors at the
* model's vctrl, vcm and the pads at vcm, the coupling capacitors charged to it; every other
* node starts at 0 V and settles within the 2 ns of idle (the whole netlist has no reliable
* DC operating point: TSPC storage nodes and the selector's comparators at 0 V input).
.include @CHANNEL@
.include @SOURCES@
Vdd vdd 0 {vdd}
Rv1 vsp fvp 50
Rv2 vsn fvn 50
Cv1 fvp 0 150f
Cv2 fvn 0 150f
Ra1 asp fap 50
Ra2 asn fan 50
Ca1 fap 0 150f
Ca2 fan 0 150f
Xch fvp fvn fap fan rvp rvn rap ran 0 stripline
@AGG_RX@
Cc1 rvp padp 100n
Cc2 rvn padn 100n
Xrx padp padn vdd 0 band0 band1 band2 band3 band4
+ ctrim_s ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 etrim_s etrim0 etrim1 etrim2 etrim3 etrim4
+ otrim_s otrim0 otrim1 otrim2 otrim3 otrim4 cal_en cps_en lf_hold
+ d0 d1 d2 d3 d4 d5 d6 d7 clk_word cksel vctrl vcm_ok rx_lane
* The IP's control pins (band, trims, cal_en, cps_en, lf_hold) are driven as the logic
* drives them: each by a CMOS inverter from vdd (design review L7: the aborts named the
* branch currents of the ideal sources that sat straight on lf_hold's and cps_en's gates,
* the sum of gate-charge currents of pass devices whose drain and source cross; driven
* so, each pin is a node held through a driver's conductance, and no branch current of
* a source on gates is left for the solver to converge on).
.subckt ctl_drv in out vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=2
NN out in vss vss nmos_lvt l=20n nfin=2
.ends ctl_drv
@BAND@
Xct vdd ctrim_s vdd 0 ctl_drv
Xc0 vdd ctrim0 vdd 0 ctl_drv
Xc1 vdd ctrim1 vdd 0 ctl_drv
Xc2 vdd ctrim2 vdd 0 ctl_drv
Xc3 vdd ctrim3 vdd 0 ctl_drv
Xc4 vdd ctrim4 vdd 0 ctl_drv
Xet vdd etrim_s vdd 0 ctl_drv
Xe0 vdd etrim0 vdd 0 ctl_drv
Xe1 vdd etrim1 vdd 0 ctl_drv
Xe2 vdd etrim2 vdd 0 ctl_drv
Xe3 vdd etrim3 vdd 0 ctl_drv
Xe4 vdd etrim4 vdd 0 ctl_drv
Xot vdd otrim_s vdd 0 ctl_drv
Xo0 vdd otrim0 vdd 0 ctl_drv
Xo1 vdd otrim1 vdd 0 ctl_drv
Xo2 vdd otrim2 vdd 0 ctl_drv
Xo3 vdd otrim3 vdd 0 ctl_drv
Xo4 vdd otrim4 vdd 0 ctl_drv
Xcal vdd cal_en vdd 0 ctl_drv
Xcps vdd cps_en vdd 0 ctl_drv
Xlfh vdd lf_hold vdd 0 ctl_drv
.ic @IC@
.save v(xrx.dp) v(xrx.dn) v(xrx.ckp) v(xrx.ckn) v(vctrl) i(vdd) v(cksel) v(clk_word)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
* chgtol 1e-15 (ngspice's default 1e-14): with the mended selector the start from power-up
* with the near-end aggressor stopped 4.7 ps in at ff ("Timestep too small"); a tighter
* charge tolerance passes it (design failures)
.option method=gear chgtol=1e-15 @SOLVER@
* Time step (design review L6). The channel's poly(2) E sources are XSPICE 'A' devices in
* ngspice, and with any 'A' device ngspice cuts trtol to 1 for the whole circuit ("Reducing
* trtol to 1 for xspice 'A' devices"): every lane run before this deck ran at trtol 1.
* The channel's generator now writes those sources as linear E sources (no 'A' device);
* `set xtrtol=7` (in .control, before run) stays as a guard and gives ngspice's default
* trtol should an 'A' device return. Compared on 320 bits (same stimulus, netlist, start and
* corner a pair; eye over the recovered-clock edges 120 to the end; CPU-s on a shared host):
*   tt, rx/ of 2026-12-20:
*     trtol 1, 2 ps (before)  213.37 mV 0.8449 UI  24539 points (799 rejected) 85370 iterations 1092 CPU-s
*     trtol 7, 2 ps           213.32 mV 0.8449 UI  23024 points (1 rejected)   81042 iterations  948 CPU-s
*     trtol 7, 4 ps           214.87 mV 0.8403 UI  12729 points (40 rejected)  50370 iterations  595 CPU-s
*   ss, rx/ with a detector change that was not kept (ERR shortened; same netlist a pair):
*     trtol 1, 2 ps (before)  145.01 mV 0.4837 UI  24544 points (802 rejected) 81471 iterations 1050 CPU-s
*     trtol 7, 2 ps           145.27 mV 0.4850 UI  23024 points (1 rejected)   77391 iterations 1214 CPU-s
*     trtol 7, 4 ps           139.07 mV 0.4643 UI  12729 points (40 rejected)  47916 iterations  539 CPU-s
* Compared again on the design as landed at 4827eaf (C1 13.5 pF), 400 bits, every corner,
* trtol 7, eye over edges 250 to the end (117 bits; over 150 to the end in brackets), eight
* runs at once (designer's runs of 2026-12-21):
*     tt  2 ps  219.44 mV 0.848 UI (0.848)  vctrl 349.8 mV  28491 points 100559 iterations
*     tt  4 ps  217.96 mV 0.848 UI (0.840)  vctrl 351.0 mV  15754 points  62605 iterations
*     ss  2 ps  188.95 mV 0.832 UI (0.816)  vctrl 335.1 mV  28491 points  93404 iterations
*     ss  3 ps  188.50 mV 0.824 UI (0.792)  vctrl 335.9 mV  19920 points  71327 iterations
*     ss  4 ps  187.96 mV 0.824 UI (0.776)  vctrl 336.9 mV  15754 points  58653 iterations
*     ff  2 ps  197.52 mV 0.840 UI (0.840)  vctrl 365.3 mV  28492 points 101491 iterations
*     ff  3 ps  197.35 mV 0.840 UI (0.832)  vctrl 365.7 mV  19920 points  76260 iterations
*     ff  4 ps  196.89 mV 0.840 UI (0.832)  vctrl 366.3 mV  15754 points  65199 iterations
* With 4 ps the eye height moves 0.3-0.7 % and the width one 1/125 UI step on settled bits;
* vctrl settles 1.2-1.8 mV higher (the ring runs ~0.3 % slower at the larger step and the
* loop corrects it), and at ss the phase was still moving over edges 150-250, where the
* width read 4.9 % lower. The largest step is 4 ps (36-38 % fewer iterations than 2 ps); the
* whole lane's figures at 4 ps are the signoff run's. With 8 ps the run stopped at 22 ps
* ("Timestep too small").
.tran 1p @TSTOP@ 0 4p uic
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
run
let vd = v(xrx.dp) - v(xrx.dn)
let vck = v(xrx.ckp) - v(xrx.ckn)
let idd = -i(vdd)
wrdata lane.dat vd vck idd v(vctrl) v(cksel) v(clk_word) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
* the solver's own counts (time points, rejected points, iterations) for the cost record
rusage all
.endc
.end

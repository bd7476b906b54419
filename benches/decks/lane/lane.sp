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
+ d0 d1 d2 d3 d4 d5 d6 d7 clk_word cksel vctrl rx_lane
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
.option method=gear @SOLVER@
* 2 ps largest step: the whole lane at tt gave 193 mV and 0.82 UI with 2 ps steps in
* 44 CPU-minutes, and 197 mV and 0.82 UI with 1 ps steps in 70 CPU-minutes
.tran 1p @TSTOP@ 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
let vd = v(xrx.dp) - v(xrx.dn)
let vck = v(xrx.ckp) - v(xrx.ckn)
let idd = -i(vdd)
wrdata lane.dat vd vck idd v(vctrl) v(cksel) v(clk_word) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
* the solver's own counts (time points, rejected points, iterations) for the cost record
rusage all
.endc
.end

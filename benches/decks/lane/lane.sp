* Whole lane at the corner: far-end victim and aggressor sources, the coupled channel, board
* coupling, rx_lane with band and vctrl from the model, cps_en as the bench drives it
* (selection off in the lane bench), trims at code 0.
* From the initial conditions (uic), as at power-up: the whole netlist has no reliable DC
* operating point (TSPC storage nodes, the selector's comparators at 0 V input).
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
* drives them: each by a CMOS inverter from vdd (ideal sources straight on the gates left
* the solver branch currents to converge on, and the run aborted).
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
@CPS@
Xlfh vdd lf_hold vdd 0 ctl_drv
.ic @IC@
.save v(xrx.dp) v(xrx.dn) v(xrx.ckp) v(xrx.ckn) v(vctrl) i(vdd) v(cksel) v(clk_word)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
* chgtol 1e-15 (ngspice's default 1e-14): with the mended selector the start from power-up
* with the near-end aggressor stopped 4.7 ps in at ff ("Timestep too small"); a tighter
* charge tolerance passes it (design failures)
.option method=gear chgtol=1e-15 @SOLVER@
* Time step: largest step 4 ps (8 ps stops with "Timestep too small"). The channel's sources
* are linear E sources, not XSPICE 'A' devices, which would cut trtol to 1 for the whole
* circuit; `set xtrtol=7` below is a guard should one return.
.tran 1p @TSTOP@ 0 4p uic
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
@RUN@
.endc
.end

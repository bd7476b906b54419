* Detector gain for the loop model (Architecture, "Model"): pd (four cml_latch, two
* pd_xor) with rx_lane's latch trims at code 0 and its cml2cmos loads as capacitance,
* into the chargepump at rx_lane's ncp; bias from bias_gen; vctrl held at vhold = vdd/2
* by an ideal source whose current is the pump's output. Ideal CML clock at 4 GHz (each
* side vdd .. vdd - 0.3 V, 25 ps edges) and alternating data (+-0.1 V a side around
* vdd - 0.15 V, 25 ps edges) whose bit time is @SLIP@ longer than the clock's half period,
* so the data edges slide against the clock through the lock point (from @SPAN@ late to
* as much early) in one transient. The bench reads the pump current and both waveforms
* from the wrdata file and takes the mean current over each clock period against that
* period's phase: its slope is the detector's gain, its zero the lock point.
Vdd vdd 0 {vdd}
Xb nb_cml nb_vco nb_cp vdd 0 bias_gen
VCK ck 0 pulse({vdd-0.3} {vdd} 0 25p 25p 100p 250p)
VCKB ckb 0 pulse({vdd} {vdd-0.3} 0 25p 25p 100p 250p)
VD d 0 pulse({vdd-0.25} {vdd-0.05} @TD@ 25p 25p @PW@ @PER@)
VDB db 0 pulse({vdd-0.05} {vdd-0.25} @TD@ 25p 25p @PW@ @PER@)
XPD d db ck ckb evp evn odp odn err errb ref refb t1p t1n t2p t2n nb_cml vdd 0 pd
* rx_lane's latch trims on L1 and L2, at code 0
Xte 0 0 0 0 0 0 t1p t1n nb_cml vdd 0 trim_dac lsb=@LSB@
Xto 0 0 0 0 0 0 t2p t2n nb_cml vdd 0 trim_dac lsb=@LSB@
* even/odd drive a cml2cmos each (~1 fF): 2 fF a side
CEP evp 0 2f
CEN evn 0 2f
COP odp 0 2f
CON odn 0 2f
XCP err errb ref refb vctrl nb_cp vdd 0 chargepump ncp=@NCP@
* vctrl held at mid-window; i(vct) > 0 while the pump sources current into vctrl
VCT vctrl 0 {vdd/2}
.option method=gear
.tran 0.5p @TSTOP@ 0 1p
.control
set wr_singlescale
set wr_vecnames
run
let vd = v(d) - v(db)
let vck = v(ck) - v(ckb)
let icp = i(vct)
wrdata pd_charge.dat vd vck icp
.endc
.end

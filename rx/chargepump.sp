* chargepump: half-rate linear detector's pump, phase error = 2 ERR - REF.
* Ports: err errb ref refb vctrl nb vdd vss
*
* err/errb and ref/refb are CMOS (0 / vdd) from pd_xor. While err = 1 the pump SOURCES
* 2 Icp into vctrl; while ref = 1 it SINKS Icp from vctrl. Sign: the recovered clock late
* against the data widens ERR, the net current is positive, vctrl rises and the ring
* (faster with vctrl up) speeds up. At lock ERR lasts half of REF and the charge nets zero.
*
* Both currents flow all the time and are steered (to vctrl, or dumped to the far rail),
* so the sources never turn off and the 62.5 ps pulses keep their width.
* Icp = ncp x 12.5 uA from nb (nb carries 50 uA in nfin=4); ncp = 3 gives 37.5 uA, the
* nearest step to the 40 uA first cut (ncp 2..6 covers 25..75 uA).
* Compliance window of vctrl (each steered current within 10 % of its value at vdd/2,
* pd_gain bench cp_vlo/cp_vhi): 0.22 to 0.445 V at tt, 0.24 to 0.40 V at ss. The low end
* is set by the down sink, the high end by the up source. vhold ~0.33 V (mid-window).
* Up against 2 x down at vdd/2: +4 % at tt, -7 % at ss (lock at -3.8 ps / +3.4 ps).
* Current: Icp (bias) + 2 Icp (up) + Icp (down) from vdd = 4 Icp = 0.15 mA at ncp = 3.
.subckt chargepump err errb ref refb vctrl nb vdd vss params: ncp=3
* --- bias: ncp fins from nb make Icp into the PMOS diode NPB. slvt 4 fins: Vsg ~0.33 V
* at 37.5 uA, so the up source keeps ~0.3 V of Vsd (lvt 2 fins needed 0.5 V and starved it)
NBN pb nb vss vss nmos_lvt l=20n nfin={ncp}
NPB pb pb vdd vdd pmos_slvt l=20n nfin=4
* --- up: PMOS source 9 fins against the diode's 4 -> 2 Icp at node su. 8 fins gave
* 2 Icp - 6 % (tt) and - 15 % (ss) at mid-window, since the source has only ~0.25 V of Vsd
* against the diode's 0.36 V; the ninth fin splits that error between tt and ss
NPU su pb vdd vdd pmos_slvt l=20n nfin=9
* steering: NSU1 to vctrl while errb is low (err = 1), NSU2 dumps to vss while err is low;
* slvt 8 fins so the on switch drops ~0.05 V at 75 uA and the source stays saturated
NSU1 vctrl errb su vdd pmos_slvt l=20n nfin=8
NSU2 vss err su vdd pmos_slvt l=20n nfin=8
* --- down: NMOS sink ncp fins from nb -> Icp at node sd
NDN sd nb vss vss nmos_lvt l=20n nfin={ncp}
* steering: NSD1 from vctrl while ref = 1, NSD2 from vdd while refb = 1; slvt 4 fins drop
* ~0.05 V at 37.5 uA, leaving the sink ~0.3 V at mid-window
NSD1 vctrl ref sd vss nmos_slvt l=20n nfin=4
NSD2 vdd refb sd vss nmos_slvt l=20n nfin=4
* wire load on every net
CW1 err vss {0.15f*wire}
CW2 errb vss {0.15f*wire}
CW3 ref vss {0.15f*wire}
CW4 refb vss {0.15f*wire}
CW5 vctrl vss {0.15f*wire}
CW6 nb vss {0.15f*wire}
CW7 vdd vss {0.15f*wire}
CW8 pb vss {0.15f*wire}
CW9 su vss {0.15f*wire}
CW10 sd vss {0.15f*wire}
.ends chargepump

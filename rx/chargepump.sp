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
* Icp = ncp x 12.5 uA from nb (nb carries 50 uA in nfin=4); rx_lane uses ncp = 2, Icp = 25 uA
* (its reason is in rx_lane). ncp 2..6 covers 25..75 uA; the up source is sized for ncp = 2.
* Figures at ncp = 2 with nb from bias_gen (pump_centre deck, designer's runs of
* 2026-12-20 at tt / ss / ff):
*   up (2 Icp) against twice down (Icp) at vhold = vdd/2: -0.2 / -0.7 / +0.8 %
*   (was +11.5 / +10.6 / +12.8 % with the 9-fin up source, sized for ncp = 3: review L4)
*   compliance window of vctrl (each steered current within 10 % of its value at vdd/2):
*   0.21-0.465 V / 0.215-0.425 V / 0.22-0.49 V. The low end is set by the down sink, the
*   high end by the up source. vhold = vdd/2 (vco_tune's reference) sits inside it.
* Current: Icp (bias) + 2 Icp (up) + Icp (down) from vdd = 4 Icp = 0.1 mA at ncp = 2.
.subckt chargepump err errb ref refb vctrl nb vdd vss params: ncp=2
* --- bias: ncp fins from nb make Icp into the PMOS diode NPB. slvt 4 fins: Vsg ~0.33 V
* at 37.5 uA (ncp = 3, where it was sized; less at ncp = 2's 25 uA), so the up source keeps
* ~0.3 V of Vsd (lvt 2 fins needed 0.5 V and starved it)
NBN pb nb vss vss nmos_lvt l=20n nfin={ncp}
NPB pb pb vdd vdd pmos_slvt l=20n nfin=4
* --- up: PMOS source 8 fins against the diode's 4 -> 2 Icp at node su. At ncp = 2 the
* diode's Vsg and the source's Vsd are close, so the plain 2:1 ratio holds within 1 % over
* the corners (9 fins, chosen for ncp = 3 where the source had less Vsd, gave +11.5 %)
NPU su pb vdd vdd pmos_slvt l=20n nfin=8
* steering: NSU1 to vctrl while errb is low (err = 1), NSU2 dumps to vss while err is low;
* slvt 8 fins so the on switch drops ~0.05 V at 75 uA and the source stays saturated
NSU1 vctrl errb su vdd pmos_slvt l=20n nfin=8
NSU2 vss err su vdd pmos_slvt l=20n nfin=8
* --- down: NMOS sink ncp fins from nb -> Icp at node sd
NDN sd nb vss vss nmos_lvt l=20n nfin={ncp}
* steering: NSD1 from vctrl while ref = 1, NSD2 from vdd while refb = 1; slvt 4 fins drop
* ~0.05 V at 37.5 uA (sized at ncp = 3; less at ncp = 2), leaving the sink ~0.3 V at mid-window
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

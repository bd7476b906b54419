* delvtrand_check: does BSIM-CMG through OSDI take delvtrand on the instance line and move
* the threshold by it? One-fin devices with delvtrand 0 and @DVT@ V; the gate shift at the
* reference's current at |Vgs| = 0.35 V (expect @DVT@ V x 1000 mV).
VSUP vdd 0 {vdd}
VG g 0 0
* pmos gate: vdd - v(g), so both types see |Vgs| = v(g)
EGP gp 0 vdd g 1
NN0 vdd g 0 0 nmos_lvt l=20n nfin=1
NN1 vdd g 0 0 nmos_lvt l=20n nfin=1 delvtrand=@DVT@
* PMOS: drains at vss through their own sources so their currents read separately
VPD0 pd0 0 0
VPD1 pd1 0 0
NP0 pd0 gp vdd vdd pmos_lvt l=20n nfin=1
NP1 pd1 gp vdd vdd pmos_lvt l=20n nfin=1 delvtrand=@DVT@
VN0 vdd nd0 0
VN1 vdd nd1 0
NM0 nd0 g 0 0 nmos_lvt l=20n nfin=1
NM1 nd1 g 0 0 nmos_lvt l=20n nfin=1 delvtrand=@DVT@
.control
dc vg 0.1 0.6 0.0005
let in0 = i(vn0)
let in1 = i(vn1)
let ip0 = i(vpd0)
let ip1 = i(vpd1)
meas dc iref_n find in0 at=0.35
meas dc iref_p find ip0 at=0.35
meas dc vg_n when in1=iref_n
meas dc vg_p when ip1=iref_p
let dvt_nmos_mv = (vg_n - 0.35) * 1000
let dvt_pmos_mv = (vg_p - 0.35) * 1000
print dvt_nmos_mv dvt_pmos_mv
.endc

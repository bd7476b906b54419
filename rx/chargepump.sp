* chargepump: steered-current pump for the half-rate detector; sources 2 Icp on err, sinks
* (dnfin / (32 ncp)) Icp on ref. Icp = ncp x 12.5 uA from nb; sized for ncp = 2. dnfin = 77
* sets the design ratio up / (2 down) = 0.831, so the lock lands at the eye's centre; to
* retune it, change dnfin alone (64 gives 1.000). The mirrors are long series stacks for matching.
.subckt chargepump err errb ref refb vctrl nb vdd vss params: ncp=2 dnfin=77
* --- bias: NBN (32 in series of 32 ncp fins, gates on nb) makes Icp into the PMOS diode
* NPB (24 in series of 48 ncp fins), whose Vsg puts pb near sd: both NMOS stacks see one Vds
NBN1 pb nb bn1 vss nmos_lvt l=20n nfin={32*ncp}
NBN2 bn1 nb bn2 vss nmos_lvt l=20n nfin={32*ncp}
NBN3 bn2 nb bn3 vss nmos_lvt l=20n nfin={32*ncp}
NBN4 bn3 nb bn4 vss nmos_lvt l=20n nfin={32*ncp}
NBN5 bn4 nb bn5 vss nmos_lvt l=20n nfin={32*ncp}
NBN6 bn5 nb bn6 vss nmos_lvt l=20n nfin={32*ncp}
NBN7 bn6 nb bn7 vss nmos_lvt l=20n nfin={32*ncp}
NBN8 bn7 nb bn8 vss nmos_lvt l=20n nfin={32*ncp}
NBN9 bn8 nb bn9 vss nmos_lvt l=20n nfin={32*ncp}
NBN10 bn9 nb bn10 vss nmos_lvt l=20n nfin={32*ncp}
NBN11 bn10 nb bn11 vss nmos_lvt l=20n nfin={32*ncp}
NBN12 bn11 nb bn12 vss nmos_lvt l=20n nfin={32*ncp}
NBN13 bn12 nb bn13 vss nmos_lvt l=20n nfin={32*ncp}
NBN14 bn13 nb bn14 vss nmos_lvt l=20n nfin={32*ncp}
NBN15 bn14 nb bn15 vss nmos_lvt l=20n nfin={32*ncp}
NBN16 bn15 nb bn16 vss nmos_lvt l=20n nfin={32*ncp}
NBN17 bn16 nb bn17 vss nmos_lvt l=20n nfin={32*ncp}
NBN18 bn17 nb bn18 vss nmos_lvt l=20n nfin={32*ncp}
NBN19 bn18 nb bn19 vss nmos_lvt l=20n nfin={32*ncp}
NBN20 bn19 nb bn20 vss nmos_lvt l=20n nfin={32*ncp}
NBN21 bn20 nb bn21 vss nmos_lvt l=20n nfin={32*ncp}
NBN22 bn21 nb bn22 vss nmos_lvt l=20n nfin={32*ncp}
NBN23 bn22 nb bn23 vss nmos_lvt l=20n nfin={32*ncp}
NBN24 bn23 nb bn24 vss nmos_lvt l=20n nfin={32*ncp}
NBN25 bn24 nb bn25 vss nmos_lvt l=20n nfin={32*ncp}
NBN26 bn25 nb bn26 vss nmos_lvt l=20n nfin={32*ncp}
NBN27 bn26 nb bn27 vss nmos_lvt l=20n nfin={32*ncp}
NBN28 bn27 nb bn28 vss nmos_lvt l=20n nfin={32*ncp}
NBN29 bn28 nb bn29 vss nmos_lvt l=20n nfin={32*ncp}
NBN30 bn29 nb bn30 vss nmos_lvt l=20n nfin={32*ncp}
NBN31 bn30 nb bn31 vss nmos_lvt l=20n nfin={32*ncp}
NBN32 bn31 nb vss vss nmos_lvt l=20n nfin={32*ncp}
NPB1 pb1 pb vdd vdd pmos_slvt l=20n nfin={48*ncp}
NPB2 pb2 pb pb1 vdd pmos_slvt l=20n nfin={48*ncp}
NPB3 pb3 pb pb2 vdd pmos_slvt l=20n nfin={48*ncp}
NPB4 pb4 pb pb3 vdd pmos_slvt l=20n nfin={48*ncp}
NPB5 pb5 pb pb4 vdd pmos_slvt l=20n nfin={48*ncp}
NPB6 pb6 pb pb5 vdd pmos_slvt l=20n nfin={48*ncp}
NPB7 pb7 pb pb6 vdd pmos_slvt l=20n nfin={48*ncp}
NPB8 pb8 pb pb7 vdd pmos_slvt l=20n nfin={48*ncp}
NPB9 pb9 pb pb8 vdd pmos_slvt l=20n nfin={48*ncp}
NPB10 pb10 pb pb9 vdd pmos_slvt l=20n nfin={48*ncp}
NPB11 pb11 pb pb10 vdd pmos_slvt l=20n nfin={48*ncp}
NPB12 pb12 pb pb11 vdd pmos_slvt l=20n nfin={48*ncp}
NPB13 pb13 pb pb12 vdd pmos_slvt l=20n nfin={48*ncp}
NPB14 pb14 pb pb13 vdd pmos_slvt l=20n nfin={48*ncp}
NPB15 pb15 pb pb14 vdd pmos_slvt l=20n nfin={48*ncp}
NPB16 pb16 pb pb15 vdd pmos_slvt l=20n nfin={48*ncp}
NPB17 pb17 pb pb16 vdd pmos_slvt l=20n nfin={48*ncp}
NPB18 pb18 pb pb17 vdd pmos_slvt l=20n nfin={48*ncp}
NPB19 pb19 pb pb18 vdd pmos_slvt l=20n nfin={48*ncp}
NPB20 pb20 pb pb19 vdd pmos_slvt l=20n nfin={48*ncp}
NPB21 pb21 pb pb20 vdd pmos_slvt l=20n nfin={48*ncp}
NPB22 pb22 pb pb21 vdd pmos_slvt l=20n nfin={48*ncp}
NPB23 pb23 pb pb22 vdd pmos_slvt l=20n nfin={48*ncp}
NPB24 pb pb pb23 vdd pmos_slvt l=20n nfin={48*ncp}
* --- up: PMOS source NPU, 24 in series of 96 ncp fins: twice NPB's width -> 2 Icp at su
NPU1 pu1 pb vdd vdd pmos_slvt l=20n nfin={96*ncp}
NPU2 pu2 pb pu1 vdd pmos_slvt l=20n nfin={96*ncp}
NPU3 pu3 pb pu2 vdd pmos_slvt l=20n nfin={96*ncp}
NPU4 pu4 pb pu3 vdd pmos_slvt l=20n nfin={96*ncp}
NPU5 pu5 pb pu4 vdd pmos_slvt l=20n nfin={96*ncp}
NPU6 pu6 pb pu5 vdd pmos_slvt l=20n nfin={96*ncp}
NPU7 pu7 pb pu6 vdd pmos_slvt l=20n nfin={96*ncp}
NPU8 pu8 pb pu7 vdd pmos_slvt l=20n nfin={96*ncp}
NPU9 pu9 pb pu8 vdd pmos_slvt l=20n nfin={96*ncp}
NPU10 pu10 pb pu9 vdd pmos_slvt l=20n nfin={96*ncp}
NPU11 pu11 pb pu10 vdd pmos_slvt l=20n nfin={96*ncp}
NPU12 pu12 pb pu11 vdd pmos_slvt l=20n nfin={96*ncp}
NPU13 pu13 pb pu12 vdd pmos_slvt l=20n nfin={96*ncp}
NPU14 pu14 pb pu13 vdd pmos_slvt l=20n nfin={96*ncp}
NPU15 pu15 pb pu14 vdd pmos_slvt l=20n nfin={96*ncp}
NPU16 pu16 pb pu15 vdd pmos_slvt l=20n nfin={96*ncp}
NPU17 pu17 pb pu16 vdd pmos_slvt l=20n nfin={96*ncp}
NPU18 pu18 pb pu17 vdd pmos_slvt l=20n nfin={96*ncp}
NPU19 pu19 pb pu18 vdd pmos_slvt l=20n nfin={96*ncp}
NPU20 pu20 pb pu19 vdd pmos_slvt l=20n nfin={96*ncp}
NPU21 pu21 pb pu20 vdd pmos_slvt l=20n nfin={96*ncp}
NPU22 pu22 pb pu21 vdd pmos_slvt l=20n nfin={96*ncp}
NPU23 pu23 pb pu22 vdd pmos_slvt l=20n nfin={96*ncp}
NPU24 su pb pu23 vdd pmos_slvt l=20n nfin={96*ncp}
* steering: NSU1 slvt 8 fins to vctrl (~0.03 V drop, source saturated); NSU2 3 fins dumps to
* vss, holding su near where NSU1 holds it, so the stack's drain swings little at each edge
NSU1 vctrl errb su vdd pmos_slvt l=20n nfin=8
NSU2 vss err su vdd pmos_slvt l=20n nfin=3
* --- down: NMOS sink NDN, 32 in series of dnfin fins on nb: dnfin / (32 ncp) Icp at sd
NDN1 sd nb dn1 vss nmos_lvt l=20n nfin={dnfin}
NDN2 dn1 nb dn2 vss nmos_lvt l=20n nfin={dnfin}
NDN3 dn2 nb dn3 vss nmos_lvt l=20n nfin={dnfin}
NDN4 dn3 nb dn4 vss nmos_lvt l=20n nfin={dnfin}
NDN5 dn4 nb dn5 vss nmos_lvt l=20n nfin={dnfin}
NDN6 dn5 nb dn6 vss nmos_lvt l=20n nfin={dnfin}
NDN7 dn6 nb dn7 vss nmos_lvt l=20n nfin={dnfin}
NDN8 dn7 nb dn8 vss nmos_lvt l=20n nfin={dnfin}
NDN9 dn8 nb dn9 vss nmos_lvt l=20n nfin={dnfin}
NDN10 dn9 nb dn10 vss nmos_lvt l=20n nfin={dnfin}
NDN11 dn10 nb dn11 vss nmos_lvt l=20n nfin={dnfin}
NDN12 dn11 nb dn12 vss nmos_lvt l=20n nfin={dnfin}
NDN13 dn12 nb dn13 vss nmos_lvt l=20n nfin={dnfin}
NDN14 dn13 nb dn14 vss nmos_lvt l=20n nfin={dnfin}
NDN15 dn14 nb dn15 vss nmos_lvt l=20n nfin={dnfin}
NDN16 dn15 nb dn16 vss nmos_lvt l=20n nfin={dnfin}
NDN17 dn16 nb dn17 vss nmos_lvt l=20n nfin={dnfin}
NDN18 dn17 nb dn18 vss nmos_lvt l=20n nfin={dnfin}
NDN19 dn18 nb dn19 vss nmos_lvt l=20n nfin={dnfin}
NDN20 dn19 nb dn20 vss nmos_lvt l=20n nfin={dnfin}
NDN21 dn20 nb dn21 vss nmos_lvt l=20n nfin={dnfin}
NDN22 dn21 nb dn22 vss nmos_lvt l=20n nfin={dnfin}
NDN23 dn22 nb dn23 vss nmos_lvt l=20n nfin={dnfin}
NDN24 dn23 nb dn24 vss nmos_lvt l=20n nfin={dnfin}
NDN25 dn24 nb dn25 vss nmos_lvt l=20n nfin={dnfin}
NDN26 dn25 nb dn26 vss nmos_lvt l=20n nfin={dnfin}
NDN27 dn26 nb dn27 vss nmos_lvt l=20n nfin={dnfin}
NDN28 dn27 nb dn28 vss nmos_lvt l=20n nfin={dnfin}
NDN29 dn28 nb dn29 vss nmos_lvt l=20n nfin={dnfin}
NDN30 dn29 nb dn30 vss nmos_lvt l=20n nfin={dnfin}
NDN31 dn30 nb dn31 vss nmos_lvt l=20n nfin={dnfin}
NDN32 dn31 nb vss vss nmos_lvt l=20n nfin={dnfin}
* steering: NSD1 slvt 4 fins from vctrl (~0.06 V drop); NSD2 2 fins dumps from vdd, holding sd
* near where NSD1 holds it, so the sink's drain loses little of a down pulse's charge
NSD1 vctrl ref sd vss nmos_slvt l=20n nfin=4
NSD2 vdd refb sd vss nmos_slvt l=20n nfin=2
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
* the stacks' inner nodes
CWbn1 bn1 vss {0.15f*wire}
CWbn2 bn2 vss {0.15f*wire}
CWbn3 bn3 vss {0.15f*wire}
CWbn4 bn4 vss {0.15f*wire}
CWbn5 bn5 vss {0.15f*wire}
CWbn6 bn6 vss {0.15f*wire}
CWbn7 bn7 vss {0.15f*wire}
CWbn8 bn8 vss {0.15f*wire}
CWbn9 bn9 vss {0.15f*wire}
CWbn10 bn10 vss {0.15f*wire}
CWbn11 bn11 vss {0.15f*wire}
CWbn12 bn12 vss {0.15f*wire}
CWbn13 bn13 vss {0.15f*wire}
CWbn14 bn14 vss {0.15f*wire}
CWbn15 bn15 vss {0.15f*wire}
CWbn16 bn16 vss {0.15f*wire}
CWbn17 bn17 vss {0.15f*wire}
CWbn18 bn18 vss {0.15f*wire}
CWbn19 bn19 vss {0.15f*wire}
CWbn20 bn20 vss {0.15f*wire}
CWbn21 bn21 vss {0.15f*wire}
CWbn22 bn22 vss {0.15f*wire}
CWbn23 bn23 vss {0.15f*wire}
CWbn24 bn24 vss {0.15f*wire}
CWbn25 bn25 vss {0.15f*wire}
CWbn26 bn26 vss {0.15f*wire}
CWbn27 bn27 vss {0.15f*wire}
CWbn28 bn28 vss {0.15f*wire}
CWbn29 bn29 vss {0.15f*wire}
CWbn30 bn30 vss {0.15f*wire}
CWbn31 bn31 vss {0.15f*wire}
CWpb1 pb1 vss {0.15f*wire}
CWpb2 pb2 vss {0.15f*wire}
CWpb3 pb3 vss {0.15f*wire}
CWpb4 pb4 vss {0.15f*wire}
CWpb5 pb5 vss {0.15f*wire}
CWpb6 pb6 vss {0.15f*wire}
CWpb7 pb7 vss {0.15f*wire}
CWpb8 pb8 vss {0.15f*wire}
CWpb9 pb9 vss {0.15f*wire}
CWpb10 pb10 vss {0.15f*wire}
CWpb11 pb11 vss {0.15f*wire}
CWpb12 pb12 vss {0.15f*wire}
CWpb13 pb13 vss {0.15f*wire}
CWpb14 pb14 vss {0.15f*wire}
CWpb15 pb15 vss {0.15f*wire}
CWpb16 pb16 vss {0.15f*wire}
CWpb17 pb17 vss {0.15f*wire}
CWpb18 pb18 vss {0.15f*wire}
CWpb19 pb19 vss {0.15f*wire}
CWpb20 pb20 vss {0.15f*wire}
CWpb21 pb21 vss {0.15f*wire}
CWpb22 pb22 vss {0.15f*wire}
CWpb23 pb23 vss {0.15f*wire}
CWpu1 pu1 vss {0.15f*wire}
CWpu2 pu2 vss {0.15f*wire}
CWpu3 pu3 vss {0.15f*wire}
CWpu4 pu4 vss {0.15f*wire}
CWpu5 pu5 vss {0.15f*wire}
CWpu6 pu6 vss {0.15f*wire}
CWpu7 pu7 vss {0.15f*wire}
CWpu8 pu8 vss {0.15f*wire}
CWpu9 pu9 vss {0.15f*wire}
CWpu10 pu10 vss {0.15f*wire}
CWpu11 pu11 vss {0.15f*wire}
CWpu12 pu12 vss {0.15f*wire}
CWpu13 pu13 vss {0.15f*wire}
CWpu14 pu14 vss {0.15f*wire}
CWpu15 pu15 vss {0.15f*wire}
CWpu16 pu16 vss {0.15f*wire}
CWpu17 pu17 vss {0.15f*wire}
CWpu18 pu18 vss {0.15f*wire}
CWpu19 pu19 vss {0.15f*wire}
CWpu20 pu20 vss {0.15f*wire}
CWpu21 pu21 vss {0.15f*wire}
CWpu22 pu22 vss {0.15f*wire}
CWpu23 pu23 vss {0.15f*wire}
CWdn1 dn1 vss {0.15f*wire}
CWdn2 dn2 vss {0.15f*wire}
CWdn3 dn3 vss {0.15f*wire}
CWdn4 dn4 vss {0.15f*wire}
CWdn5 dn5 vss {0.15f*wire}
CWdn6 dn6 vss {0.15f*wire}
CWdn7 dn7 vss {0.15f*wire}
CWdn8 dn8 vss {0.15f*wire}
CWdn9 dn9 vss {0.15f*wire}
CWdn10 dn10 vss {0.15f*wire}
CWdn11 dn11 vss {0.15f*wire}
CWdn12 dn12 vss {0.15f*wire}
CWdn13 dn13 vss {0.15f*wire}
CWdn14 dn14 vss {0.15f*wire}
CWdn15 dn15 vss {0.15f*wire}
CWdn16 dn16 vss {0.15f*wire}
CWdn17 dn17 vss {0.15f*wire}
CWdn18 dn18 vss {0.15f*wire}
CWdn19 dn19 vss {0.15f*wire}
CWdn20 dn20 vss {0.15f*wire}
CWdn21 dn21 vss {0.15f*wire}
CWdn22 dn22 vss {0.15f*wire}
CWdn23 dn23 vss {0.15f*wire}
CWdn24 dn24 vss {0.15f*wire}
CWdn25 dn25 vss {0.15f*wire}
CWdn26 dn26 vss {0.15f*wire}
CWdn27 dn27 vss {0.15f*wire}
CWdn28 dn28 vss {0.15f*wire}
CWdn29 dn29 vss {0.15f*wire}
CWdn30 dn30 vss {0.15f*wire}
CWdn31 dn31 vss {0.15f*wire}
.ends chargepump

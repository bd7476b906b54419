* chargepump: half-rate linear detector's pump, phase error = 2 ERR - REF.
* Ports: err errb ref refb vctrl nb vdd vss
*
* err/errb and ref/refb are CMOS (0 / vdd) from pd_xor. While err = 1 the pump SOURCES
* 2 Icp into vctrl; while ref = 1 it SINKS Idn = (dnfin / (32 ncp)) Icp from vctrl. Sign:
* the recovered clock late against the data widens ERR, the net current is positive, vctrl
* rises and the ring (faster with vctrl up) speeds up.
*
* Design ratio up / (2 down) = 32 ncp / dnfin = 64 / 77 = 0.831 at ncp = 2 (design review
* P2). The lock balances 2 Icp t_ERR against Idn UI, so ERR nets zero at
* t_ERR = (UI/2)(Idn / Icp): the lock moves later by about the latches' lead (~10 ps at
* tt, ~11 ps at ss), and the decision lands near the eye's centre. 77 interpolates the two
* ratios measured in the lane: at 0.865 (74) the lane decided 1.8 / 4.6 ps before the eye's
* centre at tt / ss, at 0.810 (79) 3.6 / 0.6 / 4.3 ps after it at tt / ss / ff, about
* 1.1 ps a fin of dnfin. The down current is raised rather than the up current lowered,
* since the detector's gain follows the up current and the loop's damping at ss is only
* 1.05. To retune the ratio, change dnfin alone (fins of each of the down stack's 32
* devices; 64 gives 1.000).
*
* Both currents flow all the time and are steered (to vctrl, or dumped to the far rail),
* so the sources never turn off and the 62.5 ps pulses keep their width.
* Icp = ncp x 12.5 uA from nb (nb carries 12.5 uA a fin in bias_gen's 4-fin diode);
* rx_lane uses ncp = 2, Icp = 25 uA (its reason is in rx_lane). The PMOS source, the dump
* switches and dnfin are sized for ncp = 2.
*
* Matching (design review P1): the ratio rests on four mirror devices, NBN against NDN
* (both off nb; bias_gen's diode is common to both and drops out) and NPU against NPB.
* Each is a series stack: a device of a stack draws its own offset, so k devices of m fins
* in series average over about k x m fins. All gates of a stack are common, so it is one
* long device (k x 20 nm), saturated from Vds ~ Vov like one. At nb's Vgs (0.42 V at tt) a
* 1-fin column of k in series carries 12.4 / k uA, at gm/Id 9.2 / 8.0 / 9.9 per V at tt /
* ss / ff; the PMOS stacks run at 6.25 uA per fin-column, Vsg ~0.33 V at tt (designer's
* characterisation of stacks of 1 to 64 devices). The drain-end devices weigh most (a
* uniform stack of 32 gives 0.72 % of current sigma where equal weights would give 0.60 %).
* At dnfin = 74: over the 64 seeds (latch bench, pump_ratio, every device of bias_gen, chargepump and
* cps_bleed drawn) up / (2 down) has sigma 1.12 / 1.01 / 1.16 % at tt / ss / ff, worst
* -4.0 / -3.3 / -4.1 %; the 2 / 4 / 8-fin minimum-length mirrors that were here gave
* sigma 26 %, -51 to +81 % (design review P1).
* At dnfin = 74: compliance window (each steered current within 10 % of its value at vhold): 0.19-0.51 /
* 0.21-0.44 / 0.19-0.555 V (was 0.21-0.465 / 0.215-0.425 / 0.22-0.49 V).
* At dnfin = 74, switching (pump_centre deck, at vhold): a 62.5 ps up pulse carries +0.0 / +2.8 / -0.6 %
* more than its current times its width, a 125 ps down pulse -1.1 / -2.0 / -0.9 % (was
* -2.9 / -3.2 / -2.8 % and -1.0 / -1.1 / -0.9 %); the ratio of the pulses' charges is
* 0.874 / 0.901 / 0.868 (was 0.978 / 0.971 / 0.989).
* Current: Icp (bias) + 2 Icp (up) + 1.20 Icp (down) from vdd = 4.20 Icp at ncp = 2.
.subckt chargepump err errb ref refb vctrl nb vdd vss params: ncp=2 dnfin=77
* --- bias: NBN (32 in series of 32 ncp fins, gates on nb) makes Icp into the PMOS diode
* NPB (24 in series of 48 ncp fins): its Vsg leaves NBN's drain at pb about where NDN's
* drain sits (sd ~0.29 V at tt), so the two NMOS stacks see the same Vds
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
* --- up: PMOS source NPU, 24 in series of 96 ncp fins: twice NPB's width at the same
* length -> 2 Icp at node su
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
* steering: NSU1 to vctrl while errb is low (err = 1), NSU2 dumps to vss while err is low.
* NSU1 slvt 8 fins drops ~0.03 V at 50 uA and the source stays saturated. NSU2 only 3 fins:
* its Vsg at 2 Icp holds su while dumping near where NSU1 holds it while steering to vctrl,
* so the source stack's drain (96 ncp fins, several fF) swings little at each edge. A
* 62.5 ps up pulse at vhold carries +0.0 / +2.8 / -0.6 % of its current times its width at
* tt / ss / ff (8 fins: -7.5 % at tt; 4 fins: -3.4 / -7.3 / -3.0 %; the 8-fin source that
* was here: -2.9 / -3.2 / -2.8 %; pump_centre deck). Over vctrl it moves like the old one:
* +3.8 / -7.5 % at 0.28 / 0.42 V at tt (was +0.2 / -7.8 %)
NSU1 vctrl errb su vdd pmos_slvt l=20n nfin=8
NSU2 vss err su vdd pmos_slvt l=20n nfin=3
* --- down: NMOS sink NDN, 32 in series of dnfin fins, gates on nb: dnfin / (32 ncp) Icp
* (77 fins: 1.20 Icp at ncp = 2) at node sd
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
* steering: NSD1 from vctrl while ref = 1, NSD2 from vdd while refb = 1. NSD1 slvt 4 fins
* drops ~0.06 V at 29 uA, leaving the sink ~0.29 V at vhold. NSD2 only 2 fins: its Vgs
* holds sd while dumping near where NSD1 holds it (4 fins put sd 0.1 V higher, and the
* sink's drain lost 2.9 % of a 125 ps down pulse's charge at tt, 2 fins 1.1 %)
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

* pd_xor: XOR of two CML signals for the half-rate linear phase detector, CMOS out.
* Ports: a ab b bb y yb vdd vss
*
* Why CMOS: a CML Gilbert XOR is three high (tail, lower pair, upper pairs) and does not
* fit at 0.665 V with inputs at vdd - 0.15 V. So each CML input goes through its own
* current-mirror comparator (differential in, rail-to-rail out, no bias line needed) and
* two inverters, and static CMOS gates make y = a xor b and yb = xnor. The comparator trips
* at a = ab whatever the common mode, which matters here: a latch's output sits near
* vdd - 0.06 V with ~0.1 V of swing while it tracks, and near vdd - 0.18 V with full swing
* while it holds. Both inputs see identical paths, so the pulse width at y is the time
* between the a and b crossings (linear in phase); what is left of a-versus-b skew
* cancels because detector pulses start alternately on a and on b.
*
* Levels as built: a/ab, b/bb CML (0.3 to 0.7 V); y, yb CMOS 0 / vdd into chargepump.
* Current: ~0.2 mA at tt (two comparators ~45 uA a branch, plus switching).
.subckt pd_xor a ab b bb y yb vdd vss
* --- comparator for a: NA1 pulls oa by a, NPA1 mirrors ab's current from the diode NPA2.
* NMOS rvt 2 fins: ~35 uA at 0.55 V in, ~55 uA at 0.65 V (the tracking latch's level).
* PMOS slvt 4 fins: the diode then needs only Vsg ~0.3 V, so ma (and the idle oa) sit
* near 0.35 V, at the inverter's trip point, and NA2 stays saturated like NA1 (a smaller
* PMOS pushed ma to 0.15 V and the comparator would not flip on a 0.13 V input).
NA1 oa a vss vss nmos_rvt l=20n nfin=2
NA2 ma ab vss vss nmos_rvt l=20n nfin=2
NPA2 ma ma vdd vdd pmos_slvt l=20n nfin=4
NPA1 oa ma vdd vdd pmos_slvt l=20n nfin=4
* --- comparator for b, identical
NB1 ob b vss vss nmos_rvt l=20n nfin=2
NB2 mb bb vss vss nmos_rvt l=20n nfin=2
NPB2 mb mb vdd vdd pmos_slvt l=20n nfin=4
NPB1 ob mb vdd vdd pmos_slvt l=20n nfin=4
* --- restoring inverters: a1 = a, a2 = not a (and b1, b2); 2+2 fins each: a1 drives the
* second inverter and four XOR gates (~0.6 fF), a2 four XOR gates; oa sees 0.2 fF
NIA1N a1 oa vss vss nmos_lvt l=20n nfin=2
NIA1P a1 oa vdd vdd pmos_lvt l=20n nfin=2
NIA2N a2 a1 vss vss nmos_lvt l=20n nfin=2
NIA2P a2 a1 vdd vdd pmos_lvt l=20n nfin=2
NIB1N b1 ob vss vss nmos_lvt l=20n nfin=2
NIB1P b1 ob vdd vdd pmos_lvt l=20n nfin=2
NIB2N b2 b1 vss vss nmos_lvt l=20n nfin=2
NIB2P b2 b1 vdd vdd pmos_lvt l=20n nfin=2
* --- y = a xor b (static CMOS)
* pull-down (a = b): a1.b1 or a2.b2; two-stacks of 2 fins drive the pump's switch gates
NXN1 y a1 xn1 vss nmos_lvt l=20n nfin=2
NXN2 xn1 b1 vss vss nmos_lvt l=20n nfin=2
NXN3 y a2 xn2 vss nmos_lvt l=20n nfin=2
NXN4 xn2 b2 vss vss nmos_lvt l=20n nfin=2
* pull-up (a != b): PMOS conduct on low gates: (a2 low, b1 low) or (a1 low, b2 low)
NXP1 y a2 xp1 vdd pmos_lvt l=20n nfin=2
NXP2 xp1 b1 vdd vdd pmos_lvt l=20n nfin=2
NXP3 y a1 xp2 vdd pmos_lvt l=20n nfin=2
NXP4 xp2 b2 vdd vdd pmos_lvt l=20n nfin=2
* --- yb = a xnor b, the same gate with b1/b2 swapped, so y and yb switch together
NYN1 yb a1 yn1 vss nmos_lvt l=20n nfin=2
NYN2 yn1 b2 vss vss nmos_lvt l=20n nfin=2
NYN3 yb a2 yn2 vss nmos_lvt l=20n nfin=2
NYN4 yn2 b1 vss vss nmos_lvt l=20n nfin=2
NYP1 yb a2 yp1 vdd pmos_lvt l=20n nfin=2
NYP2 yp1 b2 vdd vdd pmos_lvt l=20n nfin=2
NYP3 yb a1 yp2 vdd pmos_lvt l=20n nfin=2
NYP4 yp2 b1 vdd vdd pmos_lvt l=20n nfin=2
* wire load on every net
CW1 a vss {0.15f*wire}
CW2 ab vss {0.15f*wire}
CW3 b vss {0.15f*wire}
CW4 bb vss {0.15f*wire}
CW5 y vss {0.15f*wire}
CW6 yb vss {0.15f*wire}
CW7 vdd vss {0.15f*wire}
CW8 oa vss {0.15f*wire}
CW9 ma vss {0.15f*wire}
CW10 ob vss {0.15f*wire}
CW11 mb vss {0.15f*wire}
CW12 a1 vss {0.15f*wire}
CW13 a2 vss {0.15f*wire}
CW14 b1 vss {0.15f*wire}
CW15 b2 vss {0.15f*wire}
CW16 xn1 vss {0.15f*wire}
CW17 xn2 vss {0.15f*wire}
CW18 xp1 vss {0.15f*wire}
CW19 xp2 vss {0.15f*wire}
CW20 yn1 vss {0.15f*wire}
CW21 yn2 vss {0.15f*wire}
CW22 yp1 vss {0.15f*wire}
CW23 yp2 vss {0.15f*wire}
.ends pd_xor

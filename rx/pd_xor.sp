* pd_xor: XOR of two CML signals through self-biased comparators, CMOS y and yb out.
.subckt pd_xor a ab b bb y yb vdd vss
* --- comparator for a: NMOS pair into a PMOS mirror, tail self-biased from the diode node ma
* NA1/NA2 lvt 24 fins: 6.1 mV sigma a device, ~1.0 mV at the input per mV
* NPA1/NPA2 lvt 24 fins: 6.1 mV a device, ~0.8 mV per mV; tail 6 fins
NA1 oa a ta vss nmos_lvt l=20n nfin=24
NA2 ma ab ta vss nmos_lvt l=20n nfin=24
NPA2 ma ma vdd vdd pmos_lvt l=20n nfin=24
NPA1 oa ma vdd vdd pmos_lvt l=20n nfin=24
NTA ta ma vss vss nmos_lvt l=20n nfin=6
* --- comparator for b, identical
NB1 ob b tb vss nmos_lvt l=20n nfin=24
NB2 mb bb tb vss nmos_lvt l=20n nfin=24
NPB2 mb mb vdd vdd pmos_lvt l=20n nfin=24
NPB1 ob mb vdd vdd pmos_lvt l=20n nfin=24
NTB tb mb vss vss nmos_lvt l=20n nfin=6
* --- restoring inverters: a1 = a, a2 = not a (and b1, b2), 2 + 2 fins (four XOR gates each);
* the first is slvt 3 / rvt 2 so its trip sits near ma (~0.43 V) and the offset stays ~1 mV
NIA1N a1 oa vss vss nmos_rvt l=20n nfin=2
NIA1P a1 oa vdd vdd pmos_slvt l=20n nfin=3
NIA2N a2 a1 vss vss nmos_lvt l=20n nfin=2
NIA2P a2 a1 vdd vdd pmos_lvt l=20n nfin=2
NIB1N b1 ob vss vss nmos_rvt l=20n nfin=2
NIB1P b1 ob vdd vdd pmos_slvt l=20n nfin=3
NIB2N b2 b1 vss vss nmos_lvt l=20n nfin=2
NIB2P b2 b1 vdd vdd pmos_lvt l=20n nfin=2
* --- y = a xor b (static CMOS)
* pull-down (a = b): a1.b1 or a2.b2; two-stacks of 2 fins drive the pump's switch gates
NXN1 y a1 xn1 vss nmos_lvt l=20n nfin=2
NXN2 xn1 b1 vss vss nmos_lvt l=20n nfin=2
NXN3 y a2 xn2 vss nmos_lvt l=20n nfin=2
NXN4 xn2 b2 vss vss nmos_lvt l=20n nfin=2
* pull-up (a != b): (a2 low, b1 low) or (a1 low, b2 low)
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
CW24 ta vss {0.15f*wire}
CW25 tb vss {0.15f*wire}
.ends pd_xor

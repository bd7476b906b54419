* pd_xor: XOR of two CML signals for the half-rate linear phase detector, CMOS out.
* Ports: a ab b bb y yb vdd vss
*
* Why CMOS: a CML Gilbert XOR is three high (tail, lower pair, upper pairs) and does not
* fit at 0.665 V with inputs at vdd - 0.15 V. So each CML input goes through its own
* comparator (NMOS pair into a PMOS mirror with a self-biased tail, as in cml2cmos: no
* bias line) and two inverters, and static CMOS gates make y = a xor b and yb = xnor. The
* comparator trips at a = ab whatever the common mode, which matters here: a latch's
* output swings about +-0.35 V around vdd - 0.17 V while it tracks a full input, and
* holds +-0.35 V around vdd - 0.18 V.
* Offset (design review L1): the comparators were 2-fin devices, ~43 mV input-referred
* sigma (comparator_offset deck), against the latches' swing; now ~11 mV (sizes below).
* Both inputs see identical paths, so the pulse width at y is the time between the a and b
* crossings (linear in phase); what is left of a-versus-b skew
* cancels because detector pulses start alternately on a and on b.
*
* Levels as built: a/ab, b/bb CML (0.3 to 0.7 V); y, yb CMOS 0 / vdd into chargepump.
* Current: 0.14 mA at tt with both comparators at balance (comparator_offset, i_xor_ma;
* 0.11 mA at ss, 0.21 mA at ff), plus switching. Checked in the detector (pd_gain deck,
* pd with pump, ideal clock and data): gain 0.39 / 0.31 / 0.51 uA/ps, lock point -0.2 /
* +0.9 / -1.1 ps at tt / ss / ff.
.subckt pd_xor a ab b bb y yb vdd vss
* --- comparator for a: NMOS pair into a PMOS mirror, self-biased tail (as cml2cmos):
* NA2 (gate ab) feeds the diode NPA2, NA1 (gate a) the mirror side oa, so oa = not a.
* The tail NTA's gate is the diode node ma: if the current grows, ma falls
* and pulls it back; no bias line. Sizes for sigma (design review L1), from the
* comparator_offset deck (+10 mV on each device in turn, 30 mV/sqrt(nfin) a device):
* NA1/NA2 lvt 24 fins: 6.1 mV a device, input shift ~1.0 per volt;
* NPA1/NPA2 lvt 24 fins: 6.1 mV a device, ~0.8 per volt (gm_p / gm_n);
* inverter and tail: < 1 mV. Input-referred sigma 11.3 mV at tt, 11.1 at ss, 11.4 at ff
* (figure xor_sigma_mv; at tt per device: 6.1, 6.1, 5.2, 4.9 mV; tail 0.2; inverter 0.7
* and 0.6).
* NTA 6 fins: the tail current that the mirror's diode level gives (i_xor_ma above).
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
* --- restoring inverters: a1 = a, a2 = not a (and b1, b2); 2+2 fins each: a1 drives the
* second inverter and four XOR gates (~0.6 fF), a2 four XOR gates. The first inverter is
* pmos_slvt 3 over nmos_rvt 2: its trip sits near the mirror's balance level (ma, ~0.43 V
* at tt), so the comparator's own offset stays ~1 mV (lvt 2/2 tripped at ~0.35 V: -6 mV)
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
CW24 ta vss {0.15f*wire}
CW25 tb vss {0.15f*wire}
.ends pd_xor

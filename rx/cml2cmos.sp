* cml2cmos: CML to CMOS converter, self-biased differential-to-single stage plus two inverters.
* Ports: inp inn out vdd vss. Input: CML, each side between about vdd and vdd - 0.3 V
* (common mode about vdd - 0.15 V); output: full CMOS, out high while inp > inn.
* Stage 1: NMOS pair into a PMOS mirror (diode on the inp side), so the output node o rises
* when inp rises. DC-coupled, so any run length of data passes (no baseline wander).
* Self-bias: the tail's gate is the mirror's diode node d1 (about vdd - |Vgsp|): if the tail
* current grows, d1 falls and pulls the tail back, so no bias line is needed and the current
* follows the process (about 12 uA tt, 9 uA ss, 19 uA ff at the operating point; 20 to 30 uA
* in all when switching at 4 GHz).
* o swings from near the tail node (about 0.1 V) to vdd; two inverters restore full CMOS and
* give the in-phase sense. Rates: 4 GHz clock (ckrec) and 4 Gb/s data.
.subckt cml2cmos inp inn out vdd vss
* input pair: nfin=2, gm about 0.15 mS at 6 uA a side; input load about 0.2 fF a side
Ncn1 d1 inp t vss nmos_lvt l=20n nfin=2
Ncn2 o inn t vss nmos_lvt l=20n nfin=2
* PMOS mirror: nfin=2, same as the pair, so d1 sits near 0.38 V and o can pull to vdd
Ncp3 d1 d1 vdd vdd pmos_lvt l=20n nfin=2
Ncp4 o d1 vdd vdd pmos_lvt l=20n nfin=2
* tail: nfin=2 at Vgs = d1 (0.38 V) sets about 12 uA with the tail node near 0.1 V
Ncn5 t d1 vss vss nmos_lvt l=20n nfin=2
* first inverter: PMOS nfin=3 over NMOS nfin=2 lifts its threshold to mid-swing of o (0.1 to
* 0.7 V): the 4 GHz clock comes out 126/124 ps high/low at full input swing, 137/113 ps at 0.1 V
* a side (nfin=2/2 gave 129/121 and 149/101)
Ncp6 ob o vdd vdd pmos_lvt l=20n nfin=3
Ncn6 ob o vss vss nmos_lvt l=20n nfin=2
* output inverter: nfin=3 drives up to 5 clock or data pins (about 1.5 fF) plus wire
Ncp7 out ob vdd vdd pmos_lvt l=20n nfin=3
Ncn7 out ob vss vss nmos_lvt l=20n nfin=3
* wire load on every net (vss is the reference of these capacitors)
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_o o vss {0.15f*wire}
Cw_t t vss {0.15f*wire}
Cw_ob ob vss {0.15f*wire}
.ends cml2cmos

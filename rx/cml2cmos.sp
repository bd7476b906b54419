* cml2cmos: CML to CMOS converter, self-biased differential-to-single stage plus two inverters.
* Ports: inp inn out vdd vss. Input: CML, each side between about vdd and vdd - 0.3 V
* (common mode about vdd - 0.15 V); output: full CMOS, out high while inp > inn.
* Stage 1: NMOS pair into a PMOS mirror (diode on the inp side), so the output node o rises
* when inp rises. DC-coupled, so any run length of data passes (no baseline wander).
* Self-bias: the tail's gate is the mirror's diode node d1 (about vdd - |Vgsp|): if the tail
* current grows, d1 falls and pulls the tail back, so no bias line is needed and the current
* follows the process.
* Offset (design review L1; comparator_offset deck, +10 mV on each device in turn, the
* Specification's 30 mV/sqrt(nfin) a device): input-referred sigma 11.3 mV at tt, 11.2 at
* ss, 11.4 at ff (was 40 mV with 2-fin devices); per device beside the sizes below.
* Supply at balance (inverters at their trip point included): 0.077 mA at tt, 0.049 at ss,
* 0.093 at ff.
* o swings from near the tail node (about 0.1 V) to vdd; two inverters restore full CMOS and
* give the in-phase sense. Rates: 4 GHz clock (ckrec) and 4 Gb/s data.
.subckt cml2cmos inp inn out vdd vss
* input pair: lvt 24 fins: 6.1 mV a device, the input moves 1.0 mV per mV of its threshold
Ncn1 d1 inp t vss nmos_lvt l=20n nfin=24
Ncn2 o inn t vss nmos_lvt l=20n nfin=24
* PMOS mirror: lvt 24 fins: 6.1 mV a device, 0.8-0.9 mV at the input per mV (gm_p/gm_n);
* d1 sits near 0.43 V at tt
Ncp3 d1 d1 vdd vdd pmos_lvt l=20n nfin=24
Ncp4 o d1 vdd vdd pmos_lvt l=20n nfin=24
* tail: nfin=4 at Vgs = d1 (0.43 V at tt), tail node near 0.27 V; 0.2 mV of sigma
Ncn5 t d1 vss vss nmos_lvt l=20n nfin=4
* first inverter: pmos_slvt 3 over nmos_rvt 2 puts its trip (0.42 V at tt) at the mirror's
* balance level d1, so the cell's own offset is ~1 mV (lvt 3/2 tripped at 0.35 V: -6 to
* -7 mV with the 24-fin stage, whose gain is lower); 0.6 and 0.7 mV of sigma
Ncp6 ob o vdd vdd pmos_slvt l=20n nfin=3
Ncn6 ob o vss vss nmos_rvt l=20n nfin=2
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

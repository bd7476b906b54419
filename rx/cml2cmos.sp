* cml2cmos: CML to CMOS converter (self-biased comparator, two inverters); out high while inp > inn.
.subckt cml2cmos inp inn out vdd vss
* input pair lvt 24 fins: 6.1 mV sigma a device, 1.0 mV at the input per mV
Ncn1 d1 inp t vss nmos_lvt l=20n nfin=24
Ncn2 o inn t vss nmos_lvt l=20n nfin=24
* PMOS mirror lvt 24 fins: 6.1 mV a device, 0.8-0.9 mV at the input per mV; d1 ~0.43 V at tt
Ncp3 d1 d1 vdd vdd pmos_lvt l=20n nfin=24
Ncp4 o d1 vdd vdd pmos_lvt l=20n nfin=24
* tail 4 fins, gate on the diode node d1 (self-bias); 0.2 mV of sigma
Ncn5 t d1 vss vss nmos_lvt l=20n nfin=4
* first inverter slvt 3 / rvt 2: trip near d1, so the cell's own offset stays ~1 mV
* (lvt 3/2 tripped at 0.35 V: -6 to -7 mV)
Ncp6 ob o vdd vdd pmos_slvt l=20n nfin=3
Ncn6 ob o vss vss nmos_rvt l=20n nfin=2
* output inverter 3 fins: up to 5 clock or data pins plus wire
Ncp7 out ob vdd vdd pmos_lvt l=20n nfin=3
Ncn7 out ob vss vss nmos_lvt l=20n nfin=3
* wire load on every net
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_o o vss {0.15f*wire}
Cw_t t vss {0.15f*wire}
Cw_ob ob vss {0.15f*wire}
.ends cml2cmos

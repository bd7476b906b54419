* trim_dac: 5-bit sign-magnitude offset trim by current steering.
* Code k = b4..b0 (binary) sinks k LSB from outp when s = 1, from outn when s = 0
* (CMOS inputs, 1 = vdd); k = 0 sinks nothing. Sinking from outp lowers outp, so
* s = 1 moves the host's output difference (outp - outn) negative.
* LSB = I_loc / P with I_loc = 5 x 12.5 uA and P = nint(11/lsb) fins in the local
* diode stack: measured 4.4 uA for the first step and 4.16 uA on average over 31
* codes at lsb = 1 (outputs at 0.5 V, tt); the ratio is exact for lsb = 11/P, P an
* integer (0.5 -> P 22, ~2.1 uA; 0.25 -> P 44, measured 1.26 uA first step;
* 0.1 -> P 110, ~0.4 uA); elsewhere within 1/(2P) of lsb.
* The reference is 12.5 uA from nb (1 of the 4 fins of the bias diode), so the LSB is
* 1/R and LSB x RL of the host's load holds over the resistor spread.
* Small LSBs ("scaled reference"): lsb scales the fin count P of the local diode
* stack, not the unit cells, so every unit cell stays a 1-fin 4-high stack whose
* current is I_loc/P; each cell is a series stack of 4 one-fin devices so that, at a
* given current, it runs at a higher gate overdrive than a single fin and averages
* four threshold draws (sigma 15 mV instead of 30 mV for a 1-fin cell).
* Below ~1 uA (P > 50) the cells enter weak inversion and their mismatch grows: ask
* for lsb >= 0.2 where possible.
* Headroom: the outputs must stay above ~0.4 V (4-high stack + switches).
* Current at tt, lsb = 1: 75 uA of reference, plus k x 4.2 uA (0.2 mA at k = 31).
.subckt trim_dac s b0 b1 b2 b3 b4 outp outn nb vdd vss lsb=1
.param npd={floor(11/lsb+0.5)}
* reference: 1 fin on nb = 12.5 uA (a quarter of the 4-fin bias diode)
Nr1 rp nb vss vss nmos_lvt l=20n nfin=1
* PMOS mirror 1:5 turns it into 62.5 uA sourced into the local diode stack (1:2 and
* 1:3 left the CTLE's range at 67 and 79 mV at the pads: the 1-fin mirror runs at a
* lower Vds than the bias diode and gives ~10 % less than 12.5 uA)
Nrp1 rp rp vdd vdd pmos_lvt l=20n nfin=1
Nrp2 vbl rp vdd vdd pmos_lvt l=20n nfin=5
* local diode stack: 4 high, P = nint(11/lsb) fins each (11 at lsb = 1): a unit
* cell (1 fin, 4 high) copies I_loc / P
Nd4 vbl vbl d3 vss nmos_lvt l=20n nfin={npd}
Nd3 d3 vbl d2 vss nmos_lvt l=20n nfin={npd}
Nd2 d2 vbl d1 vss nmos_lvt l=20n nfin={npd}
Nd1 d1 vbl vss vss nmos_lvt l=20n nfin={npd}
* binary cells: bit k is a 4-high stack of 2^k-fin devices (2^k unit cells)
Nc04 y0 vbl c03 vss nmos_lvt l=20n nfin=1
Nc03 c03 vbl c02 vss nmos_lvt l=20n nfin=1
Nc02 c02 vbl c01 vss nmos_lvt l=20n nfin=1
Nc01 c01 vbl vss vss nmos_lvt l=20n nfin=1
Nc14 y1 vbl c13 vss nmos_lvt l=20n nfin=2
Nc13 c13 vbl c12 vss nmos_lvt l=20n nfin=2
Nc12 c12 vbl c11 vss nmos_lvt l=20n nfin=2
Nc11 c11 vbl vss vss nmos_lvt l=20n nfin=2
Nc24 y2 vbl c23 vss nmos_lvt l=20n nfin=4
Nc23 c23 vbl c22 vss nmos_lvt l=20n nfin=4
Nc22 c22 vbl c21 vss nmos_lvt l=20n nfin=4
Nc21 c21 vbl vss vss nmos_lvt l=20n nfin=4
Nc34 y3 vbl c33 vss nmos_lvt l=20n nfin=8
Nc33 c33 vbl c32 vss nmos_lvt l=20n nfin=8
Nc32 c32 vbl c31 vss nmos_lvt l=20n nfin=8
Nc31 c31 vbl vss vss nmos_lvt l=20n nfin=8
Nc44 y4 vbl c43 vss nmos_lvt l=20n nfin=16
Nc43 c43 vbl c42 vss nmos_lvt l=20n nfin=16
Nc42 c42 vbl c41 vss nmos_lvt l=20n nfin=16
Nc41 c41 vbl vss vss nmos_lvt l=20n nfin=16
* bit switches (gate = bit, 0.7 V): fins grow with the bit's current so each drops
* a few mV at most (at most 70 uA for b4 at lsb = 1)
Nb0 y b0 y0 vss nmos_lvt l=20n nfin=1
Nb1 y b1 y1 vss nmos_lvt l=20n nfin=1
Nb2 y b2 y2 vss nmos_lvt l=20n nfin=2
Nb3 y b3 y3 vss nmos_lvt l=20n nfin=4
Nb4 y b4 y4 vss nmos_lvt l=20n nfin=8
* sign steering: the summed current goes to outp (s = 1) or outn (s = 0); slvt and
* 8 fins keep the drop under ~20 mV at the 0.13 mA full scale with the gate at vdd
* and the source near 0.5 V
Nsp outp s y vss nmos_slvt l=20n nfin=8
Nsn outn sb y vss nmos_slvt l=20n nfin=8
* inverse of s: minimum inverter (static control)
Nip sb s vdd vdd pmos_lvt l=20n nfin=1
Nin sb s vss vss nmos_lvt l=20n nfin=1
* wire load of every net
Cw1 s vss {0.15f*wire}
Cw2 b0 vss {0.15f*wire}
Cw3 b1 vss {0.15f*wire}
Cw4 b2 vss {0.15f*wire}
Cw5 b3 vss {0.15f*wire}
Cw6 b4 vss {0.15f*wire}
Cw7 outp vss {0.15f*wire}
Cw8 outn vss {0.15f*wire}
Cw9 nb vss {0.15f*wire}
Cw10 vdd vss {0.15f*wire}
Cw11 sb vss {0.15f*wire}
Cw12 rp vss {0.15f*wire}
Cw13 vbl vss {0.15f*wire}
Cw14 d1 vss {0.15f*wire}
Cw15 d2 vss {0.15f*wire}
Cw16 d3 vss {0.15f*wire}
Cw17 y vss {0.15f*wire}
Cw18 y0 vss {0.15f*wire}
Cw19 y1 vss {0.15f*wire}
Cw20 y2 vss {0.15f*wire}
Cw21 y3 vss {0.15f*wire}
Cw22 y4 vss {0.15f*wire}
Cw23 c01 vss {0.15f*wire}
Cw24 c02 vss {0.15f*wire}
Cw25 c03 vss {0.15f*wire}
Cw26 c11 vss {0.15f*wire}
Cw27 c12 vss {0.15f*wire}
Cw28 c13 vss {0.15f*wire}
Cw29 c21 vss {0.15f*wire}
Cw30 c22 vss {0.15f*wire}
Cw31 c23 vss {0.15f*wire}
Cw32 c31 vss {0.15f*wire}
Cw33 c32 vss {0.15f*wire}
Cw34 c33 vss {0.15f*wire}
Cw35 c41 vss {0.15f*wire}
Cw36 c42 vss {0.15f*wire}
Cw37 c43 vss {0.15f*wire}
.ends trim_dac

* trim_dac: 5-bit sign-magnitude current-steering offset trim; lsb = code-1 current in uA at tt.
.subckt trim_dac s b0 b1 b2 b3 b4 outp outn nb vdd vss lsb=1
.param npd={floor(368/lsb+0.5)}
* reference: every mirror device 32 fins (>= 8, for the full-scale sigma), two high so the
* lower device degenerates the upper
* Nr1/Nr2 on nb
Nr1 rp nb r1 vss nmos_lvt l=20n nfin=32
Nr2 r1 nb vss vss nmos_lvt l=20n nfin=32
* PMOS mirror 1:1, two 32-fin lvt devices a side; its output sources I_loc into the local stack
Nrp1 rp rp p1 vdd pmos_lvt l=20n nfin=32
Nrp1b p1 rp vdd vdd pmos_lvt l=20n nfin=32
Nrp2 vbl rp p2 vdd pmos_lvt l=20n nfin=32
Nrp2b p2 rp vdd vdd pmos_lvt l=20n nfin=32
* local diode stack: 4 high, P = nint(368 / lsb) fins each, so a unit copies I_loc / P
Nd4 vbl vbl d3 vss nmos_lvt l=20n nfin={npd}
Nd3 d3 vbl d2 vss nmos_lvt l=20n nfin={npd}
Nd2 d2 vbl d1 vss nmos_lvt l=20n nfin={npd}
Nd1 d1 vbl vss vss nmos_lvt l=20n nfin={npd}
* binary cells: bit k is a 4-high stack of 2^(k+1)-fin devices (2^k units); 2-fin units, since
* 1-fin units left the PMOS output in triode at ss
Nc04 y0 vbl c03 vss nmos_lvt l=20n nfin=2
Nc03 c03 vbl c02 vss nmos_lvt l=20n nfin=2
Nc02 c02 vbl c01 vss nmos_lvt l=20n nfin=2
Nc01 c01 vbl vss vss nmos_lvt l=20n nfin=2
Nc14 y1 vbl c13 vss nmos_lvt l=20n nfin=4
Nc13 c13 vbl c12 vss nmos_lvt l=20n nfin=4
Nc12 c12 vbl c11 vss nmos_lvt l=20n nfin=4
Nc11 c11 vbl vss vss nmos_lvt l=20n nfin=4
Nc24 y2 vbl c23 vss nmos_lvt l=20n nfin=8
Nc23 c23 vbl c22 vss nmos_lvt l=20n nfin=8
Nc22 c22 vbl c21 vss nmos_lvt l=20n nfin=8
Nc21 c21 vbl vss vss nmos_lvt l=20n nfin=8
Nc34 y3 vbl c33 vss nmos_lvt l=20n nfin=16
Nc33 c33 vbl c32 vss nmos_lvt l=20n nfin=16
Nc32 c32 vbl c31 vss nmos_lvt l=20n nfin=16
Nc31 c31 vbl vss vss nmos_lvt l=20n nfin=16
Nc44 y4 vbl c43 vss nmos_lvt l=20n nfin=32
Nc43 c43 vbl c42 vss nmos_lvt l=20n nfin=32
Nc42 c42 vbl c41 vss nmos_lvt l=20n nfin=32
Nc41 c41 vbl vss vss nmos_lvt l=20n nfin=32
* bit switches (gate = bit): fins grow with the bit's current
Nb0 y b0 y0 vss nmos_lvt l=20n nfin=1
Nb1 y b1 y1 vss nmos_lvt l=20n nfin=1
Nb2 y b2 y2 vss nmos_lvt l=20n nfin=2
Nb3 y b3 y3 vss nmos_lvt l=20n nfin=4
Nb4 y b4 y4 vss nmos_lvt l=20n nfin=8
* sign steering slvt 8 fins: the CTLE's full scale (0.14 mA at tt, 0.19 mA at ff), gate at vdd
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
Cw38 r1 vss {0.15f*wire}
Cw39 p1 vss {0.15f*wire}
Cw40 p2 vss {0.15f*wire}
.ends trim_dac

* trim_dac: 5-bit sign-magnitude offset trim by current steering.
* Code k = b4..b0 (binary) sinks k LSB from outp when s = 1, from outn when s = 0
* (CMOS inputs, 1 = vdd); k = 0 sinks nothing. Sinking from outp lowers outp, so
* s = 1 moves the host's output difference (outp - outn) negative.
* lsb: the code-1 current in uA at tt (nominal). The local diode stack has
* P = nint(368/lsb) fins a device, so a unit (a 2-fin, 4-high stack) copies I_loc / P;
* measured (trim_dac_fs, outputs at vdd - 0.2 V): lsb = 4.8 (the CTLE's) gives 4.73 uA at
* code 1 and 142 uA at code 31 at tt (3.52 / 102 at ss, 6.34 / 191 at ff); lsb = 1.7
* gives 1.77 / 54.2 uA at tt (full scale / 31 = 1.75). The current follows nb, as the
* hosts' tails do.
* Reference (design review L3): Nr1/Nr2 on nb and the PMOS mirror Nrp1/Nrp1b -> Nrp2/Nrp2b,
* every device 32 fins (>= 8), two high. Full-scale sigma (trim_dac_fs: +10 mV on each
* device in turn, 30 mV/sqrt(nfin) a device, variances summed) at lsb = 4.8: 4.5 % at tt,
* 3.1 % at ss, 5.0 % at ff (16.6 % at tt with the 1-fin mirrors). The largest shares at tt
* are the top devices of the three stacks, 1.8 to 2.1 % each, then Nd4 1.2 %. The sigma
* goes about as one over the root of the reference current: 16-fin stacks (half the
* current) gave 6.0 % at tt and 6.7 % at ff. At the latch trims' lsb = 1.7 the units sit
* near weak inversion and the full-scale sigma is 5.7 % at tt, 4.8 % at ss, 6.0 % at ff
* (reference devices 4.8 %, units and local stack 3.6 % at ff): over the 5 % target.
* Cells: every unit a 4-high stack of 2-fin devices (1-fin units needed vbl ~0.48 V at
* 5 uA, which left the PMOS output in triode at ss and compressed the CTLE's range).
* Headroom: the outputs must stay above ~0.4 V (4-high stack + switches); vdd - vbl
* >= 0.28 V keeps the PMOS output stack saturated (0.285 V at ss).
* Current at tt: 0.38 mA at code 0 (reference and local bias), plus the code's current
* (0.14 mA at code 31 with lsb = 4.8).
.subckt trim_dac s b0 b1 b2 b3 b4 outp outn nb vdd vss lsb=1
.param npd={floor(368/lsb+0.5)}
* reference (design review L3): every reference-mirror device 32 fins (>= 8), stacked
* two high: the lower device degenerates the upper one, which then carries most of the
* sensitivity (trim_dac_fs at tt: Nr1 2.1 % of full scale a sigma, Nr2 less than half).
* Nr1/Nr2: on nb (the bias diode is one 4-fin lvt at 50 uA)
Nr1 rp nb r1 vss nmos_lvt l=20n nfin=32
Nr2 r1 nb vss vss nmos_lvt l=20n nfin=32
* PMOS mirror 1:1, both sides a stack of two lvt 32-fin devices: the diode Nrp1/Nrp1b
* and the output Nrp2/Nrp2b, which sources I_loc into the local diode stack (its output
* keeps 0.285 V at ss above vbl, enough for the stack to stay saturated)
Nrp1 rp rp p1 vdd pmos_lvt l=20n nfin=32
Nrp1b p1 rp vdd vdd pmos_lvt l=20n nfin=32
Nrp2 vbl rp p2 vdd pmos_lvt l=20n nfin=32
Nrp2b p2 rp vdd vdd pmos_lvt l=20n nfin=32
* local diode stack: 4 high, P = nint(368/lsb) fins each: a unit cell (2 fins, 4 high)
* copies I_loc / P
Nd4 vbl vbl d3 vss nmos_lvt l=20n nfin={npd}
Nd3 d3 vbl d2 vss nmos_lvt l=20n nfin={npd}
Nd2 d2 vbl d1 vss nmos_lvt l=20n nfin={npd}
Nd1 d1 vbl vss vss nmos_lvt l=20n nfin={npd}
* binary cells: bit k is a 4-high stack of 2^(k+1)-fin devices (2^k unit cells)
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
* bit switches (gate = bit, 0.7 V): fins grow with the bit's current (b4 carries 16
* units: 76 uA at tt with the CTLE's lsb = 4.8, 101 uA at ff)
Nb0 y b0 y0 vss nmos_lvt l=20n nfin=1
Nb1 y b1 y1 vss nmos_lvt l=20n nfin=1
Nb2 y b2 y2 vss nmos_lvt l=20n nfin=2
Nb3 y b3 y3 vss nmos_lvt l=20n nfin=4
Nb4 y b4 y4 vss nmos_lvt l=20n nfin=8
* sign steering: the summed current goes to outp (s = 1) or outn (s = 0); slvt 8 fins
* for the CTLE's full scale (0.14 mA at tt, 0.19 mA at ff), gate at vdd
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

* demux (parent): even and odd CML bits and ckrec to d<7:0> at 1 GHz and clk_word at 500 MHz.
.subckt demux evp evn odp odn ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 clk_word vdd vss
* converters: the same cell on clock and data, so their delays cancel in the sampling
Xcev evp evn ev vdd vss cml2cmos
Xcod odp odn od vdd vss cml2cmos
Xcck ckp ckn ck4 vdd vss cml2cmos
* local clock inverter for the odd retimer: 2 fins drive one dff clock plus wire
Nmp1 ck4b ck4 vdd vdd pmos_lvt l=20n nfin=2
Nmn1 ck4b ck4 vss vss nmos_lvt l=20n nfin=2
* odd retimed onto even's phase (sampled on ck4 falling, mid-eye of odd)
Xrod od ck4b odr vdd vss dff
* divider chain 4 -> 2 -> 1 -> 0.5 GHz
Xdv4 ck4 ck4b ck2 ck2b vss vdd vss div2
Xdv2 ck2b ck2 ck1 ck1b vss vdd vss div2
Xdv1 ck1b ck1 clk_word cwb vss vdd vss div2
* first 1:2 at 2 GHz: even
Xe1a ev ck2 e1a vdd vss dff
Xe1b ev ck2b e1b vdd vss dff
Xe1c e1b ck2 e1c vdd vss dff
* first 1:2 at 2 GHz: retimed odd
Xo1a odr ck2 o1a vdd vss dff
Xo1b odr ck2b o1b vdd vss dff
Xo1c o1b ck2 o1c vdd vss dff
* second 1:2 at 1 GHz, launching d<7:0> on ck1 rising; earliest-first order o1c e1c o1a e1a
Xa0 o1c ck1 d4 vdd vss dff
Xb0 o1c ck1b s0 vdd vss dff
Xc0 s0 ck1 d0 vdd vss dff
Xa1 e1c ck1 d5 vdd vss dff
Xb1 e1c ck1b s1 vdd vss dff
Xc1 s1 ck1 d1 vdd vss dff
Xa2 o1a ck1 d6 vdd vss dff
Xb2 o1a ck1b s2 vdd vss dff
Xc2 s2 ck1 d2 vdd vss dff
Xa3 e1a ck1 d7 vdd vss dff
Xb3 e1a ck1b s3 vdd vss dff
Xc3 s3 ck1 d3 vdd vss dff
* wire load on every net
Cw_evp evp vss {0.15f*wire}
Cw_evn evn vss {0.15f*wire}
Cw_odp odp vss {0.15f*wire}
Cw_odn odn vss {0.15f*wire}
Cw_ckp ckp vss {0.15f*wire}
Cw_ckn ckn vss {0.15f*wire}
Cw_d0 d0 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_d5 d5 vss {0.15f*wire}
Cw_d6 d6 vss {0.15f*wire}
Cw_d7 d7 vss {0.15f*wire}
Cw_clk_word clk_word vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
Cw_ev ev vss {0.15f*wire}
Cw_od od vss {0.15f*wire}
Cw_ck4 ck4 vss {0.15f*wire}
Cw_ck4b ck4b vss {0.15f*wire}
Cw_odr odr vss {0.15f*wire}
Cw_ck2 ck2 vss {0.15f*wire}
Cw_ck2b ck2b vss {0.15f*wire}
Cw_ck1 ck1 vss {0.15f*wire}
Cw_ck1b ck1b vss {0.15f*wire}
Cw_cwb cwb vss {0.15f*wire}
Cw_e1a e1a vss {0.15f*wire}
Cw_e1b e1b vss {0.15f*wire}
Cw_e1c e1c vss {0.15f*wire}
Cw_o1a o1a vss {0.15f*wire}
Cw_o1b o1b vss {0.15f*wire}
Cw_o1c o1c vss {0.15f*wire}
Cw_s0 s0 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
.ends demux

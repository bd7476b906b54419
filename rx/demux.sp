* demux (parent): 2 x 4 Gb/s CML (even, odd) and the 4 GHz CML recovered clock to 8 CMOS bits
* at 1 GHz (d0..d7, d0 earliest) and clk_word at 500 MHz. Instantiates the leaves cml2cmos,
* div2 and dff by name (never includes them).
* Ports: evp evn odp odn ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 clk_word vdd vss.
*
* Input timing (half-rate detector): the even bit changes shortly after ckrec falls (its latch
* is open while ckrec is low) and is stable while ckrec is high; the odd bit changes shortly
* after ckrec rises and is stable while ckrec is low. In time: even n, odd n, even n+1, ...
*
* Clock plan (every edge named after the CMOS clocks ck4 = ckrec, ck2, ck1):
*   odd retime   dff on ck4 falling (ck4b): odd is sampled mid-eye and now changes with even,
*                shortly after ck4 falls; at each ck4 rising edge the pair (odr, ev) holds
*                odd n-1 then even n (odd first in time).
*   div4to2      toggles on ck4 rising: ck2 edges sit mid-eye of ev and odr.
*   1:2 at 2G    A on ck2 rising, B on ck2 falling, B retimed (C) on ck2 rising: four streams
*                that change after ck2 rising; in time o1c, e1c, o1a, e1a.
*   div2to1      toggles on ck2 falling (clocked by ck2b): ck1 edges sit mid-eye of stage 1.
*   1:2 at 1G    same, on ck1: the B-retimed four are d0..d3, the A four are d4..d7;
*                every d changes shortly after ck1 RISES (the launching edge).
*   div1to05     clk_word toggles on ck1 FALLING (clocked by ck1b): the edge opposite the
*                launching one (review R6), so clk_word edges sit 500 ps from d transitions
*                less the difference of two clock-to-output delays.
* Bit map, earliest first: d0 d1 d2 d3 d4 d5 d6 d7 = odd, even, odd, even, odd, even, odd, even:
* d0 is always an odd-latch bit. The byte boundary against the sent data is set by the start
* states of the 4->2 and 2->1 dividers (4 choices, 2 bits apart); the logic aligns.
* The dividers' rst pins are tied to vss: they start by themselves (div2.sp).
* Measured (demux_timing deck, PRBS7, 1 fF on each d, 2 fF on clk_word; with the 24-fin
* cml2cmos of design review L1): every d transition at least 485.7 / 478.1 / 489.4 ps from a
* clk_word edge at tt / ss / ff; 0 bit errors; 0.187 / 0.154 / 0.261 mA (0.087 / 0.074 at
* tt / ss with the 2-fin converters); a quarter-period swap of ckrec (one 62.5 ps
* half-cycle) costs no bit and no divider slip, and moves one clk_word edge by ~65 ps
* (margin 423.7 / 416.3 / 427.9 ps across it).
.subckt demux evp evn odp odn ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 clk_word vdd vss
* converters: the same cell on clock and data, so their delays cancel in the sampling
Xcev evp evn ev vdd vss cml2cmos
Xcod odp odn od vdd vss cml2cmos
Xcck ckp ckn ck4 vdd vss cml2cmos
* local clock inverter for the odd retimer: nfin=2 drives one dff clock (5 fins) plus wire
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
* wire load on every net (vss is the reference of these capacitors)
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

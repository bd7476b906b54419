* cps_bleed: sinks a fixed ~0.015 of the down current from vctrl while cps_en = 1 (off in TRACK).
.subckt cps_bleed cps_en vctrl nb vdd vss
* enable: minimum inverter for the gate switch's complement
NE1 enb cps_en vss vss nmos_lvt l=20n nfin=1
NE2 enb cps_en vdd vdd pmos_lvt l=20n nfin=1
* gate line: nb through a transmission gate while enabled, grounded while disabled
NT1 nb cps_en ng vss nmos_lvt l=20n nfin=1
NT2 nb enb ng vdd pmos_lvt l=20n nfin=1
NT3 ng enb vss vss nmos_lvt l=20n nfin=1
* sink: 78 NMOS of 3 fins in series on nb (one 78 x 20 nm device): 12.4 uA x 3 / 78 = 0.48 uA;
* a stack of 234 fins, so its mismatch against the down sink stays ~2.6 %
NB1 vctrl ng s1 vss nmos_lvt l=20n nfin=3
NB2 s1 ng s2 vss nmos_lvt l=20n nfin=3
NB3 s2 ng s3 vss nmos_lvt l=20n nfin=3
NB4 s3 ng s4 vss nmos_lvt l=20n nfin=3
NB5 s4 ng s5 vss nmos_lvt l=20n nfin=3
NB6 s5 ng s6 vss nmos_lvt l=20n nfin=3
NB7 s6 ng s7 vss nmos_lvt l=20n nfin=3
NB8 s7 ng s8 vss nmos_lvt l=20n nfin=3
NB9 s8 ng s9 vss nmos_lvt l=20n nfin=3
NB10 s9 ng s10 vss nmos_lvt l=20n nfin=3
NB11 s10 ng s11 vss nmos_lvt l=20n nfin=3
NB12 s11 ng s12 vss nmos_lvt l=20n nfin=3
NB13 s12 ng s13 vss nmos_lvt l=20n nfin=3
NB14 s13 ng s14 vss nmos_lvt l=20n nfin=3
NB15 s14 ng s15 vss nmos_lvt l=20n nfin=3
NB16 s15 ng s16 vss nmos_lvt l=20n nfin=3
NB17 s16 ng s17 vss nmos_lvt l=20n nfin=3
NB18 s17 ng s18 vss nmos_lvt l=20n nfin=3
NB19 s18 ng s19 vss nmos_lvt l=20n nfin=3
NB20 s19 ng s20 vss nmos_lvt l=20n nfin=3
NB21 s20 ng s21 vss nmos_lvt l=20n nfin=3
NB22 s21 ng s22 vss nmos_lvt l=20n nfin=3
NB23 s22 ng s23 vss nmos_lvt l=20n nfin=3
NB24 s23 ng s24 vss nmos_lvt l=20n nfin=3
NB25 s24 ng s25 vss nmos_lvt l=20n nfin=3
NB26 s25 ng s26 vss nmos_lvt l=20n nfin=3
NB27 s26 ng s27 vss nmos_lvt l=20n nfin=3
NB28 s27 ng s28 vss nmos_lvt l=20n nfin=3
NB29 s28 ng s29 vss nmos_lvt l=20n nfin=3
NB30 s29 ng s30 vss nmos_lvt l=20n nfin=3
NB31 s30 ng s31 vss nmos_lvt l=20n nfin=3
NB32 s31 ng s32 vss nmos_lvt l=20n nfin=3
NB33 s32 ng s33 vss nmos_lvt l=20n nfin=3
NB34 s33 ng s34 vss nmos_lvt l=20n nfin=3
NB35 s34 ng s35 vss nmos_lvt l=20n nfin=3
NB36 s35 ng s36 vss nmos_lvt l=20n nfin=3
NB37 s36 ng s37 vss nmos_lvt l=20n nfin=3
NB38 s37 ng s38 vss nmos_lvt l=20n nfin=3
NB39 s38 ng s39 vss nmos_lvt l=20n nfin=3
NB40 s39 ng s40 vss nmos_lvt l=20n nfin=3
NB41 s40 ng s41 vss nmos_lvt l=20n nfin=3
NB42 s41 ng s42 vss nmos_lvt l=20n nfin=3
NB43 s42 ng s43 vss nmos_lvt l=20n nfin=3
NB44 s43 ng s44 vss nmos_lvt l=20n nfin=3
NB45 s44 ng s45 vss nmos_lvt l=20n nfin=3
NB46 s45 ng s46 vss nmos_lvt l=20n nfin=3
NB47 s46 ng s47 vss nmos_lvt l=20n nfin=3
NB48 s47 ng s48 vss nmos_lvt l=20n nfin=3
NB49 s48 ng s49 vss nmos_lvt l=20n nfin=3
NB50 s49 ng s50 vss nmos_lvt l=20n nfin=3
NB51 s50 ng s51 vss nmos_lvt l=20n nfin=3
NB52 s51 ng s52 vss nmos_lvt l=20n nfin=3
NB53 s52 ng s53 vss nmos_lvt l=20n nfin=3
NB54 s53 ng s54 vss nmos_lvt l=20n nfin=3
NB55 s54 ng s55 vss nmos_lvt l=20n nfin=3
NB56 s55 ng s56 vss nmos_lvt l=20n nfin=3
NB57 s56 ng s57 vss nmos_lvt l=20n nfin=3
NB58 s57 ng s58 vss nmos_lvt l=20n nfin=3
NB59 s58 ng s59 vss nmos_lvt l=20n nfin=3
NB60 s59 ng s60 vss nmos_lvt l=20n nfin=3
NB61 s60 ng s61 vss nmos_lvt l=20n nfin=3
NB62 s61 ng s62 vss nmos_lvt l=20n nfin=3
NB63 s62 ng s63 vss nmos_lvt l=20n nfin=3
NB64 s63 ng s64 vss nmos_lvt l=20n nfin=3
NB65 s64 ng s65 vss nmos_lvt l=20n nfin=3
NB66 s65 ng s66 vss nmos_lvt l=20n nfin=3
NB67 s66 ng s67 vss nmos_lvt l=20n nfin=3
NB68 s67 ng s68 vss nmos_lvt l=20n nfin=3
NB69 s68 ng s69 vss nmos_lvt l=20n nfin=3
NB70 s69 ng s70 vss nmos_lvt l=20n nfin=3
NB71 s70 ng s71 vss nmos_lvt l=20n nfin=3
NB72 s71 ng s72 vss nmos_lvt l=20n nfin=3
NB73 s72 ng s73 vss nmos_lvt l=20n nfin=3
NB74 s73 ng s74 vss nmos_lvt l=20n nfin=3
NB75 s74 ng s75 vss nmos_lvt l=20n nfin=3
NB76 s75 ng s76 vss nmos_lvt l=20n nfin=3
NB77 s76 ng s77 vss nmos_lvt l=20n nfin=3
NB78 s77 ng vss vss nmos_lvt l=20n nfin=3
* wire load on every net
Cw1 cps_en vss {0.15f*wire}
Cw2 vctrl vss {0.15f*wire}
Cw3 nb vss {0.15f*wire}
Cw4 vdd vss {0.15f*wire}
Cw5 enb vss {0.15f*wire}
Cw6 ng vss {0.15f*wire}
* the stack's inner nodes
Cws1 s1 vss {0.15f*wire}
Cws2 s2 vss {0.15f*wire}
Cws3 s3 vss {0.15f*wire}
Cws4 s4 vss {0.15f*wire}
Cws5 s5 vss {0.15f*wire}
Cws6 s6 vss {0.15f*wire}
Cws7 s7 vss {0.15f*wire}
Cws8 s8 vss {0.15f*wire}
Cws9 s9 vss {0.15f*wire}
Cws10 s10 vss {0.15f*wire}
Cws11 s11 vss {0.15f*wire}
Cws12 s12 vss {0.15f*wire}
Cws13 s13 vss {0.15f*wire}
Cws14 s14 vss {0.15f*wire}
Cws15 s15 vss {0.15f*wire}
Cws16 s16 vss {0.15f*wire}
Cws17 s17 vss {0.15f*wire}
Cws18 s18 vss {0.15f*wire}
Cws19 s19 vss {0.15f*wire}
Cws20 s20 vss {0.15f*wire}
Cws21 s21 vss {0.15f*wire}
Cws22 s22 vss {0.15f*wire}
Cws23 s23 vss {0.15f*wire}
Cws24 s24 vss {0.15f*wire}
Cws25 s25 vss {0.15f*wire}
Cws26 s26 vss {0.15f*wire}
Cws27 s27 vss {0.15f*wire}
Cws28 s28 vss {0.15f*wire}
Cws29 s29 vss {0.15f*wire}
Cws30 s30 vss {0.15f*wire}
Cws31 s31 vss {0.15f*wire}
Cws32 s32 vss {0.15f*wire}
Cws33 s33 vss {0.15f*wire}
Cws34 s34 vss {0.15f*wire}
Cws35 s35 vss {0.15f*wire}
Cws36 s36 vss {0.15f*wire}
Cws37 s37 vss {0.15f*wire}
Cws38 s38 vss {0.15f*wire}
Cws39 s39 vss {0.15f*wire}
Cws40 s40 vss {0.15f*wire}
Cws41 s41 vss {0.15f*wire}
Cws42 s42 vss {0.15f*wire}
Cws43 s43 vss {0.15f*wire}
Cws44 s44 vss {0.15f*wire}
Cws45 s45 vss {0.15f*wire}
Cws46 s46 vss {0.15f*wire}
Cws47 s47 vss {0.15f*wire}
Cws48 s48 vss {0.15f*wire}
Cws49 s49 vss {0.15f*wire}
Cws50 s50 vss {0.15f*wire}
Cws51 s51 vss {0.15f*wire}
Cws52 s52 vss {0.15f*wire}
Cws53 s53 vss {0.15f*wire}
Cws54 s54 vss {0.15f*wire}
Cws55 s55 vss {0.15f*wire}
Cws56 s56 vss {0.15f*wire}
Cws57 s57 vss {0.15f*wire}
Cws58 s58 vss {0.15f*wire}
Cws59 s59 vss {0.15f*wire}
Cws60 s60 vss {0.15f*wire}
Cws61 s61 vss {0.15f*wire}
Cws62 s62 vss {0.15f*wire}
Cws63 s63 vss {0.15f*wire}
Cws64 s64 vss {0.15f*wire}
Cws65 s65 vss {0.15f*wire}
Cws66 s66 vss {0.15f*wire}
Cws67 s67 vss {0.15f*wire}
Cws68 s68 vss {0.15f*wire}
Cws69 s69 vss {0.15f*wire}
Cws70 s70 vss {0.15f*wire}
Cws71 s71 vss {0.15f*wire}
Cws72 s72 vss {0.15f*wire}
Cws73 s73 vss {0.15f*wire}
Cws74 s74 vss {0.15f*wire}
Cws75 s75 vss {0.15f*wire}
Cws76 s76 vss {0.15f*wire}
Cws77 s77 vss {0.15f*wire}
.ends cps_bleed

* stand-in: 50 ohm to an ideal vcm, 150 fF pads, inputs straight through
.subckt rx_term padp padn inp inn vcm cal_en vdd vss
Vcm vcm vss 0.55
R1 padp vcm 50
R2 padn vcm 50
C1 padp vss 150f
C2 padn vss 150f
R3 padp inp 1
R4 padn inn 1
.ends rx_term

* vcm_level: rx_term alone at its operating point with cal_en = 1 (input isolated, its
* driver holding vcm) and with cal_en = 0 (mission: the divider alone), pads open
* (bench mismatch). The decision and lock-point decks put the CTLE inputs on an ideal
* source at these levels, rx_term itself not being a block under test.
.option klu
VSUP vdd 0 {vdd}
VCAL cal_en 0 {vdd}
Xterm padp padn tinp tinn vcm cal_en vdd 0 rx_term
.control
op
let vcm_cal_v = v(vcm)
print vcm_cal_v
alter vcal dc=0
op
let vcm_mission_v = v(vcm)
print vcm_mission_v
.endc

* clock_levels: the slice without mismatch with its clock running (bench mismatch),
* trims at code 0, input isolated (rx_term's cal_en = 1). The bench reads, 3 ps before L1
* samples at 887.5 ps (ck high), the tail gates of a latch clocked on ck (tracking) and
* of one clocked on ckb (holding), the drain of each one's tail that is off, and the
* holding latch's outputs: the levels at which the decision and lock-point transients
* hold the latches while their operating point is found.
.option method=gear reltol=1e-3 klu
.include @SLICES@
VSUP vdd 0 {vdd}
VCAL cal_en 0 {vdd}
Xterm padp padn tinp tinn vcm cal_en vdd 0 rx_term
VCK ck 0 pulse({vdd-0.3} {vdd} 0 25p 25p 100p 250p)
VCKB ckb 0 pulse({vdd} {vdd-0.3} 0 25p 25p 100p 250p)
@INSTANCES@
.control
tran 2p 1n 0 2p
@MEAS@
.endc

* Channel netlist pulse: one 125 ps bit (linear 50 ps ramps, 0.9 V open-circuit
* differential) into the victim pair behind 50 ohm per side, every port 50 ohm.
* The receiver-side differential voltage is written for comparison with the model.
.include @CHANNEL@
Xv nvp nvn nap nan rvp rvn rap ran 0 stripline
Vp svp 0 PWL(0 0 1n 0 1.050n 0.45 1.125n 0.45 1.175n 0)
Vn svn 0 PWL(0 0 1n 0 1.050n -0.45 1.125n -0.45 1.175n 0)
Rv1 svp nvp 50
Rv2 svn nvn 50
Rv3 nap 0 50
Rv4 nan 0 50
Rv5 rvp 0 50
Rv6 rvn 0 50
Rv7 rap 0 50
Rv8 ran 0 50
.tran 1p 12n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
let vrx = v(rvp) - v(rvn)
let vsrc = v(svp) - v(svn)
linearize vrx vsrc
wrdata pulse.dat vrx vsrc
.endc
.end

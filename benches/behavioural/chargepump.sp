* stand-in: ideal pump, ERR sources 2 Icp, REF sinks 1 Icp (Icp = 12.5 uA x ncp), with
* its output current falling to zero at the rails and 100 Mohm to mid-supply (a defined
* operating point)
.subckt chargepump err errb ref refb vctrl nb vdd vss params: ncp=3
B1 vss vctrl I = 12.5u*ncp*(2*0.5*(1+tanh(30*v(err,errb))) - 0.5*(1+tanh(30*v(ref,refb))))
+ * 0.5*(1+tanh(40*(v(vctrl)-0.05))) * 0.5*(1+tanh(40*(v(vdd)-0.05-v(vctrl))))
R1 vctrl mid 100meg
Bm mid vss V = v(vdd)/2
.ends chargepump

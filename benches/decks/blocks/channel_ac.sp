* Channel netlist at 4 GHz: victim differential insertion loss and aggressor-to-victim
* far-end crosstalk. Two copies of the line: in the first the victim pair is driven
* differentially at its transmitter end, in the second the aggressor pair is. Every
* port is 50 ohm to ground; the open-circuit differential source is 2 V, so the
* receiver-side differential voltage equals the mixed-mode S-parameter.
.include @CHANNEL@
Xv nvp nvn nap nan rvp rvn rap ran 0 stripline
Vv svp 0 dc 0 ac 1
Evn svn 0 svp 0 -1
Rv1 svp nvp 50
Rv2 svn nvn 50
Rv3 nap 0 50
Rv4 nan 0 50
Rv5 rvp 0 50
Rv6 rvn 0 50
Rv7 rap 0 50
Rv8 ran 0 50
Xa mvp mvn map man qvp qvn qap qan 0 stripline
Va sap 0 dc 0 ac 1
Ean san 0 sap 0 -1
Ra1 sap map 50
Ra2 san man 50
Ra3 mvp 0 50
Ra4 mvn 0 50
Ra5 qvp 0 50
Ra6 qvn 0 50
Ra7 qap 0 50
Ra8 qan 0 50
.control
ac lin 1 4e9 4e9
let il = -db(v(rvp) - v(rvn))
let fx = db(v(qvp) - v(qvn))
echo "channel_loss_db = $&il"
echo "fext_db = $&fx"
.endc
.end

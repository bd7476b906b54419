* demux_op: the demultiplexer's DC operating point with static CML inputs, tried by Newton,
* gmin stepping and source stepping in turn; each try's result and currents in the log.
*   python3 -m benches.spice benches/decks/design/demux_op.sp --corner ss --dir RUNDIR --parents demux
.param ckh=1 evh=1 odh=0
Vdd vdd 0 {vdd}
Vckp ckp 0 {vdd-0.3+0.3*ckh}
Vckn ckn 0 {vdd-0.3*ckh}
Vevp evp 0 {vdd-0.3+0.3*evh}
Vevn evn 0 {vdd-0.3*evh}
Vodp odp 0 {vdd-0.3+0.3*odh}
Vodn odn 0 {vdd-0.3*odh}
Xdut evp evn odp odn ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 clk_word vdd 0 demux
Cl0 d0 0 1f
Cl1 d1 0 1f
Cl2 d2 0 1f
Cl3 d3 0 1f
Cl4 d4 0 1f
Cl5 d5 0 1f
Cl6 d6 0 1f
Cl7 d7 0 1f
Clw clk_word 0 2f
.control
set noaskquit
* each try is judged in the log: a converged op prints its supply current and nodes, a
* failed one ngspice's own message (the runner then reports the deck as failed)
echo "---- try 1: Newton only"
option gminsteps=0 srcsteps=0
op
print -1e3*i(Vdd) v(xdut.ck4) v(xdut.ck2) v(xdut.ck1) v(clk_word) v(d0) v(d4)
echo "---- try 2: gmin stepping"
option gminsteps=10 srcsteps=0
op
print -1e3*i(Vdd) v(xdut.ck4) v(xdut.ck2) v(xdut.ck1) v(clk_word) v(d0) v(d4)
echo "---- try 3: source stepping"
option gminsteps=0 srcsteps=20
op
print -1e3*i(Vdd) v(xdut.ck4) v(xdut.ck2) v(xdut.ck1) v(clk_word) v(d0) v(d4)
.endc

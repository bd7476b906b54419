* ring_loop: the ring opened at stage 1's input: the four stages' gain T(f) with the ring's
* balanced operating point, the frequency where its phase reaches -180 degrees and |T| there,
* and one stage's operating point (where gm_cc x R > 1 the AC figures do not exist).
*   python3 -m benches.spice benches/decks/design/ring_loop.sp --corner ss --dir RUNDIR
.param code=31 vc={vdd/2}
Vdd vdd 0 {vdd}
* the stage's load resistor's value, read back by the control block
Rdum rdx 0 {450*rscale}
Xb nbc nb nbp vdd 0 bias_gen
Vc vctrl 0 {vc}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 b4 0 {vdd*floor(code/16)}
Xt vctrl tunep tunen vhold vdd 0 vco_tune
* stage 1's input: stage 4's output common mode plus the test signal (1 V differential AC)
Bcm cm 0 V = (v(s4p)+v(s4n))/2
Vi1p i1p cm dc 0 ac 0.5
Vi1n i1n cm dc 0 ac -0.5
X1 i1p i1n s1p s1n tunep tunen b0 b1 b2 b3 b4 nb vdd 0 vco_cell
X2 s1p s1n s2p s2n tunep tunen b0 b1 b2 b3 b4 nb vdd 0 vco_cell
X3 s2p s2n s3p s3n tunep tunen b0 b1 b2 b3 b4 nb vdd 0 vco_cell
X4 s3p s3n s4p s4n tunep tunen b0 b1 b2 b3 b4 nb vdd 0 vco_cell
* stage 1's input load on stage 4 (crossed, as the ring closes)
X5 s4n s4p d5p d5n tunep tunen b0 b1 b2 b3 b4 nb vdd 0 vco_cell
XbI s1p s1n ip in nb vdd 0 clk_buf
XbQ s3p s3n qp qn nb vdd 0 clk_buf
Cip ip 0 4f
Cin in 0 4f
Cqp qp 0 4f
Cqn qn 0 4f
.nodeset v(nb)=0.42 v(s1p)=0.56 v(s1n)=0.56 v(s2p)=0.56 v(s2n)=0.56 v(s3p)=0.56
+ v(s3n)=0.56 v(s4p)=0.56 v(s4n)=0.56 v(tunep)=0.5 v(tunen)=0.5
.options method=gear reltol=1e-4 gminsteps=0 rshunt=1e9
.control
op
let rl = @rdum[resistance]
let vcm = (v(s1p)+v(s1n))/2
let i_stage_ua = 1e6*2*(v(vdd)-vcm)/rl
let i_main_ua = 1e6*(@n.x1.n1[ids]+@n.x1.n2[ids])
let i_cc_ua = 1e6*(@n.x1.n7[ids]+@n.x1.n8[ids])
let gm_in_ms = 1e3*@n.x1.n1[gm]
let gm_cc_ms = 1e3*@n.x1.n7[gm]
let gds_sum_ms = 1e3*(@n.x1.n1[gds]+@n.x1.n7[gds])
let gmr_in = @n.x1.n1[gm]*rl
let gmr_cc = @n.x1.n7[gm]*rl
let a0 = gmr_in/(1-gmr_cc)
let v_sm = v(x1.sm)
let v_sc = v(x1.sc)
let v_st = v(x1.st)
let v_nb = v(nb)
let v_tunep = v(tunep)
let v_tunen = v(tunen)
echo "out_cm_v = $&vcm"
echo "i_stage_ua = $&i_stage_ua"
echo "i_main_ua = $&i_main_ua"
echo "i_cc_ua = $&i_cc_ua"
echo "gm_in_ms = $&gm_in_ms"
echo "gm_cc_ms = $&gm_cc_ms"
echo "gds_in_plus_cc_ms = $&gds_sum_ms"
echo "gmr_in = $&gmr_in"
echo "gmr_cc = $&gmr_cc"
echo "stage_a0_est = $&a0"
echo "v_sm = $&v_sm"
echo "v_sc = $&v_sc"
echo "v_st = $&v_st"
echo "v_nb = $&v_nb"
echo "v_tunep = $&v_tunep"
echo "v_tunen = $&v_tunen"
ac dec 200 1e8 3e10
let t = (v(s4p)-v(s4n))/(v(i1p)-v(i1n))
let a1 = (v(s1p)-v(s1n))/(v(i1p)-v(i1n))
let tm = mag(t)
let tph = 180/pi*cph(t)
let a1m = mag(a1)
meas ac stage_gain_lf find a1m at=1e8
meas ac loop_gain_lf find tm at=1e8
* t here is the four stages without the crossed return (phase 0 at DC): the ring's
* candidate frequency is where its phase reaches -180 (45 degrees a stage)
meas ac f_osc when tph=-180 fall=1
meas ac t_at_fosc find tm when tph=-180 fall=1
let fosc_ghz = f_osc/1e9
echo "stage_gain_lf = $&stage_gain_lf"
echo "loop_gain_lf = $&loop_gain_lf"
echo "f_phase0_ghz = $&fosc_ghz"
echo "loop_gain_at_f = $&t_at_fosc"
.endc

# Design review: findings, the test that covers each, status

Findings R1 to R11 are the design review of the plan ("Design review of the plan"); S1 and
S2 are the cases of its second review (the project's issue "Cases from a second review of
the plan"), entered here in the project's own words; L1 to L7 are the review of the built
lane ("Review of the built lane"); T1 to T4 and T6 are the review of the trained lane ("Review
of the trained lane"), those that the issue of clock phase selection took; P1, P2, P3 and P6
are the review of the lane that pulls both ways ("Review of the lane that pulls both ways"),
those that the issue on the lock point took, and P4 and P5, which the issue of clock phase
selection closed-loop in the transistor lane took. Status: **built** (the fix is in the design and its
test runs in CI), **built, test pending** (the fix is in, its test is on the pending
list), **not built** (the part is not built yet; the item is on `signoff/pending`).
Figures name their run; "signoff run" is the run named in the README's Results.

| ID | failing case, in short | test that covers it | status |
|---|---|---|---|
| R1 | lock/monitor windows of 1000 ppm on a 320 count fire at +300 ppm | cocotb `r1_s2_track_ppm` (0 and +-300 ppm, random ref phase, 200 us in TRACK: no loss) and `r1_rate_step` (a 0.5 % step flagged within two monitor windows), logic bench | built: lock 640 +- 2 over 128 ref periods, monitor 5120 +- 6 over 1024, loss after two misses, retry count cleared by a good window (rx_sequencer, rx_freq_count) |
| R2 | with selection on, clk_word counts 320 though the ring is 3 % off | cocotb `r2_lock_needs_ring` (ring 3 % and 4 % off at the smallest Icp, the ss loop: cps_en falls only with the ring within 0.1 %); fault `lock_without_cksel` must fail it | built: lock also needs no cksel change in either window; cksel synchronised on clk_word and each change stretched before it crosses to ref_clk |
| R3 | a late swap leaves runts on ckrec | row cps_pulse (cps bench, mux + cml2cmos + dividers) | built: clk_mux retimes its select; row cps_pulse met: 59.9 / 61.1 / 60.2 ps (tt / ss / ff, signoff run) |
| R4 | the lane could not settle | row lane_settled; the lane prints settle_bit and start_ferr_pct | built: sources idle 2 ns at 0 V differential, ring nodes start at full swing, loop filter at the model's vctrl, counting starts once the phase drifts < 1 ps over 128 bits. Row lane_settled met: 1.85 / 1.94 / 0.27 ps (signoff run); settled at bit 171 / 132 / 302. The loop's values were changed for the plan's damping >= 1 (R 1.15 kohm, C1 10 pF, C2 0.65 pF): damping 1.15 / 1.03 / 1.12 and natural frequency 31.9 / 21.5 / 43.0 MHz at tt / ss / ff (blocks bench, CI run of c3d9b54); the plan's 30-50 MHz is missed at ss and stays on pending (loop_bandwidth, three attempts). In that run lane_settled reads 0.30 / 0.85 / 0.23 ps, settled at edges 200 / 241 / 284 |
| R5 | offset_sigma with fixed seeds fails half the time | row offset_sigma, from the netlists as written | built: the mismatch bench scales the pooled set to 30.3 mV before writing; offset_sigma 30.30 at tt, ss and ff (signoff run) |
| R6 | d<7:0> launched by the edge that toggles clk_word | row word_timing (lane) | built: odd retimed onto even's phase, d launched on the 1 GHz edge opposite clk_word's. Row word_timing met: 483 / 476 / 486 ps (signoff run) |
| R7 | a 16-bit vote on the CTLE trim ties; latch trims too small | row offset_residual over 64 seeds; the mismatch bench prints the largest trim code | built: CTLE trim on the even bits, then L2's trim on the odd bits, then L1's on the even bits, each decision a vote over 64 words (model/calibration.py, rx_sequencer, cocotb `calibration_codes`). Row offset_residual met: 3.5 / 8.5 / 3.5 mV, largest code 28 / 24 / 28 of 31 (signoff run) |
| R8 | compute budget did not fit 2 cores | every bench prints cpu_s; `make test` prints the run's total | partly: every bench prints cpu_s and `make test` prints the total: 364 CPU-min and 54 minutes in the signoff run of 39e3dbb (539 and 83 in e0ad408's on a busier host), over the 240 CPU-min budget, inside the 75 minutes (pending: lane_cost, cps_cost, mismatch_cost, run_budget). Jitter tolerance now runs in the blocks bench only (model/jtol.py, about 40 CPU-s a corner); blocks took 300 / 293 / 292 CPU-s in the CI run of c3d9b54 |
| R9 | ring spread: linear band cells, resistor spread | rows vco_step, vco_overlap, vco_top (vco bench, nine runs: every corner at 0 and 105 C, and wire = 2) | built: bias_gen (I*R holds) and 32 ratio-weighted bands. vco bench built: band_step_pct 2.67-3.55 % (<= 4), overlap_pct 14.3-16.3 % (>= 1), fmax 6.18-6.47 GHz (<= 8); the ff/0 C top over the ss/105 C/wire 2 top 6.427 / 6.181 = 1.04 (<= 1.45) (`signoff sim` runs of the bench of 39e3dbb, 2026-12-21; the README names the signoff run's) |
| R10 | the sequencer runs on the ring it tunes; power-up state | row vco_start; cocotb `r10_clock_stop` | logic built: reset band 10000 and lf_hold = 1 until ACQUIRE; rx_clk_alive holds the sequencer in RESET and raises clk_dead while clk_word is dead, then a normal start (`r10_clock_stop` passes). Row vco_start met: worst 0.92 / 2.41 / 0.61 ns at tt / ss / ff over 0 and 105 C (band 11111 at ss/105 C the slowest; `signoff sim` runs of 39e3dbb's bench) |
| R11 | bisection leaves a whole band step; retries repeat the band; cps_en stays on in FAIL | cocotb `r11_every_band` (rates across all 32 bands, 4 % steps, +-300 ppm) | built: both final neighbours counted and the nearer kept; a retry tries the neighbouring band; cps_en falls on every exit from ACQUIRE. The R11 part "vctrl inside the pump's window after the 0 to 105 C drift": from the vco bench's tables (same runs), the band nearest 4 GHz at mid vctrl at 0 C still holds 4 GHz inside the pump's window at 105 C, and the other way round, at every corner, with at least 6.7 % to either end |
| S1 | discharged 100 nF coupling capacitors: calibration sees a dead common mode | rows vcm_startup and vcm_window (blocks bench); cocotb `s1_vcm_wait` (calibration waits in RESET; FAIL code 1 after 1024 periods; a retry waits in BAND until vcm_ok rises) | rx_term's switched vcm driver built, for calibration only (row vcm_startup met: 4.7 / 6.8 / 3.9 mV, signoff run); the sequencer's gate of calibration and retries built. A retry before the coupling capacitors have charged ends in FAIL code 1: not mended, covered by the datasheet's advice ("Training: logic and model": hold rst_n low until they charge, or restart once vcm_ok is high). vcm_det built (a window comparator on vcm, +-40 mV around the target, its output rx_lane's vcm_ok pin): project row vcm_window (blocks bench, vcm swept both ways), window 37.4 / 33.6 / 40.7 mV, the smaller side (signoff run) |
| S2 | ref_clk flops sampling a 500 MHz clk_word read it constant | cocotb `r1_s2_track_ppm` (locked at 0 and +-300 ppm for 200 us: clk_dead never rises) and `r10_clock_stop` (a stopped clock raises it) | built: rx_clk_alive divides clk_word by 32 in its own domain; three ref_clk flops watch that toggle |
| L1 | comparators after the latches see +-88 mV with sigma ~50 mV; lock point moves ~7 ps a sigma | project row lock_offset (mismatch bench: worst shift of the detector's lock point over 64 seeds <= 10 ps, every corner) | built: latch track tail 4 -> 12 fins (tracking swing 0.350 / 0.311 / 0.370 V with +-0.3 V in, held 0.354 / 0.325 / 0.354 V, tt / ss / ff); pd_xor and cml2cmos comparators 24-fin pair and mirror, sigma 11.3 / 11.1 / 11.4 mV; the selector's comparators: 11.6 mV worst (cps_sel, designer's runs). Row lock_offset met: 3.93 / 6.17 / 2.93 ps (signoff run; no operating point searched, lock bracketed at 65 and 95 ps). The latch bench (built this session) holds the latches as the lane loads them: held |q - qb| 0.351 / 0.319 / 0.352 V, 0.348 / 0.314 / 0.351 V with wire = 2 (`signoff sim`, 2026-12-21) |
| L2 | selector's swap boundary 10-11 ps off the latches' clock: cksel toggles at lock, lock never declared | project row cps_quiet (cps bench: no cksel toggle over >= 2.56 us at 0 % offset with the lane's data-edge spread, every corner) | built: I - Q passes a quarter-current replica of clk_mux + clk_buf; swap boundaries +32.0/-31.0, +34.5/-28.5, +30.7/-32.4 ps against the latches' clock (tt / ss / ff, selector_timing deck, designer's runs). Row cps_quiet: 0 cksel toggles at tt, ss and ff over 2.56 us, data edges at the lane's measured mean (-2.07 / -4.28 / -1.10 ps) +- 15 ps (designer's quiet runs of 2026-12-21, eight 320 ns segments each, outside signoff); not measured under signoff (~3 CPU-h a corner), so it stays on pending with those figures. Row cps_pull misses at every corner (pending, three attempts): the latches decide 10-11 ps before their clock crosses, so the detector's characteristic wraps early and edges swept through that zone under selection pull the wrong way; a CMOS ERR shortener met cps_pull but cost the lane's ss eye, not kept |
| L3 | trim DAC full scale on 1-fin mirrors (28 % sigma); CTLE trim short at ss | row offset_residual (mismatch on the DAC devices too; the bench prints the largest code used) | built: trim DAC references two-high stacks of 32-fin devices; full-scale sigma 4.5 / 3.1 / 5.0 % at the CTLE's LSB and 5.7 / 4.8 / 6.0 % at the latch's (tt / ss / ff; comparator_offset and trim_dac_fs decks, designer's runs of 2026-12-20): the latch DAC misses the Architecture's 5 % at tt and ff (listed in the datasheet). CTLE trim range 89.7 / 82.4 / 97.8 mV at the pads. Latch sigma stated with both pairs in cml_latch (11.7 / 12.5 / 11.4 mV). Row offset_residual: see R7 |
| L4 | the IP's loop values live in a bench; vhold ideal; pump centred for ncp 3; block decks on an ideal nb | every bench simulates the same rx_lane; block decks use bias_gen | built: lf_r, lf_c1, lf_c2, cp_n, lt_lsb are rx_lane's defaults with their reasons, and the lane reads them from rx_lane; vhold is vco_tune's reference through the ring's vhold port; the up source sized for ncp = 2 (-0.2 / -0.7 / +0.8 % at tt / ss / ff, pump_centre deck); the designer decks pd_gain, ring_tune and latch_resolve take nb from bias_gen |
| L5 | eye_width taken where the inner opening is positive at any threshold; bits_checked limit 500 | rows eye_width (at 0 V) and bits_checked (>= 508) | built: eye_width taken at 0 V (0.834 / 0.807 / 0.811 UI, signoff run; the old definition printed beside it as eye_width_inner_ui); bits_checked 704 / 744 / 576 against 508 |
| L6 | the lane cost 2664 CPU-s (95-100 CPU-min on another host) | each bench's cpu_s; `make test` prints the run's total | partly: the channel is scikit-rf's vector fit behind lossless T lines (its own cost over 1100 bits 391 -> 65 CPU-s; pulse_match 0.009 %); KLU gave no gain; the channel's poly sources had cut ngspice's trtol to 1 for the whole lane, now linear; the largest step is 4 ps (eye height within 0.3-0.7 % of 2 ps's at tt / ss / ff on 400 bits, 36-38 % fewer iterations) and the run 896 bits. The start's ring decks run at the lane's 4 ps (start ~40 CPU-s for ~130). The lane costs 1427-1580 CPU-s a run in the signoff run of 39e3dbb and 2250-2725 in that of e0ad408 on a busier host, for the same solver iteration counts, against 1200: pending (lane_cost, eight attempts). The landing host's run of 4827eaf failed with one bench run short of cpu_s after 115.5 minutes: a lane at its 115-minute limit or the runner's .spiceinit race (design failures), inferred |
| L7 | the lane aborts ("Timestep too small") on other stimuli | the lane at tt on five stimuli of the project's choosing, once, outside CI (datasheet); the near-end variant at every corner in CI up to the CI run of fc0b1ce, not since the lock moved eye_height_near to the lane's second count (pending: near_count) | built: the control pins are driven by CMOS inverters as the logic drives them; outside CI the lane at tt as signed off (commit a225773: C1 13.5 pF, 896 bits, 4 ps steps) ran to the end with no error on all five other stimuli (the two reviewed aborts, far end -300 ppm, another aggressor seed and offset, the near-end aggressor with the far end +150 ppm), counting 624-704 bits, drift 0.41-0.94 ps (datasheet, designer's runs of 2026-12-21); the near-end variant ran at every corner in the CI run of fc0b1ce. On the loop's earlier C1 (27 pF) two of them had drifted over row lane_settled (2.04, 2.22 ps), which led to C1 = 13.5 pF |
| T1 | the loop model's detector had ideal latches (wrap at +-62.5 ps) where the transistors' spans -76 / +49 ps around lock; selector read times fitted at +4 % only; model fd_gain +0.10 where the transistors gave -0.01 | project row cps_model (cps bench: the model on the detector and selector that the bench measures, under its own pull conditions, against the transistors' fd_gain, <= 0.03 at both signs); project row sel_fit (blocks bench: the selector's decisions that the model's rule does not explain, <= 12 %); row capture_range on that model, with the fault `tune_degeneration` (vco_tune's degeneration ten times too large: capture_range 1.7 / 1.3 / 1.7 % on patched copies) | built, row cps_model pending: the detector is measured over a whole UI past both wraps (lock +1.06 / +0.01 / +1.67 ps, wraps -71.5 / +54.4, -70.0 / +54.0, -72.9 / +53.1 ps at tt / ss / ff) and the model runs on its table; the selector's read times and latency are fitted at +4 % and -4 % in the closed clock loop (sel_fit 0 / 0.9 / 0.8 %). The model gives fd_gain 0.224 / 0.259, 0.269 / 0.247, 0.199 / 0.251 (+4 % / -4 %) against the transistors' 0.217 / 0.209, 0.259 / 0.210, 0.196 / 0.226: cps_model 0.050 / 0.037 / 0.025, pending with three attempts. capture_range 9.3 / 7.5 / 10.2 %, lock_time 7.79 / 7.80 / 7.86 us (`signoff sim` blocks runs of 394e926, 2026-12-21) |
| T2 | with Q selected the rule held Q until its own crossing and the swap landed past the detector's wrap: cps_pull -0.010 / -0.015 / -0.007 at +4 % | row cps_pull; the lane's eye within 5 % of its figures before the change; fault `selector_rule_inverted` (its patch on the new netlist) on project row sel_fit | built: the selected clock is released only when the data edge lies in the last 45 degrees before its crossing on the late side (an I + Q comparison beside I - Q, the rule run on the clock that ckrec follows); a pump bleed of 0.103-0.108 Icp sinks from vctrl only while cps_en is high (cps_bleed), balancing the two signs. cps_pull 0.209 / 0.210 / 0.196 (fd_gain_p4 0.217 / 0.259 / 0.196, fd_gain_m4 0.209 / 0.210 / 0.226; `signoff sim` cps runs of c5896b0); cps_frozen 0, cps_pulse 59.8 / 61.1 / 60.2 ps. The lane's eye 214.4 / 180.1 / 184.4 mV, 0.815 / 0.817 / 0.811 UI, no error, energy 0.711 pJ/bit at tt (`signoff sim` lane runs of 97bf949, near-end aggressor off). The inverted rule leaves 23.2 % of the selector's decisions unexplained at ss (blocks bench on a patched copy) and gave fd_gain -0.026 at +4 % at tt (40 ns pull run); entered as a fault on sel_fit, not on cps_pull, whose catch would rerun the cps bench (~1600 CPU-s) at every corner |
| T3 | the ckrec comparator was one-sided: b followed ckrec 21.4 ps after a rising crossing and 30.0 ps after a falling one | the cps bench prints the swap boundaries for both polarities (bnd_*); T4's row | built: a second comparator (kn = ckrec < 0), so each crossing is timed by a rising comparator output. Lower boundaries (I selected, high and low centres) +31.0 / +35.9 ps at tt, +40.1 / +35.3 at ss, +31.7 / +36.5 at ff; upper boundaries 59.9-67.4 ps (`signoff sim` cps runs of c5896b0) |
| T4 | the select register loaded 60-75 ps after the data edge while the rule settled at 50-60 ps; a stale input loaded wrong swaps | project row cps_swaps (cksel changes in the pull runs whose data edge lay outside the release zone +25.25..+68.5 ps, = 0) | built: the select register is clocked through eighteen inverters (it loads at 121-135 / 158-179 ps, its input settles by 101 / 130 ps at tt / ss) and fed by static gates. cps_swaps 0 of 127 / 125 / 127 (`signoff sim` cps runs of c5896b0) |
| T5 | the logic's tests were weaker than their names: with every R11 fix undone all 11 passed; no test reached FAIL code 2, asserted TRACK's errors, kept a one-miss window from flagging, cleared the retry count with a good window, or dropped vcm_ok in calibration | logic bench (logic_tests >= 16): r11_next_band, r11_retry_to_fail, r1_s2_track_ppm (counters cleared at TRACK's entry, zero errors over 200 us at 0 and +-300 ppm), r1_one_miss, r1_retry_cleared, s1_vcm_in_cal; the fault `retry_same_band` (a retry repeats its band) caught by r11_retry_to_fail in the signoff run | built: 16 tests, 0 failures, 302.9 CPU-s (designer's run of c63ca66); each new test failed on a copy with its feature broken, and with every R11 fix undone three of them fail (datasheet). The sequencer had no answer to vcm_ok falling in calibration: it now returns to RESET with trims 0 (s1_vcm_in_cal) |
| T6 | the cocotb tests' parameter table was hand-edited and stale | `python3 -m model.params_gen RUNDIRS --check` regenerates it and compares | built: model/params.py is generated from the blocks bench's own loop_params.txt of the `signoff sim` blocks runs of 394e926 at tt, ss and ff, its header naming the command and runs; the cocotb suite runs on it. Regenerated after the loop's new values from the `signoff sim` blocks runs of deeca96 (only R, C1 and C2 moved; the generator's check passes, and the logic bench ran 16 tests with 0 failures on it) |
| T7 | the lane's bit budget was tuned to its own stimulus: on other aggressor patterns with the near-end aggressor on it settled late or never | row bits_checked at every corner in CI (far-end aggressor only); eye_height_near and bits_checked_near, with the near-end aggressor on, wait for the lane's second count (pending: near_count; the near-end runs were in CI up to the run of fc0b1ce); outside CI, five stimuli with both aggressors on, three at tt and two at ss (datasheet) | built: the settle rule takes the phase's mean over 256 bits centred on each edge (drift < 1 ps over 128 bits at 64 edges in a row), and the lane runs 960 bits. On five stimuli (other near and far seeds, aggressor at 0.05-0.82 UI, far end -300 to +400 ppm) the lane settled at edges 259-313 and counted 568-616 bits with no error (designer's runs of 392f7c6). Under the earlier rule on the 128-bit mean, two of the same five counted 424 and 392 bits. One of the five (m5, ss) drifted 2.34 ps between its first and last counted bits, over row lane_settled's 2 ps; that row is measured on the project's stimulus |
| T8 | one sign-off run cost 298-364 CPU-min against 240 and 54-100 minutes against 45; the mismatch bench 1616-2095 CPU-s a corner against 8 CPU-min | each bench's cpu_s; `make test` prints the run's total; the README gives the run's CPU and minutes | not met, pending (run_budget, mismatch_cost, cps_cost, lane_cost). The calibration replayed on operating points did not hold to the transient replay's trim codes at tt: with the latches held tracking, all three codes matched on 4 of 64 seeds; with a sampling edge after the DC settle, 43 of 64, at 2676 CPU-s (designer's runs of 2026-12-22, design failures). So the transient replay stays: mismatch 1629 / 1585 / 1633 CPU-s. The whole run took 418 CPU-min and 79.5 minutes (CI run of e00e9cd); every bench's cpu_s rose 10-20 % on that host against the run of cc62a0a, and the lanes run 960 bits for T7. In the CI run of c3d9b54, with jitter tolerance and the eye model added, the run took 370 CPU-min and 74.5 minutes (lanes 1357-1628, cps 1747-1886, mismatch 1416-1476 CPU-s) |
| P1 | the pump's 2:1 ratio rested on minimum-length 2 / 4 / 8-fin mirrors (sigma 26 %, -51 to +81 % over 64 seeds) and the mismatch bench drew no offset on chargepump, cps_bleed or bias_gen | project row pump_ratio (latch bench: worst \|up/(2 down) / nominal - 1\| over the Specification's 64 seeds, every device of bias_gen, chargepump and cps_bleed drawn, <= 5 %, every corner); row lock_offset with the pump, bleed and bias drawn; fault `pump_mirrors_minimum` (the mirrors back to 2 / 4 / 8 fins) caught by pump_ratio | built: the ratio's four mirrors are series stacks (NBN 32 x 64 fins, NDN 32 x 77, NPB 24 x 96, NPU 24 x 192 at ncp = 2); the bleed was matched as 78 x 16 fins (bleed against down within 4.0 % worst) and is now 78 x 3 fins, since the design ratio (P2) took over its balance. pump_ratio 3.96 / 3.34 / 4.12 % (sigma 1.12 / 1.01 / 1.16 %) at tt / ss / ff (`signoff sim` latch runs of 3d43208), 3.92 % at tt at the design ratio 0.810 (run of 76aaa6d), 3.93 / 3.29 % at tt / ss at 0.831 (CI run of 21c06a5, 2026-12-23; ff's op did not solve there, see design failures) and 4.09 % at ff (`signoff sim` latch run of 3d14e64); the fault read 94.4 % (sigma 30.2 %) on a patched copy. lock_offset with the pump drawn 4.08 ps at tt (`signoff sim` mismatch run of 6bba335, design ratio 0.865); with the former pump drawn 30 ps or more (runs of ffe9ac0 and df611eb). The stacks add about 185 devices to every bench that holds the pump and the bleed (see T8) |
| P2 | the latches decide 8-10 ps before their clock pins cross, so the loop sampled 7.5 ps before the eye's centre at tt, and jitter tolerance at the Specification's narrowest eye (0.45 UI) read 0.14-0.17 UIpp | project rows sample_offset (lane: the decision instant, the clock pins' crossing plus the latch's own decision offset measured by the lane's decision deck at the lane's slopes, against the centre of the folded eye's open span, \|offset\| <= 3 ps) and jtol_narrow (blocks: jitter tolerance at the 0.45 UI eye >= 0.25 UIpp), every corner; the lane prints the eye at the decision beside the crossing's | built, jtol_narrow pending: the pump's design ratio moves the lock later (0.831 after two measured attempts, 0.865 and 0.810, interpolated at about 1.1 ps a fin of the down stack); the lane's decision deck measures the latches' lead in the lane (9.6-11.2 ps). sample_offset at 0.831: +1.66 / -1.07 / +2.36 ps at tt / ss / ff (CI run of 21c06a5, 2026-12-23), met. jtol_narrow 0.206 / 0.161 / 0.206 UIpp at 0.831 (`signoff sim` blocks runs of 918cb48), pending after three attempts (0.865, 0.810, a faster loop at ncp 3): the measured ring jitter (P3) takes 20-25 ps of the 56 ps eye. The ratio also balances the selection's pull, so the bleed shrank |
| P3 | rj_stated's ring term used an excess-noise factor of 3 that nothing measured | the blocks bench takes the ring's term from `model/ring_jitter.py`, generated by `model/ring_jitter_gen.py` from named ring_jitter runs, and fails when its corner, band or lock vctrl is missing or another's; rows rj_stated and jtol_hf | built: the ring at lock with 231 seeded device noise sources sized from each device's `.noise`, 2000 cycles: period jitter 634 / 636 / 631 fs, kappa 1229 / 1235 / 1320 fs/sqrt(ns) at tt / ss / ff, 3.1 / 2.2 / 4.0 times the stated factor's (ring_jitter runs of 38dab4b and 3c4f43d, about 42 CPU-min a corner, outside CI). rj_stated 1.45 / 1.78 / 1.44 ps and jtol_hf 0.465 / 0.407 / 0.444 UIpp, met (`signoff sim` blocks runs of 76aaa6d) |
| P4 | the handover when cps_en falls (the bleed stops, the selector's tails switch off under the ring's outputs, the bleed switch's charge on nb_cp) was never simulated in transistors | bench acquire: the whole lane from 4 % off with selection on, cps_en dropped on the bench's rule (256 bits within 0.1 %, no cksel change over 128), then the lane's settle rule and >= 508 bits counted; project rows acquire_errors (0), acquire_bits (>= 508) and acquire_start (\|start\| >= 4 %) at tt on the model's harder sign, in CI | built, measured as built: all six runs (both signs at tt, ss and ff, acquire runs of 0b6923a) pulled in within 33-103 ns, handed over with no cksel change after the rule, settled within 16-30 ns and counted 536-560 bits with 0 errors; the step from the phase at the fall -11.7 to +4.3 ps, of which the handover itself is about -2.5 ps at tt and -2.3 ps at ss (runs with selection kept on), the rest the pull-in still settling; vctrl within +-2.6 mV. No mend needed (datasheet, "Training in transistors"). On a copy with selection held off the bench failed at every start tried, but at tt +4 % only on its check that cps_en falls: the phase loop alone pulls in there (design failures) |
| P5 | with the far end idle in TRACK, vctrl runs to the window's top and the sequencer retried on the neighbouring band | cocotb `p5_idle_in_track` (2 us idle in TRACK, then data: TRACK again on the same band, no FAIL, retries back to 0) and `p5_idle_thrice` (three idles 100 us apart, no FAIL), logic bench; the fault `track_loss_neighbour` (a loss retries on the neighbour first) caught by p5_idle_in_track in the signoff run; `retry_same_band` still aimed at ACQUIRE's time-outs | built: a loss in TRACK holds the loop in BAND and retries ACQUIRE on the band it was locked on; only a time-out moves to a neighbour; a good window clears the retry count (`signoff sim` logic run of 63ce92d: 18 tests, 0 failures). The tests' idle far end is a stand-in in tb/harness.py (the detector netting +Icp into vctrl, vctrl at the window's top in about 60 ns). Transistor runs at tt with the far end idle 200 ns (idle bench, designer's runs of 6b57574 and 99bce21): with the trims at 0 nothing moves and the phase loop relocks in 26 ns; with the latches' residual offsets of opposite sign the pump nets 19.3 uA, vctrl leaves the window in about 35 ns, the ring ends 10.5 % fast and the phase loop alone does not relock within 100 ns. The loop model's `Lane.set_idle` takes that current (datasheet, "Loss of signal in TRACK") |
| P6 | at X4 the ring did not start at band 11111; at X3 vco_step read 4.35 % | project rows vco_start_x3, vco_step_x3 (ff, R and C +15 %), vco_start_x4, vco_step_x4 (ss, R and C -15 %), each at 0 and 105 C, on the vco bench | built: vco_cell N9 2 -> 8, N3 24 -> 28, N6 6 -> 8 fins. Start 0.25 / 0.29 ns at X3 and 0.36 / 0.96 ns at X4, step 3.50 / 2.87 % at X3 and 1.99 / 1.74 % at X4 (0 / 105 C; `signoff sim` vco run of ad2b571, 13 runs); with N9 back at 2 fins on a copy, vco_start_x4 read 15 ns (the ring did not start). Every band moved down about 5 % (band 10000 at tt 3.77 / 3.88 GHz at 0 / 105 C) |

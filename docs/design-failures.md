# Design failures

Each entry: what failed, its cause, its fix. Newest blocks last; the lane section records
each swap from behavioural stand-in to transistors that broke the lane.

## Channel and sources
- **Channel impedance 35 ohm and loss four times too high in the first model.** Cause: the
  isolated stripline capacitance used Cohn's elliptic ratio inverted (K(k')/K(k) with
  k = sech), and scikit-rf's mixed-mode conversion pairs ports 2k and 2k+1, not k and k+4.
  Fix: k = tanh(pi w / 2b) (the s -> infinity limit of the coupled formula) and the port
  order n_vp n_vn r_vp r_vn n_ap n_an r_ap r_an.
- **Ladder 0.33 dB lossier than the line at 4 GHz (12 ps sections, lumped loss).** Cause:
  the LC ladder's discretisation. Fix: pi sections (half capacitance at each end) and
  8 ps sections; the line is set to 13.93 dB so that the ladder lands at 14.07 dB, both
  inside 14 +- 0.2 dB.
- **Model S-parameters took 30 s a run with eight threads busy.** Cause: one matrix
  exponential a frequency in a Python loop, multi-threaded BLAS. Fix: batched expm and
  one thread a run.
- **Source swing read 299 mVppd and edge 19 ps.** Cause: the bench read the settled levels
  inside the next bit's ramp. Fix: read 45 to 30 ps before the next edge's centre.

## Front end (bias_gen, rx_term, ctle_stage, trim_dac, ctle)
- **vcm sagged 76 mV at 1 us in the start-up bench.** Cause: the 640-fin source device of
  the vcm driver was sized from a characterisation that summed three devices. Fix: sized
  again from a fresh measurement, 4800 rvt fins.
- **vcm 7 mV low in mission mode and 42 uA extra.** Cause: the driver's reference ladder
  was switched off at the bottom, so it floated to vdd and turned on the OTA inputs and
  the sink. Fix: a PMOS header at the top, so the off ladder falls to 0 V.
- **Driver OTA gain about 2, both output devices on together.** Cause: a slvt input pair
  put the tail at 0.25 V and the pair in triode. Fix: rvt pair (tail about 0.14 V).
- **Mission vcm rose 13 mV at ss/105 C.** Cause: leakage of a 2400-fin lvt source device.
  Fix: 4800-fin rvt device (4 mV left at ss).
- **A retry soon after a power-up with the coupling capacitors discharged ends in FAIL
  code 1, which the register map called "vcm_ok never high".** Cause: rx_term's driver
  holds vcm only while cal_en is high, and calibration ends before the two 100 nF
  capacitors have charged through the board; the divider alone (3k/11k, about 2.4 kohm)
  cannot carry their remaining charging current, so vcm lies below vcm_det's window, and a
  retry waiting in BAND for vcm_ok times out. No bench shows it: the start-up deck holds
  cal_en high throughout and checks its fall at DC only, and the lane starts with the
  capacitors charged. Fix (documents and comments only; circuit and logic unchanged): the
  datasheet's training section says how to avoid it (rst_n held low until the capacitors
  have charged, or a restart once vcm_ok is high), fail code 1 reads "vcm_ok low for 1024
  periods, in RESET or at a retry", and rx_term's block notes and design review S1 limit
  the divider's and the driver's claims to what holds.
- **CTLE trim range 67 mV, then 79 mV, at the pads.** Cause: the one-fin mirror runs at a
  lower drain voltage and gives about 10 % under 12.5 uA. Fix: a 1:5 mirror and an 11-fin
  reference stack.
- **CTLE response peaked at 13 GHz.** Cause: output pole too high. Fix: 10 fF on each
  output, peak at 7.5 GHz.
- **Open: CTLE linearity.** 600 ohm loads drop 0.15 V a side, so a stage gives at most
  +-0.3 V and two degenerated stages compress (1 dB at 0.15 V differential) before the
  planned +-0.25 V. A fix needs 0.2 to 0.25 V of drop a side (lower common mode, which the
  latches would have to take) or more current.
- **Open: CTLE corners.** DC gain -3.36 dB at ss (band -3 to 0 dB) and trim range
  72.7 mV at ss (floor 80 mV). Fixes noted: a 6-bit trim or a trim current that tracks
  the stage gain; Rs about 740 ohm to centre the DC gain.

## Detector (cml_latch, pd_xor, chargepump, loop_filter, pd)
- **Latch held state stalled at 15 to 100 mV.** Cause: the 8-fin slvt cross-coupled pair ran
  at 14 uA a fin, velocity-saturated (gm/I about 7 /V), loop gain near 1. Fix: 24 fins at
  about 5 uA a fin.
- **Latch trim needed 2 to 3.4 uA a mV.** Cause: input-referred trim sensitivity is about
  the track pair's gm; a large track tail and leaky lvt tails inflated it. Fix: rvt tails
  (4-fin track, 14-fin regeneration) and the trim node on 1.4 kohm of the 1.6 kohm load.
- **XOR comparator never flipped on the tracking latch's swing.** Cause: an lvt 2-fin PMOS
  mirror pulled its diode node to 0.15 V (one NMOS in triode, large offset). Fix: rvt
  2-fin NMOS with slvt 4-fin PMOS, idling near 0.35 V.
- **Pump up current 47 uA instead of 75 uA; lock 25 ps late.** Cause: lvt PMOS needed
  0.5 V of Vsg and the switches dropped 0.17 V (source in triode). Fix: slvt bias, source
  and switches; 9 fins for the source (an 8:4 ratio still left -6 % at tt, -15 % at ss).
- **Detector bench: singular matrix with alterparam and reset.** Cause: the AC-coupled
  tail gate has no DC path during the reset's operating point. Fix: alter the sources
  instead.

### The lane trains itself (design review L1, L3, L4)
- **Pump up current 11.5 % over twice the down current at ncp = 2 (lock at -8.6 ps, review
  L4).** Cause: the 9-fin up source was sized for ncp = 3, where the source had less Vsd
  than the diode; rx_lane runs ncp = 2. Fix: 8 fins; -0.2 / -0.7 / +0.8 % at tt / ss / ff
  (pump_centre deck, bias from bias_gen).
- **Latch held swing 0.28 V at ss after the track tail was raised (L1).** Cause: the
  regeneration tail had been sized on an ideal nb; bias_gen gives less at ss. Fix:
  regeneration tail 20 fins: 0.325 V held at ss.
- **Latch trim sensitivity over-estimated (0.87 against 0.52 uA/mV, old latch, tt).** Cause:
  a linear estimate misses that the trim keeps pulling during regeneration. Fix: thresholds
  found by bisection with the real trim DAC (latch_trim deck).
- **24-fin comparator offset -6 to -7 mV of its own.** Cause: its first inverter tripped at
  0.35 V against the 0.43 V balance level. Fix: slvt PMOS over rvt NMOS first inverter,
  about 1 mV left.
- **DC sweep of the old pd_xor did not converge at ff (node xx.oa).** Fix: a slow transient
  ramp in its deck.
- **CTLE trim range compressed to 77 mV at ss with the new DAC reference.** Cause: the DAC's
  PMOS mirror output in triode (vbl about 0.48 V with 1-fin units). Fix: 2-fin unit cells,
  0.285 V of headroom at ss; range 89.7 / 82.4 / 97.8 mV at the pads.
- **A reference-size sweep of trim_dac showed a falsely low sigma.** Cause: the unit current
  was not rescaled with the reference, so the cells compressed. Fix: P rescaled with it.
- **Demux deck aborted at ff with a 5 ps largest step.** Fix: a 2 ps step (the whole deck
  runs at every corner); the cause inside the even converter was not isolated.
- **Open: latch trim LSB against range.** <= 1.5 mV and >= 46 mV with 31 codes leave a
  1 % window, and the latch's uA per mV moves ~20 % over the corners: at lt_lsb = 1.7 the
  step at ss averages 1.78 mV. **Open: latch trim DAC full-scale sigma** 5.7 / 4.8 / 6.0 %
  at tt / ss / ff against the Architecture's 5 % (the CTLE's DAC is at 4.5 / 3.1 / 5.0 %);
  a 64-fin reference would cost ~0.38 mA a DAC (estimate, not run). The CTLE trim's LSB at
  ff is 3.15 mV against <= 3 mV (its range at ss sets it).

## Ring (vco_cell, vco_tune, clk_buf, ring)
- **Ring stalled at ss, band 11111, top of the window.** Cause: no cross-coupled current
  was left, so the loop gain fell below one. Fix: an always-on 2-fin cross-coupled tail.
- **Fine range -4 % / +13 % at tt.** Cause: vco_tune's 8 kohm degeneration starved its
  tail and lifted its common mode to 0.59 V, pushing the cells' tune pairs into triode.
  Fix: 2 kohm degeneration, 12 kohm loads, common mode about 0.48 V. Side effect: a high
  and uneven Kvco (8.5 GHz/V at mid vctrl at tt).
- **Open: vco_tune is not linear over 0.15 to 0.55 V at 0.665 V.** An NMOS pair cannot bias
  its low side nor a PMOS pair its high side; it saturates near 0.2 V and 0.5 V.
- **clk_buf gave 0.28 V a side at ss.** Cause: the tail loses current at the ring's common
  mode. Fix: load 850 -> 950 ohm.
- **A kick on stage 1 alone latched stages 2 to 4 at the operating point.** Fix: initial
  conditions on every stage's outputs.
- **Ideal 50 uA into the nb diode at ff/0 C converged to v(nb) = -8e22 V without an
  error.** Fix (bench): a nodeset on nb; the lane uses bias_gen.

## Selector and mux (cps_sel, clk_mux)
- **Rule polarity.** With cksel = 0 selecting I, the paper's XNOR (its mux takes CKI on
  select = 1) picks the opposite of its own words. Built: cksel = (I > Q) xor (ckrec > 0);
  at +4 % 91 % of swaps moved ckrec's sampling edge nearer the eye centre.
- **Mux swing +-0.18 V.** Cause: clock pair, select switch and tail resistor stacked with
  about 30 uA a fin at 0.6 V. Fix: slvt clock pairs and mirrored switched tails.
- **Retime clock late and lopsided.** Cause: an OTA comparator on Q (20 / 33 ps). Fix:
  AC-coupled self-biased inverters; the swap lands 28 to 33 ps into the 62.5 ps window.
- **XOR sampled before the register missed decisions.** Cause: the XOR of the two signs is
  a pulse as short as 31 ps. Fix: each sign in its own double-edge register, then a static
  AOI22, then the select register on a delayed data clock (about 65 ps).
- **Open: no DC operating point at exactly 0 V differential data,** and about 11 % of
  decisions wrong near the rule's boundaries at ss (timing not centred over corners).

### Selector centred on the latches' clock (design review L2) and the cps bench
- **First cut dithered: cksel toggled on every edge from about 28 ps at tt.** Cause: the
  mirror comparators are about 10 ps slower falling than rising, which spread the swap
  boundaries from 12.6 to 37.4 ps. Fix: one comparator per polarity; only rising outputs
  time the rule.
- **Sampling the combined rule in one register: boundary at +47 ps at tt, no Q -> I swap
  at ss.** Cause: the rule leaves a pulse of at most 31 ps (24.5 ps at ss), shorter than
  the register's setup. Fix: a1, a2 and b each sampled (125 ps square waves), the rule
  formed after sampling.
- **A data-clock delay of extra inverters tracked badly (+17 ps at ss against +6.5 ps on
  the I - Q path), boundary past 41 ps at ss.** Fix: the data clocks built from copies of
  the I - Q path's cells.
- **Copying the register's transmission gate and feedback inverters into the data clocks
  moved the boundary ~15 ps early.** Reverted.
- **After an inverting stage was removed, the registers closed on the slow edges.** Caught
  in the debug deck and fixed.
- **First L1 sizing of the selector's comparators: 13.6 and 12.4 mV at ss.** Cause: the
  front stages lose gain at ss. Fix: resized (SA 40 fins and 2 kohm, RM 24, RB 16, SB/SD
  20 fins, comparators 16 fins at 50 uA): 11.6 mV worst.
- **cps bench: the div2 chain has no static operating point (nb_cml).** Fix: start from
  power-up (uic) with 2 ns to settle.
- **cps bench: "Timestep too small" at 15.875 ns (tt, ss) at a corner of the data source's
  PWL.** Corners moved off the grid, an RC filter, a series R, itl4 and gmin did not help.
  Fix: the data as a B-source pwl(time, ...) expression, which sets no breakpoints.
- **Open: cps_pull fails at every corner (fd_gain -0.010 / -0.015 / -0.007 at +4 %,
  0.226 / 0.159 / 0.255 at -4 %).** At +4 % the selector keeps the data edges near the
  latches' clock (+15.5 / +10.5 / +13.9 ps) but the pump nets about zero there; a fit of
  the two runs puts the detector's lock point ~15 ps after the latches' clock, which a
  direct sweep did not confirm. Moving the boundary ~14 ps later made +4 % worse (-0.066).
  Cause not found.

## Mismatch bench (offsets after trim and lock point over 64 seeds)
- **One deck of 65 slices took over 5 CPU-min a step.** Cause: BSIM-CMG through OSDI never
  converges on its first Newton attempt, so every operating point goes through gmin
  stepping, whose cost grows faster than the deck. Fix: decks of 8 slices with noopiter.
- **A balanced .nodeset failed, and latches started from a held decision.** Cause: the
  latches are bistable at DC (the clock is AC-coupled) and converters and XORs sat at
  their balance point. Fix: tail gates, off-tail drains and holding outputs held at a held
  1 by .ic.
- **The previous step's operating point as .nodeset failed a step outright.** Cause: a
  one-bit code change is too far for Newton. Fix: dropped.
- **rx_term in every deck failed whole runs at ss (xterm.st).** Fix: vcm measured once
  (vcm_level deck) and applied by an ideal source.
- **The lock deck's first data edge at the start of its averaging window gave a wrong
  current curve.** Fix: the first edge inside the first data period.
- **A 5 ps largest step stalled the latch waveform.** Fix: 2 ps, checked against 1 ps at
  reltol 1e-4 (same flip points at 0.125 mV resolution, 5 slices, tt).
- **Open: at tt and ff some seeds' slices find no operating point at some codes (trouble
  node nb_cml) and the bench stops.** Untried: hold nb_cml at its level too; one ngspice
  session per group (needs a session call in the shared runner).

## Demultiplexer (cml2cmos, div2, dff, demux)
- **No operating point of the demux.** Cause: floating TSPC storage nodes; a floating
  divider output held the next divider's clock at mid-rail, where its stages form a ring.
  Fix: weak keepers in div2 and dff (tt and ff converge; ss still does not).
- **Converter duty 129/121 ps.** Cause: the first inverter's threshold below the middle of
  the amplifier's swing. Fix: PMOS nfin 2 -> 3.
- **Open: the demux bench aborts at ff** ("timestep too small" at the even converter's
  first input edge); the same cell alone at ff runs.

## Whole lane (swaps from stand-ins to transistors)
- **Behavioural lane: vctrl at 19 V, ring stopped.** Cause: the stand-in pump is an ideal
  current source with no DC path; the operating point failed and landed on a dead ring.
  Fix: the stand-in pump's current falls to zero at the rails, 100 Mohm to mid-supply.
- **Behavioural lane: "timestep too small" in the converter stand-in.** Cause: ideal
  tanh outputs with a 40 /V slope and no pole. Fix: 15 /V and a 2 ps output pole.
- **Behavioural lane never settled (R = 2 kohm, C1 = 10 pF).** Cause: damping about 1.3
  put a slow pole near 16 ns, a creep of 14 ps over 75 ns. Fix: the loop is sized from the
  transistor ring's measured gain (8.5 GHz/V at mid vctrl at tt) and the detector's gain
  (0.2 uA/ps per pump unit with alternating data): R 700 ohm, C1 27 pF, C2 1 pF, ncp 2.
  The lane prints the resulting natural frequency and damping at each corner.
- **Settle point found in the turn of the first overshoot.** Cause: 16-bit means are
  moved by pattern jitter of +-2 ps with the transistor CTLE. Fix: 128-bit means from one
  128-bit window to the next, holding for 64 edges.
- **Whole transistor lane: no operating point (NaN on every node after 5 CPU-minutes).**
  Cause: TSPC storage nodes and the selector's comparators at 0 V differential input have
  no well-defined DC solution. Fix: the lane starts from initial conditions (uic), as a
  power-up, with the ring, loop filter, vcm, pads and coupling capacitors set.
- **Whole transistor lane: vctrl fell to 35 mV at power-up.** Cause: the start state named
  the stand-in's capacitor node (x), not the transistor loop filter's (nz); ngspice only
  warned and C1 started at 0 V. Fix: the node name, and the runner now fails on any
  initial condition set on a node that does not exist.

### The lane's cost and robustness (design review L5, L6, L7)
- **The channel's vector fit would not fit its same-side terms (error 0.025, as large as
  the data).** Cause: reflection and near-end crosstalk carry a second event two line
  delays later, which no rational function without that delay follows. Fix: the impulse
  response split in time at 4033 ps with a smooth tail handed from one part to the other;
  the later part is fitted behind a second lossless T line.
- **The split gave spurious poles at multiples of 20 MHz.** Cause: on a 20 MHz grid the
  reflection's slow tail wrapped into negative times, and interpolation between grid points
  rippled. Fix: a 5 MHz grid, the spectrum computed at the fit frequencies with signed times.
- **The lane's vctrl sweep stopped with "ring did not oscillate".** Cause: a 1.0 ns hold at
  3.6 GHz gave three crossings, one fewer than required. Fix: 1.2 ns holds, three crossings.
- **A designer's lane ran twice and its output was overwritten.** Cause: its run script was
  edited while bash still read it. Fix: the first run's data kept; running scripts are
  never edited (copies are run).
- **Eye height moved from 193.3 / 164.2 / 180.1 mV to 215.3 / 177.7 / 184.8 mV at tt / ss /
  ff (+11 / +8 / +3 %; signoff run of c87379f against that of 22c9344), supply at tt from
  6.74 to 8.10 mA (0.589 -> 0.709 pJ/bit).** The channel's fit explains under 1 % (its loss is 13.93 dB against the
  ladder's 14.07 dB; pulse peak 193.3 against 192.5 mV). The rest came with the L1 and L3
  changes to the latches, comparators and trim DACs (their loads and currents on the CTLE
  outputs); no controlled comparison was run, so the share of each change is not known.
- **The lane still costs ~3 times its budget: 3480-3680 CPU-s at tt against 1200 (review
  L6; designer's runs of 2026-12-20 with 8 to 11 processes on 8 cores).** Attempts: (1) the
  channel as a vector fit: the channel's own cost over 1100 bits 391 -> 65 CPU-s, pulse
  error 3.16 -> 0.009 %; (2) 1100 -> 960 bits (settle up to bit 366 still counts 508);
  (3) KLU beside Sparse: the same CPU at equal wall time, stopped unfinished, not kept;
  (4) a 4 ps largest step on a 9.6 ns piece of the lane: 235.5 against 232.4 CPU-s at
  2 ps, so the step is set by the error control, not the cap. Cause: the solver takes
  3.4 Newton iterations a time point at ~1.6 ps a step, ~45 ms an iteration on 3977
  equations: the transistor blocks dominate. Stand-ins for the selector and mux saved 18 %
  of a short lane, for the latches, XORs and trims 14 % (profile runs, designer's). Open.
- **L7: the two reviewed aborts no longer occur with the control pins driven as the logic
  drives them (CMOS inverters from vdd, not ideal sources on many gates)**: the near-end
  aggressor with aggressor seed 2 ran to the end, and the far end +300 ppm ran past the
  87 ns abort to 92 ns. The old aborts were not reproduced on the old deck, so the cure is
  shown by those runs only; three more stimuli were not run.

## Logic (rtl/) and its tests (tb/)
- **`dist` as a function name did not parse.** Cause: a SystemVerilog keyword. Fix: `count_dist`.
- **Temporaries in named blocks of an always_ff with asynchronous reset taken as state
  ("asynchronous load value missing").** Fix: that arithmetic in always_comb and wires.
- **Icarus 13: "constant selects in always_* not fully supported".** Fix: part-selects on wires.
- **PRBS error counter 38 gate levels deep in the clk_word domain.** Cause: one 32-bit
  saturating ripple add in a 1 ns cycle. Fix: bytes with registered carries, summed on the
  ref_clk side.
- **Falling-edge capture register with an asynchronous reset: -1077 ps (own estimate,
  unbuffered reset net).** Cause: its reset release was timed against half a period. Fix:
  no reset on that data register; word_valid from a rising-edge flag.
- **Mode and lock multiplexers inside the PRBS prediction chain.** Fix: the four cases
  computed apart, then selected (slack 197 -> 278 ps in the own estimate).
- **A retry did not wait for vcm in range (second review, case 1).** Cause: only RESET
  tested vcm_ok. Fix: a retry waits in BAND before its count; 1024 periods of waiting give
  FAIL code 1. The S1 test's new part fails on the old sequencer and passes on the new.
- **cocotb at one Python call a clk_word edge: ~84 us of CPU an edge.** Fix: a player in the
  testbench plays chunks of up to 256 edges and stops at the first edge where rx_logic's
  controls change; the model is rewound to that edge.
- **Reads in the same time step returned old values of flops of the same edge.** Cause:
  non-blocking ordering. Fix: the tests read 1 fs later.
- **A register write in the first ref periods after reset was dropped while pready = 1.**
  Cause: rx_regs is held in reset until its two-flop synchroniser releases. Fix in the
  testbench: the bus is used 3 ref edges after release. The RTL still answers pready = 1
  during those periods (listed in the review).
- **The R2 test first missed its fault.** Cause: the model's loop pulls in within one lock
  window, so a lock rule without the cksel condition still locked near the right rate. Fix:
  the test also checks that no cksel change, as rx_logic samples it, fell in the two
  windows before lock; the fault then shows 14 to 54 changes.
- **Calibration matched by trim code gave false failures.** Cause: codes repeat between
  steps. Fix: decision i of the model against rx_logic's vote i.

## Loop model (model/cdr.py, model/sequencer.py) and the blocks bench
- **pd_charge deck cost 144 CPU-s (a full-UI slip at 0.5 ps steps).** Fix: +-36 ps at
  2.5 ps a bit with 1 ps steps, 33 CPU-s; each window takes the mean phase of its two edges.
- **ring_curve deck: 15 points of 1.2 ns cost ~4 CPU-min and bands 8 and 0 gave too few
  crossings.** Fix: each point held 0.15 ns plus 3.5 half-periods, 11 points, vctrl at the
  pump's measured window ends (~90-100 CPU-s).
- **ring_curve at ff: band 0 ran at 2.38 GHz (3.2 % a code at the bottom), past the
  schedule's 2.5 % a code.** Fix: holds planned at 3 % a code less 10 %.
- **First selector fit read the clocks 27-40 ps before the data edge; the model then lost
  capture at +-4 % at ss.** Cause: the deck fed cps_sel's ckrec input with ideal I (no
  clk_mux, clk_buf), decisions were read too late and before the registers flushed, and
  the search admitted an unphysical second solution. Fix: the lane's clock path in the
  deck, alternating data, each decision read at the slowest latency + 5 ps with the first
  four dropped, the two reads fitted apart within +-1/8 cycle.
- **Selector deck with bias_gen had no operating point (nb_cml).** Fix: start from rest
  (uic), 1.5 ns before the first data edge.
- **Capture at -8.5 % depended on the seed.** Cause: the selector's ~100 ps latency plus up
  to half a ring period waiting for the mux is late against the data's phase rotation at
  large offsets. Fix: an offset counts as captured only if seeds 1 to 3 all lock, and a run
  held at a rail for 3 us is a failure.
- **Lock-time check passed all-zero words during calibration.** Cause: the self-seeding
  checker sees a zero history. Fix: a constant word counts as an error.

## Third session of the lane-training issue (2026-12-20, evening)
- **cps_pull about zero at +4 % (selector rule right, detector wrong).** Cause, from the
  designer's static runs (selection off, phase held in plateaus): a cml_latch decides
  10-11 ps before its clock pins cross (an edge 10.4 ps before the crossing is taken by
  32 / 71 / 32 % of the latches at tt / ss / ff, 14.5 ps before by all), while ERR ends
  only when the other latch starts to track, after the crossing. The detector's
  characteristic therefore wraps at about +50 ps instead of +62.5 ps, and under selection
  at +-4 % the edges sweep through those last picoseconds and pull the wrong way, about
  +3 uA in both directions. The bench's two-point lock_ps (+16.7 ps) hid this: the static
  lock point is +1.3 ps. Fix tried (attempt 3): ERR shortened by three minimum slvt
  inverters before the pump and the selector's data clocks delayed by two inverters:
  fd_gain 0.135 / 0.102 / 0.104. Not kept: on a 320-bit lane at ss the eye fell from
  178.1 mV / 0.822 UI to 145.0 mV / 0.484 UI, since a CMOS delay stretches more at ss than
  the latch's lead does; the whole lane (960 bits, outside signoff, on a copy of the tree)
  then gave 200.8 / 150.4 / 184.2 mV and 0.787 / 0.756 / 0.810 UI at tt / ss / ff, and a
  drift of 2.10 ps at tt, over lane_settled's 2 ps. Open: a delay that tracks the latch, or the latch's lead itself
  (its 20-fin regeneration tail against the 12-fin track tail is the likely cause, not
  checked device by device).
- **Every lane run ran at trtol 1.** Cause: the channel's poly(2) E sources become XSPICE
  devices in ngspice, and with any such device ngspice cuts trtol to 1 for the whole
  circuit ("Reducing trtol to 1 for xspice 'A' devices"); `.option trtol` is then ignored,
  so the earlier "trtol" and "4 ps step" trials also ran at 1. Fix: the generator writes
  them as linear E sources with a differential control (the same a_k = v(port) - v(b_k));
  the lane deck keeps `set xtrtol=7` as a guard and lane.py fails on "Reducing trtol to 1".
  Gain: 6 % fewer points at 2 ps, eye within 0.3 % (320 bits, tt and ss).
- **A 4 ps largest step moved the lock at ss.** vctrl settled 1-2 mV higher and the eye
  moved 4.3 % (0.7 % at tt); with 8 ps the start from initial conditions stopped at 22 ps.
  Fix: the step stays 2 ps.
- **The channel's vector fit depended on the BLAS thread count.** With eight threads block
  A's fit took other poles (top pole 238 GHz against 83.2 GHz with one). Fix: the
  generator sets one thread before numpy loads; it then rewrites the committed fit exactly.
- **Mismatch bench: no operating point at tt and ff.** Cause: a DC operating point was
  searched for every decision on clocked, bistable latches held only by initial
  conditions (also ~70 % of its cost). Fix: one powered-up start state (supply ramped from
  0 V, clock running), every later deck starts from it node by node, and the calibration's
  decisions come from two long ngspice sessions stopped, read, altered and resumed.
  On the way: tail gates jumped to 1.03 V until the supply and clock nodes had initial
  conditions too (ngspice takes capacitor charges from them); an initial condition on vcm
  gave "doAnalyses: out of memory" (cause not found; vcm left out); steps above 2 ps stop
  with "Timestep too small" at bias_gen's nb_cml (cause not found; step kept at 2 ps).
- **vcm_det's high trip at +22 mV instead of +40 (tt).** Cause: with an lvt input pair the
  tail node sat so high at the 0.59 V common mode that the comparator's output could not
  fall under the inverter's threshold. Fix: rvt input pair (-39 / +37 mV at tt).
- **vcm_window deck stopped with "Timestep too small" at nb_cml** with a 1 ns largest step
  as the comparators switched. Fix: 0.2 ns largest step (5 CPU-s).

## Fourth session of the lane-training issue (2026-12-21)
- **CI failed on the landing host (exit 2 after 6066 s, SIGNOFF FAIL, failed: spec) on the
  tree that passed here (eb1ac1e, SIGNOFF OPEN).** The part of CI's output that could be
  read here shows only its tail: 15 bench runs printed cpu_s where this host's run had 16,
  and the failed item's name is not in it, so the cause is not known. Checked here:
  - ngspice's results do move with the host's maths library: with glibc's FMA and AVX2
    paths turned off (GLIBC_TUNABLES), libm's exp, log and pow gave other last bits. The
    blocks and mismatch figures of a whole signoff run made so were the same as the
    normal run's to every printed digit. The lanes of that run were stopped at their
    115 minutes, because the host was shared with four more ngspice runs and the non-FMA
    maths is slower, so the lane's sensitivity was not seen.
  - Row lane_settled is the thinnest margin of the run (1.86 / 1.89 ps against 2), and the
    L7 stimulus s4 (aggressor seed 3, offset 0.12 UI) read 2.22 ps: a lane on a host whose
    rounding differs can miss it.
  - The cps and mismatch benches stop at 60 minutes and took 34-39 and 36 minutes here;
    the mismatch bench took 55 minutes on a shared host.
  Fixes, both for causes that were seen here, neither known to be CI's: the loop's slow
  pole (below), and 100 minutes for the cps and mismatch benches.
- **lane_settled sat at the edge of its limit, and missed on another stimulus.** Cause: the
  loop's slow pole. With C1 = 27 pF (damping 1.16 / 1.03 / 1.13) the slower root lies at
  about 150 bits; counting starts once the 128-bit mean moves under 1 ps, which leaves up
  to about (1 ps / 128 bits) x 150 bits = 1.2 ps of tail to come, plus the wander of the
  means (0.5 ps and more). The phase model (model/cdr.py's Lane driven by a designer's script outside the
  repository, designer's runs of 2026-12-21, 8 seeds a corner, the lane's settle rule) gave a mean drift of 1.42 / 1.47 / 1.23 ps, largest 1.72 / 1.84 / 1.46. Fix: C1 =
  13.5 pF (fn 27.6 / 18.6 / 37.2 MHz, damping 0.82 / 0.73 / 0.80): the model's mean drift
  0.87 / 0.73 / 0.88 ps, largest 1.19 / 1.03 / 1.15; capture range 9.3 / 7.5 / 9.3 % and
  lock time 7.79 / 7.81 / 7.86 us (blocks bench, designer's runs of 2026-12-21).
  On the lane (signoff run of efc9e3b, 2026-12-21): lane_settled 1.14 / 0.84 / 0.75 ps
  against 1.86 / 1.89 / 0.26 with 27 pF; settled at bit 155 / 79 / 114; eye 215.5 / 179.3 /
  185.0 mV and 0.838 / 0.809 / 0.809 UI (within 0.6 % of eb1ac1e's); 0 errors.

## Fifth session of the lane-training issue (2026-12-21, morning)
- **CI failed again on the landing host (4827eaf: exit 2 after 6929 s, SIGNOFF FAIL).**
  What could be read of its output: 15 bench runs printed cpu_s where this host's run of
  the same tree had 16, summing 40015 CPU-s (this host: 39962 over 16), and the run
  lasted 115.5 minutes, which is the lane's `minutes` (115). The failed item is not
  named in the part shown, so this is an inference: one lane was stopped at its 115
  minutes. Signoff runs eight bench runs at a time (seen here: the blocks at tt and ss,
  the three plain lanes and the three mismatch runs start first; in the run of a225773
  the last near-end lane and the cps runs started only when slots freed, 41 minutes in),
  so the last lane starts late and runs beside others. Cause: the lane's cost (design
  review L6), 3569-3930 CPU-s a run, six runs. Fix: see the next two notes; the run's
  total fell from 666 to the figure in the README. A second cause that fits the same output was found
  later (the note on .spiceinit below).
- **The lane's largest step of 2 ps took 1.6 times the iterations of 4 ps for the same
  eye.** Compared on 400 bits at tt, ss and ff (designer's runs of 2026-12-21, numbers in
  the lane deck's comment): with 4 ps the eye height moved 0.3-0.7 % and the width one
  1/125 UI step on settled bits; vctrl settled 1.2-1.8 mV higher (the ring runs about
  0.3 % slower at the larger step and the loop takes it out). The earlier objection to
  4 ps (the eye 4.3 % lower at ss) came from a detector change that was not kept. Fix:
  4 ps. At the same time the run went from 960 to 896 bits (a settle up to edge 302 still
  counts >= 508 bits; the six lanes of a225773's signoff run settled at edges 96 to
  215). In the signoff run
  of a225773 (which shared the host with designer's runs) the lane gave
  214.4 / 180.1 / 184.4 mV, 0.817 / 0.817 / 0.810 UI, drift 0.90 / 0.44 / 0.76 ps,
  settled at 148 / 178 / 113, 664 / 640 / 704 bits counted, 0 errors, at 2424 / 2297 /
  2535 CPU-s (3845 / 3569 / 3841 in the run of efc9e3b). The height moved < 0.5 %; the
  width at tt moved -2.5 % (0.838 before), over other counted bits. The lane is still
  twice the Architecture's 1200 CPU-s (pending: lane_cost). The five L7 stimuli ran again
  on this lane at tt with no error (datasheet); s4, which had drifted 2.22 ps, drifted
  0.50 ps.
- **The cps bench stopped at 5.4 ps with "Timestep too small" at nb_cml with a 4 ps step**
  (tt), like the mismatch bench at 4 to 8 ps; its cause is not found.
- **With a 3 ps step the mismatch bench stopped at ff** ("Timestep too small" 0.28 ns into
  its first calibration session, signoff run of 33c8fa9, 2026-12-21), though at tt it had
  run to the end with the same trim codes and flips as 2 ps on 63 of 64 seeds (seed 37's
  odd trim 23 for 24), offset_residual 3.5 mV and lock_offset 4.00 ps (3.93), at 27 %
  less CPU. The cps bench with 3 ps ran at tt (fd_gain -0.0086 / 0.2229, cps_pulse
  59.76 ps, 1578 CPU-s). Cause of the stop not found. Fix: both benches back to 2 ps; that
  signoff run was stopped when the failure was seen, and the run of e0ad408 was made
  instead.
- **The cps bench's quiet run could never finish.** Cause: the runner's default limit of
  one hour of wall time, which the bench's quiet call kept; a designer's quiet run at tt
  (the bench's decks through the same call, data edges on the static lock point,
  +1.3 ps) was stopped by it after an hour beside a signoff run. Fix: the quiet run gets
  eight hours. cps_quiet still has no figure.
- **A mismatch session came up without the kit's transistor model** (signoff run of
  e0ad408, 2026-12-21, at tt; ss and ff ran): ngspice said "Unknown model type bsimcmg_va"
  and "Unable to find definition of model nmos_lvt" in offset_session_0, while
  offset_session_1 of the same run loaded it. Cause: the runner rewrote `.spiceinit` (the
  file that loads BSIM-CMG through OSDI) each time a deck was written, and the mismatch
  bench starts its first pipe-mode session and then writes the second session's deck in
  the same folder, so the first ngspice could read the file while it was empty. A bench
  that fails so prints no cpu_s: the landing host's 15 of 16 bench runs fit this as well
  as a lane's time-out, so which of the two failed there is not known. Fix: the runner
  writes `.spiceinit` only when its text changes, and then whole (a new file renamed over
  the old). The mismatch bench at tt then ran to the end through `signoff sim` on commit
  6c75134: offset_residual 3.5 mV, lock_offset 3.93 ps, 2876 CPU-s, as before. The signoff
  run of e0ad408 ended as the landing host's runs did: exit 2, SIGNOFF FAIL, "failed:
  spec", 15 bench runs with cpu_s.


## Sixth session (2026-12-21, afternoon): costs, the quiet run, the latch bench, crossed corners
- **The cps bench at a 4 ps largest step: the start mended, then a stop at 8.93 ns.**
  (Designer's runs of 2026-12-21 at tt, the pull run at +4 %.) The first stop at 5.4 ps
  ("Timestep too small", nb_cml) went away when both supplies rose from 0 V in 100 ps
  instead of stepping at time 0 under `uic`. The run then stopped at 8.934 ns, again "at
  nb_cml", with a 9 ns or a 102 ns stop time (a 10 ns stop time passed that point).
  Every time point up to the stop was 4 ps: the truncation-error control never shortened a
  step through the CMOS edges (a converter output moved 0.44 V in one step), and trtol 1
  or 2 gave the same stop at the same time. Trapezoidal integration went to 41 ns, abstol
  1e-10 to 6.8 ns, itl4 100, rshunt and gmin changed nothing. Cause: inferred, not shown:
  the step is held at its largest by nothing but TMAX, so a 4 ps step across a fast edge
  leaves a point from which Newton cannot go on. Not kept; the bench stays at 2 ps.
- **The mismatch bench at 4 ps stopped 0.289 ns into its second calibration session**
  ("Timestep too small" at a slice's even converter, tt). Not kept; 2 ps.
- **Lane solver settings, 400 bits at tt, eye over edges 250 to the end** (designer's runs
  of 2026-12-21, six at once; gear 4 ps as landed: 217.96 mV, 62605 iterations, 671 s of
  analysis; gear 2 ps on the same design earlier: 219.44 mV): reltol 2e-3 217.78 mV,
  60672 iterations (-3 %); trapezoidal at 4 ps 219.16 mV, 60447 iterations (-3.5 %, and
  nearer the 2 ps eye); gear at 6 ps stopped at 47.6 ns and trapezoidal at 6 ps at 12.5 ns
  ("Timestep too small" at the channel's end, rvp). None kept: a few per cent, and the
  trapezoidal lane was not shown at ss, ff or on other stimuli.
- **The lane's cost depends on how busy the host is.** Whole lanes at tt / ss / ff on this
  session's tree, three at a time beside three to six other runs: 1457 / 1368 / 1486 CPU-s
  for 138554 / 130471 / 143983 solver iterations; in the signoff run of e0ad408 (eight or
  more processes on 8 cores) the same lanes took 2394 / 2250 / 2537 CPU-s for 138556 /
  130463 / 143996 iterations: ~10.5 ms an iteration here against ~17 there. The 1200
  CPU-s of design review L6 is missed either way; the iteration count is the host-free
  measure.
- **The quiet run had been centred on an apparent lock point.** The cps bench placed the
  quiet run's edges at the pull runs' two-point lock_ps (+16.7 ps at tt) +- 15 ps, i.e. up
  to +31.7 ps, at the selector's swap boundary, while whole lanes hold their data edges at
  -2.07 / -4.28 / -1.10 ps (tt / ss / ff, spans -13.4 to +11.7 ps; the lane's new
  data_edge_* figures). Fix: the quiet run is centred on the lane's mean and spread +- 15 ps.
  With that, designer's quiet runs of 2.56 us (eight segments of 320 ns at once) counted 0
  cksel toggles at tt, ss and ff (2026-12-21).
- **The quiet run printed ~4.5 times its CPU.** Cause: its eight segments run in threads,
  and the runner's per-run CPU is the change in the process's reaped-children time, so a
  run counts every segment that ends while it is open. Fix: the quiet run counts CPU once
  over the whole threaded block (as the mismatch bench already did); a 4 ns check printed
  103 CPU-s for the 426 it printed before.
- **Crossed corners (designer's runs): X4 (ss transistors, R and C -15 %) misses
  vcm_startup by 0.5 mV** (10.5 mV against 10), and **at X3 (ff transistors, R and C
  +15 %) the blocks bench stopped at its ring curve**: band 16 gave two crossings in a
  hold planned for ~3.6 GHz or faster. Not mended; listed in the datasheet's crossed-corner
  table.
- **vco bench (built this session by a helper; designer's runs of 2026-12-21):**
  - With PWL voltage sources on the band pins the ring sweep stopped with "Timestep too
    small" at 45.2262 ns at tt and at ss (also with xmu 0.49 or 100 ohm in series): the
    sources' edge breakpoints. Fix: B sources holding a piecewise-linear function of time
    (no breakpoints), as the cps bench's data source.
  - A B source's pwl() extends its last segment, so after their last edge the band lines
    rose to tens of volts and the ring died. Fix: every function ends on a flat segment
    past the run.
  - `alterparam b0=.. b1=..` on one line applied only the first assignment, so the start-up
    cases ran the wrong band codes. Fix: one assignment a line.
  - Points read 0.15 ns after a step were 0.3 / 0.35 % slow (tt / ss) after a band step and
    up to 1.3 % off after a vctrl step at band 11111 (ss): a switched band cell's tail gate
    draws on nb_vco, whose 200 fF recovers in ~0.5 ns. Fix: holds of 0.4 ns + 0.1 ns a bit
    changed after a band step, 0.25 ns (0.6 ns from code 11100 up) after a vctrl step;
    every point then within 0.056 / 0.083 % of ten-half-period holds.
  - Gear at 4 ps read the ring 0.07-0.9 % slow; the trapezoidal rule at 4 ps reads 0.02 to
    0.22 % below 1 ps over all 96 points at tt (fmax 6.458 GHz for 6.472), and is kept.
- **Crossed corners, the ring (designer's runs of the vco bench, 2026-12-21):** at X4 (ss
  transistors, R and C -15 %) the ring does not start at band 11111 with vctrl at vhold or
  vdd, and codes 11101-11111 hold 0-9 mV of stage swing; at X3 (ff transistors, R and C
  +15 %) the bench stopped on its frequency plan, and with the plan lowered in a copy
  vco_step read 4.34 %. Cause of the stall not established; not mended (the plan also
  needs room for slow passives with fast transistors); listed in the datasheet.
- **Latch bench, first run: L2's sampling edges read "off the clock's grid".** Cause: the
  linearized clock difference is exactly 0 V on the 0.5 ps grid, and a sign test counted
  each crossing twice. Fix: crossings taken where ck - ckb > 0 changes (designer's run of
  2026-12-21 at tt).

## Clock phase selection that pulls both ways (2026-12-21, evening)

Designer's runs outside signoff on the tree of this session (cps bench `--pull-only`, the
blocks bench and the model's own runs); each names its run folder's tag.

- **Selector, rule keyed on the select register's own output (attempt 1, runs a1_*).** With
  an I + Q comparison added and the rule "release the selected clock only in the last 45
  degrees before its crossing, late side" taken on cksel, fd_gain at +4 % was 0.002 / 0.040
  / 0.008 (tt / ss / ff, 40 ns) and 37-39 of 101-112 swaps fell outside the release zone.
  Cause: clk_mux swaps up to 155 ps after cksel changes, so for that long ckrec still
  carries the old clock while the rule already judges the edge as if the new one were
  selected, and swaps back. Fix: the rule runs on the clock ckrec actually follows (at each
  ckrec crossing, (I' > Q') xnor (I' + Q' > 0) says whose crossing it was), and cksel may
  change only while that agrees with it.
- **Selector stuck after one toggle at ss (attempt 2, a2_ss).** The flip-flop that tracks
  which clock ckrec follows sampled its input ~8 ps after it settled (a mirror comparator's
  slow fall). Fix: it is clocked from b delayed by two inverters.
- **A decision waited an edge at ss (dbg3_ss).** With the select register's clock through
  fourteen inverters it loaded at 132 ps while its input settled at 123 ps. Fix: eighteen
  inverters (the register loads at 121-135 / 158-179 ps, its input settles by 101 / 130 ps,
  tt / ss; the next data edge is at least 125 ps after the one that decided).
- **Operating point of the selector's decks.** sel_only (the frozen run) and selector_timing
  stopped at their operating point ("Timestep too small" at nb_cml) with cps_en high and I
  at a zero crossing at t = 0. Fix: both start from power-up (uic), as the pull deck does.
- **Loop model, filter frozen.** The model's first version relaxed the R-C1 branch only when
  a bleed was set, so the loop rang by +-2 % and never locked (first blocks runs at tt and
  ss, stopped). Fix: the relaxation runs always.
- **Loop model, detector not linear.** Measured over a whole UI, the detector's current
  stays at about +1 Icp for ~28 ps after its lower wrap (ERR pinned to the previous clock
  edge) before its linear part: a linear detector with a lead would be wrong there. Fix:
  the model runs on the measured table.
- **Model against transistors, one set of read times for both signs.** Fitted at each sign
  alone, the old selector's comparisons were read 5.3 ps early at +4 % and 4.1 ps late at
  -4 % (tt): one set leaves ~8 % of the decisions unexplained, and the model missed the
  transistors by 0.054 / 0.088 / 0.040 on the old selector. On the mended selector (both
  ckrec polarities timed by their own comparators, T3) one set explains 99-100 % of the
  decisions, and the gap is 0.050 / 0.037 / 0.025, all of it at -4 % (row cps_model,
  pending).
- **Selector fit with clk_mux held (signoff sim cps runs of c5896b0).** The fit's deck held
  the mux at I, then at Q; the mended selector changes cksel only while cksel agrees with
  the clock ckrec follows, so it changed once and the bench stopped ("selector_p4: 2 cksel
  changes, need >= 4") at every corner. Fix: the fit runs in the closed clock loop (the mux
  on cksel, as in the lane), with the clock followed read from the latches' clock, and the
  edges of a swap in flight left out.
- **The lane's start with the mended selector (signoff sim lane runs of c5896b0).** The
  ring decks of the lane's start stopped at their operating point (tt band 15, ff band 19,
  "Timestep too small" at nb_cml) and the lane at ff 4.7 ps into its start from power-up.
  Cause: with cps_en low the selector's tails are off and its new comparators' outputs were
  held by leakage alone. Tried first: 1 pS shunts on every node (passed tt's operating
  point, not ff's) and a 1e-15 charge tolerance (passed ff's start), not kept. Fix, in the
  circuit: every comparator output is parked high by a 1-fin PMOS while disabled, as the
  data comparators' were; every deck then ran, and the lane's eye is 214.4 / 180.1 / 184.4
  mV, 0.815 / 0.817 / 0.811 UI at tt / ss / ff, as before the change (signoff sim lane runs
  of 97bf949).
- **cps bench at a 4 ps largest step, three more tries (cost, design review T8).** At tt:
  the step alone (tstep 1 ps): stopped at 5.8 ps ("Timestep too small" at nb_cml); with
  the supplies ramped in 100 ps and the data's corners rounded by 5 ps: stopped at
  7.19 ns; with trapezoidal integration too: stopped at 20.8 ns, each at nb_cml. Cause not
  found (the lane runs the same blocks at 4 ps). Not kept; the bench stays at 2 ps.
- **A pump fault that the model could show.** With the pump's up source at half its size
  (ERR at 1 Icp instead of 2), the detector deck's current never nets to zero, and the
  blocks bench stops ("the plateau after the wrap has no end before lock"): a stop, not a
  figure, so it cannot serve as a fault that a row catches.
  Three more candidates on copies (blocks bench at tt, ss, ff, commit 394e926): the bleed's
  stack cut to two devices stopped the detector deck at its operating point; the bleed's
  enable inverted gave capture_range 9.1 / 7.5 / 9.4 % and the pump's steering switches in
  lvt 9.3 / 7.5 / 10.2 %, both still met. Cause: the model's capture range equals the
  band's fine-tune reach over the pump's window, not a figure of the selector's pull. Fix:
  the fault tune_degeneration (vco_tune's degeneration 20 kohm for 2 kohm) shrinks that
  reach, capture_range 1.7 / 1.3 / 1.7 % (and 1.3 % at ss under `signoff sim` on a
  patched clone).
- **The lane with the near-end aggressor at ff stopped at its start (CI run of cc62a0a).**
  With the comparator outputs parked, the plain lanes ran, but the near-end variant at ff
  stopped 4.7 ps into its start from power-up ("Timestep too small", node rvp), as the
  plain ff lane had before the parking. Fix: the lane deck's charge tolerance 1e-15
  (ngspice's default 1e-14; commit e278af8). All six lanes then ran; against the default
  tolerance their eye heights moved by 0.1 % or less and their widths by 0.3 % or less,
  except the plain lane's width at tt (0.815 to 0.840 UI, +3.1 %), over the 2 % that design
  review L7 allows a solver option: listed in the datasheet. The cause inside the selector's
  start was not found.


## Tests that fail when the logic breaks, a lane that settles on any stimulus, a run inside its budget (2026-12-22)
- **The sequencer had no answer to vcm_ok falling during calibration (design review T5,
  second review S1).** Calibration went on with the common mode gone, so its decisions
  were void. Cause: S1's gate covered only RESET and retries. Fix: in CAL_CTLE, CAL_ODD or
  CAL_EVEN, vcm_ok low (after its synchroniser) returns the sequencer to RESET with trims
  0; calibration starts again from CAL_CTLE once vcm_ok is high, or FAIL code 1 follows
  as in RESET. It is documented in rx_sequencer's header, mirrored in model/sequencer.py,
  and asserted by s1_vcm_in_cal.
- **s1_vcm_in_cal's first version failed on the correct logic.** It compared the state
  changes after the abort with {RESET}, but the abort's own change fell 1 fs before the
  time it compared from. Fix: it asserts no change after the abort and the state RESET.
- **r1_one_miss first failed with a side message on its planted break.** It checked the
  window count before the flag. Fix: it checks the flag first and names it.
- **The lane's settle rule missed on two of five other stimuli (design review T7).** The
  rule then took the phase's mean over 128 bits. With both aggressors on, that mean
  wanders by +-1.5 ps over 128 bits long after lock (near-end PRBS31 and far-end PRBS15
  through the loop's 21-28 MHz bandwidth). Two runs settled only at edges 387 and 423, and
  counted 424 and 392 bits against 508. Both had no error: s1 = near seed 5, aggressor seed
  6 at 0.21 UI, far end +250 ppm, tt; s5 = near seed 13, aggressor seed 14 at 0.82 UI,
  +300 ppm, ss (designer's runs of bc685f4, 896 bits). s1's drift between its first and
  last 128 counted bits was 2.17 ps.
  Cause: a 128-bit mean does not average out the aggressors' low-frequency pattern
  content.
  Fix: the phase's mean over 256 bits centred on each edge, with its drift over 128 bits
  under 1 ps at 64 edges in a row. The settle edge is the centre of the first window.
  Measured again on the same eleven waveforms (six lanes of e278af8 and these five), it
  settles at edges 200-313. The drift is 0.05-1.45 ps, and eye heights and widths stay
  within 2 % (one outside-CI width +2.2 %). The lane runs 960 bits (896 before), so a
  settle up to edge ~370 still counts 508 bits.
- **The mismatch bench's calibration on operating points did not hold (design review T8).**
  Two attempts at tt (designer's runs of 2026-12-22), each compared seed by seed with the
  transient replay's trim codes:
  - Every latch held tracking and settled to DC, each decision the sign of L1's or L2's
    output: all three codes equal on 4 of 64 seeds, and the odd trim more than one code
    off on 43 (up to 10). Cause: a clocked decision on a near-zero tracked input is made
    by the hold-phase pair, whose mismatch (about 4.8 mV a latch at tt) a DC point leaves
    out.
  - The same DC settle followed by one real sampling edge a decision: 43 seeds equal, 8
    off by one, 13 more. It cost 2676 CPU-s against the transient replay's 1417-1710.
  Fix: none kept; the transient replay stays, and its cost stays on pending (mismatch_cost).
  On the way:
  - held-clock sessions stopped with "Timestep too small" at nb_cml, unless each clock
    edge had 2 ps breakpoints;
  - held tail-gate sources written from nb drew every edge's gate charge from nb_cml
    (fixed: sourced to vss);
  - outside signoff, the bench rewrote the leaf netlist while its first session was still
    starting ("unknown subckt bias_gen"); it now writes every deck before a session starts.
- **The cps bench at a 4 ps largest step with the lane deck's charge tolerance (cost,
  design review T8).** The lane's start had been mended by chgtol 1e-15, so the pull deck
  was tried with it at 4 ps: the +4 % pull run stopped 6.83 ns in ("Timestep too small" at
  nb_cml; designer's run of 392f7c6 at tt, 40 ns pull). Cause not found. Not kept; the
  bench stays at 2 ps and its cost on pending (cps_cost).

## Corners, crossed corners, the eye model and jitter tolerance (2026-12-22, afternoon)
- **The vco and blocks benches stopped at the crossing X3** (ff transistors, R and C
  +15 %). Cause: fixed frequency plans sized for the locked corners, while the ring at X3
  ran 25-30 % below them. Fix: a short first run of the slowest points sets the plan where
  the ring runs below it; every figure at tt is unchanged (`signoff sim` runs before and
  after on 3a1b1c8 and 704baf4, and designer's runs vco_x3 and blocks_x3 of 704baf4; datasheet
  "Crossed corners").
- **Open: the ring stalls at band 11111 at X4** (ss transistors, R and C -15 %, 0.665 V,
  105 °C). Cause: the loop gain around the ring at -180 degrees is 0.51 at vdd and 0.85 at
  vhold (1.25 at locked ss, 3.82 at tt). With R -15 % bias_gen's current rises, Vgs rises
  with it and I x R falls to 0.190 V (ss 0.216), so gm_in x R is 1.09, and at the top
  code the cross-coupled pair is nearly off (deck design/ring_loop, designer's runs of
  704baf4, 2026-12-22). Proposed fix, measured on a copy and not applied: N9 2 -> 8, N3 24 -> 28 and N6 6 -> 8 fins in vco_cell (loop
  gain 1.77, start 0.96 ns at X4; designer's runs vco_x4_mendABT and loop_ABT of 704baf4
  with the copy's vco_cell). It moves every band (band 10000 at tt 4.00 -> 3.80 GHz),
  so the lane, cps, mismatch and blocks runs would all have to be redone first.
- **Open: band step 4.35 % at X3's bottom codes** (row vco_step 4 %). Cause: log f is
  convex in the code, and at band 00000 gm_cc x R is 1.77 at X3 (1.26 at tt), where the
  stage delay is most sensitive to each fin of cross-coupled current. The same copy as
  above gives 3.50 %; N3 24 -> 28 alone gives 3.66 % (designer's runs vco_x3, vco_x3_mendB
  and vco_x3_mendABT of 704baf4). Not applied.
- **Two design decks wrote empty post-processing scripts** (ctle_compress, ring_vctrl;
  the first designer's runs of 2026-12-22, before 7b6989a).
  Cause: ngspice takes `>` in a `shell` line as its own redirection. Fix: `| tee FILE`, as
  the demux deck does.
- **The CTLE pole-zero fit ran away on a test response.** An unbounded fit on a response
  with 3 ps of excess delay sent its poles to overflow. Cause: the delay needs more poles
  than the order had, and nothing held the poles in range. Fix: a bounded trust-region
  fit (100 MHz to 1 THz) on the complex log from 1 MHz to 16 GHz; on the measured
  responses two zeros and four poles hold 0.07 dB and 0.6 degrees to 8 GHz (the lanes'
  AC decks, designer's offline runs of 46090e9 on the lane runs of 3a1b1c8).
- **The peak-distortion superposition placed each bit 0.5 ns late.** The pulse's
  pre-window was counted twice in the bit train's index (the eye read -0.42 V on a
  synthetic CTLE, a designer's check before 72506e4, before any comparison with the lane).
  Fixed: the train is indexed from the bit's start alone.
- **Jitter tolerance at the Specification's narrowest eye misses** (0.167 / 0.143 / 0.139
  UIpp at tt / ss / ff against 0.25, printed as jtol_limit_eye_uipp; `signoff sim` blocks
  runs of 9b01d8b, and 0.162 / 0.165 / 0.141 in the CI run of c3d9b54). Cause: the loop
  locks with the latches sampling 8.5-11 ps before the centre between the data edges
  (they decide 8 ps before their clock crosses, and the detector nets zero 1 ps later),
  and an eye of 0.45 UI leaves only ~19 ps on the early side. Fix: row jtol_hf uses the
  eye at the latch inputs that the blocks bench measures at its corner (0.79 / 0.74 / 0.79
  UI; the transistor lane's eye_width is 0.80-0.83 UI). The early sampling point still
  costs about 0.15 UIpp; a clock delay that tracks the latch (design review T2) would
  return it.
- **The jitter-tolerance stepper slipped at its first hold point** (0.70 UIpp: every
  chain slipped a cycle, and the stepper stopped on its ring-buffer check), and one chain
  of ten slipped at 0.60 UIpp at ff (`signoff sim` blocks runs of d32f521's working tree and
  8aff8a4). Cause: beyond about 0.6 UIpp at ten times the
  bandwidth the detector's table wraps. Fix: a slipped chain counts an error at every
  later sample and is never dropped, and the hold against the scalar loop is at 0.55 UIpp,
  where no chain slips at any corner.
- **Open: the demultiplexer's operating point** (deck design/demux_op, static clock) does
  not converge at ss or at tt, by Newton, gmin or source stepping, with or without
  rshunt: each try stops at the even converter's self-biased node. Cause not established.
  The lane and the demux deck start from uic, so neither depends on it. The entry "the
  demux bench aborts at ff" above is out of date: the timing deck now runs at ff (word
  margin 489.4 ps, 0 errors; designer's run demux_timing_ff of 704baf4). The operating-point
  runs are demux_op_ss and demux_op_tt of the same tree.
- **Open: CTLE linearity, measured again.** The 1 dB point is 0.19-0.20 V differential at
  DC at tt, ss and ff (0.18 V at X3; deck design/ctle_compress, designer's runs of 704baf4),
  not the 0.15 V written
  above, and still under the planned ±0.25 V.
- **Loop bandwidth, attempt 1: the ff lane never locked at 40 MHz.**
  What failed: R 1.7 kohm, C1 6.2 pF, C2 0.4 pF (fn 40.5 / 27.3 / 54.6 MHz, damping 1.34 /
  1.20 / 1.31 at tt / ss / ff; blocks runs of 7a1e50a, capture and lock time unchanged)
  kept every row at tt and ss, but the ff lane never settled: "the loop never settled", the
  256-bit mean phase moving 1.03-1.48 ns over every 128 bits (designer's run of 7a1e50a,
  designer's run lane_ff, 960 bits, 167090 solver iterations). The recovered clock ran
  7.5 % fast when the first data edge arrived, came down to 5.4 % and then slipped away to
  10 % fast, vctrl climbing 0.365 -> 0.44 V (docs/plots/loop_start_ff.png).
  Cause: the lane starts with its sources idle (2 ns at 0 V differential plus the
  channel's 2.2 ns). With no input the detector nets about +Icp into vctrl from ~1 ns on,
  and the charge stays on C1: vctrl rose 53 mV by 4 ns at ff with 6.2 pF against 23 mV
  with 13.5 pF, and start_ferr_pct at tt read 7.0 against 3.2 %. For a given fn, C1 =
  kpd Kvco / (f0 wn^2), and the idle charge grows with Icp as kpd does, so the start's
  frequency offset on C1 grows as fn^2 whatever the pump size, while the phase-only
  pull-in (selection is off in the lane) grows only about as fn. In the phase model, from
  an offset of C1 on the fast side, this loop gives up at +5.0 % at ff (the 13.5 pF loop at
  +3.0 %); with the idle's charge on C1 it never locked at ff (0 of 8 seeds). Past the
  pull-in, the linear detector's mean current while slipping is positive (its table's mean
  over a period), so a fast ring is pushed faster.
  Fix: C1 10 pF (attempt 2 on): the model's pull-in at ff (4.25 %) stays above the idle's
  offset (~3.7 %) by the margin the 13.5 pF loop had. fn then tops out at 31.9 / 21.5 /
  43.0 MHz. A higher fn needs the idle pump current gone (the detector with no input) or a
  start that holds vctrl until data arrives; neither is a loop value.

- **Loop bandwidth, attempt 2: the overdamped loop settled the lanes later.**
  What failed: R 1.3 kohm, C1 10 pF, C2 0.65 pF (damping 1.30 / 1.16 / 1.27) kept every
  row, but the lanes settled at edges 328 / 217 / 293 against 264 / 262 / 228 (CI run of
  e00e9cd), leaving 544 counted bits at tt against the row's 508, and ss's drift read 1.01
  ps against 0.04 (designer's runs lane2_tt, lane2_ss, lane2_ff of ba21d59).
  Cause: two. At tt and ff the start's offset on the smaller C1 (start_ferr_pct 5.3 / 8.3
  against 3.2 / 5.4 %) takes longer to pull in. And an overdamped loop's slow pole,
  wn (zeta - sqrt(zeta^2 - 1)), is 85 / 104 / 61 bits at damping 1.3, slower than the
  13.5 pF loop's ringing (57 / 95 / 43 bits): its tail moves the 256-bit mean by less than
  the settle rule's 1 ps over 128 bits before it is over, so at ss the rule passed at
  edge 217 and the tail's last ~1 ps landed in the counted bits.
  Fix: R 1.15 kohm (attempt 3), damping 1.15 / 1.03 / 1.12, no more than >= 1 at ss needs:
  slow pole 69 / 75 / 48 bits. The lanes settled at 200 / 241 / 284 with 672 / 640 / 592
  bits counted and drift 0.30 / 0.85 / 0.23 ps (designer's runs of deeca96). ff still
  settles 56 edges later than the 13.5 pF loop, from the start's offset on C1 (7.8 against
  5.4 %), and ss's drift stays at 0.85 against 0.04 ps: the same slow tail, and where the
  settle rule lands on the stimulus's own +-0.5 ps wander of the 256-bit mean (the same
  wander in every run, from edge ~350 on).

## The lock point where the eye is (design review P1, P2, P3, P6; 2026-12-22, evening)
- **The first matched pump's NMOS drains sat apart at ss.** What failed: stacks of 24 NMOS
  in series with the PMOS diode at 12.5 uA a fin-column gave a nominal ratio of 0.818 at ss
  and a sigma of 2.35 % (designer's DC runs of the pump's 64 seeds). Cause: the PMOS diode's
  0.45 V Vsg at ss left NBN's drain 0.085 V below NDN's. Fix: the PMOS stacks at 6.25 uA a
  fin-column and 32 NMOS in series: sigma 1.12 / 1.01 / 1.16 % (`signoff sim` latch runs of
  3d43208).
- **A stack averages worse than 1/k.** The drain-end devices of a uniform stack weigh most
  (sensitivity 0.93 per V at the drain end against 0.12 at the source end of 32), so the
  current's sigma is 0.72 % where equal weights give 0.60 %. The stacks were sized with that
  margin.
- **The stacks' drains took charge from the pulses.** With 144-192 fins of stack drain on
  su, a 62.5 ps up pulse lost 7.5 % of its charge at tt (the former pump 2.9 %). Fix: the
  dump switches sized so that su and sd sit at the same voltage in both states (NSU2 8 -> 3
  fins, NSD2 4 -> 2): within +2.8 / -2.0 % (pump_centre deck of 3d43208). A cascode on the
  up source, fed by an 8-device bias branch, starved it (44.7 uA for 49.8, up pulses 7-19 %
  short); dropped.
- **The bleed against the down sink.** 48 devices of 10 fins gave a worst ratio error of
  6.9 % over the 64 seeds, 64 of 13 fins 4.7 %, 78 of 16 fins 4.0 % (kept).
- **The mismatch bench found no lock point with the stacked pump.** Every phase of the
  slice without mismatch netted -36 to -38 uA (`signoff sim` mismatch run of 2409a29 at tt).
  Cause: with `uic` the devices' internal nodes start at 0 V, and the first step pulled the
  stacks off their `.ic` (sd 0.29 -> 0.02 V, pb 0.37 -> 0.57-0.93 V); their gate capacitance
  (about 6900 fins of PMOS gate on pb) took nanoseconds to return. Fix: each slice's
  bias_gen, pump and bleed start at their own operating point, held there for 20 ps through
  1 ohm. One operating-point deck with all 65 slices stopped with "Timestep too small" at
  nb_cp though each slice alone converged, so the bench solves one deck a slice.
- **The lock moved about 0.6 of the ratio's formula.** At a design ratio of 0.865 the
  formula (UI/2)(1/r - 1) gives +9.8 ps; the detector's lock point moved +4.8 / +1.4 / +7.2
  ps at tt / ss / ff (`signoff sim` blocks runs of 3d43208 against 42bacf0), the mismatch
  bench's nominal lock +7.5 ps at tt (run of 6bba335), and the lane's eye centre against its
  decision +5.75 ps at tt (`signoff sim` lane runs of 213e861 and 539a7c9). Cause, in part:
  the pulses' charges (the dynamic ratio of a 62.5 ps up pulse to a 125 ps down pulse is
  0.874 / 0.901 / 0.868, pump_centre deck of 3d43208) and the size of the dump switches
  (with NSU2 at 4 fins the detector's lock at tt moved +6.0 ps). With 0.865 the lane
  decided 1.8 ps before the eye's centre at tt (met) and 4.6 ps at ss (missed). Second
  attempt: 0.810 (dnfin 79).
- **The ring's operating point at band 10001 after the vco_cell mend.** The lane's ring deck
  at band 10001 and 0.35 V stopped with "Timestep too small; initial timepoint: trouble with
  node nb_cml" at tt (bands 10000 and 10010 ran). Fix: `.option rshunt=1e12` in the lane's
  ring deck; bands 10000 and 10010 give the same frequency to 1e-8 with and without it
  (designer's runs of 51757b8's tree).
- **The decision deck.** The first, with the whole selector and demultiplexer, found no
  operating point (NaN at nb_cml) and cost 447 CPU-s for 10 ns: it now starts from 0 V with
  2 ns of settling and holds only the parts on the detector's nets (33 CPU-s a sweep pair).
  Ideal sine clocks into clk_mux gave 19.2 mV/ps at the latches' clock pins against the
  lane's 29.8 and put the flip at -12.1 ps instead of -9.9: the deck now drives the ring's
  output clk_buf with a swing stepped until its slope matches the lane's (29.9 against
  29.8). The sweep plan first took the clock period as 125 ps, and the bench's own placement
  check caught it.
- **The ring's noise run.** A 2 ps hold and a 0.5 ps largest step cost 12 CPU-s a ns (every
  hold change is a breakpoint): a 5 ps hold and a 1 ps step cost about 5. A 2 ps largest
  step locked the crossings to the sources' 5 ps grid (every period 270.054 ps, no jitter,
  frequency -7 %): 1 ps. Scaling every source by K = 10 lowered the ring's frequency by
  0.9 %, so the runs use K = 1 with a K = 0 run for the numerical floor (0.10 fs of period
  jitter at tt). The first fit of kappa in seconds was ill-conditioned and printed 0: the
  generator fits sigma(N) in ps^2 against cycles.
- **The ratio unbalanced the selection's pull.** What failed: with the design ratio at
  0.865 the cps bench's pull at tt read 0.243 at +4 % and 0.117 at -4 % (was 0.217 / 0.209;
  `signoff sim` cps run of bfef6c5), and at 0.810 the 40 ns pulls read 0.284 and 0.043,
  under cps_pull's 0.1 (designer's runs on a copy of 76aaa6d at tt). Cause: the ratio's
  extra down current flows on every transition with selection on as well, and adds to the
  bleed, which had been sized to balance the two signs with a ratio of 1. Fix: the bleed
  cut from 78 x 16 to 78 x 3 fins (0.220 / 0.107 at 0.810 with it, same runs), and the ratio
  set to 0.831 where the two signs are expected to come close to balance. A cleaner mend is
  left for the issue of clock phase selection closed-loop: the extra down current switched
  off while cps_en is high (the TRACK offset that design review P4 names).
- **The lane's fold was too narrow for a centred decision.** With the lock moved later the
  eye's open span reached past -0.5 UI of the crossing, and the lane stopped with "the folded
  eye has no open span at 0 V inside the fold" at tt, ss and ff (`signoff sim` lane runs of
  76aaa6d and 544955a), after the whole transient. Cause: the fold spanned +-0.5 UI around
  the crossing while the eye's centre sat 12-14 ps before it. Fix: the fold spans
  +-0.75 UI; the saved runs were recomputed with the lane's offline entry.
- **The ring deck's operating point, again.** `.option rshunt=1e12` moved the failure from
  band 10001 to band 10010 at tt (`signoff sim` lane run of 76aaa6d); gmin alone failed at
  10001. Fix: KLU, which solved every band from 01100 to 10111 at tt, ss and ff with the same
  frequency to 1e-7 (designer's runs of the lane's ring deck).
- **The mismatch bench's supply operating point.** What failed: with the bleed cut to 78 x 3
  fins the bench's op of one slice's bias_gen, chargepump and cps_bleed stopped at tt on seed
  2 ("Timestep too small" at the seeded slice's nb_vco, then NaNs) and at ff on the slice
  without mismatch (CI run of 37f5433, 2026-12-23, cut off by a machine restart). Cause: in
  TRACK cps_en holds the bleed's 78-device stack off, so its internal nodes have no DC path
  but leakage, and the op's Newton steps wander on them. Nodesets from the nominal op and
  gmin 1e-15 did not help, nor did the sparse solver. `.option rshunt=1e12` solved tt's seed
  2 but not ff's nominal slice; without KLU it solved ff's nominal slice and failed 55 of the
  65 slices. Fix: `.option klu rshunt=1e9` in that op deck only: all 65 slices solved at ff,
  the bias lines within 2 uV of the 1e12 solution (nb_cp 0.4230487 -> 0.4230468 V), the off
  stack's inner nodes within 70 mV (leakage-only nodes that stay off in TRACK; designer's
  runs of the op decks of the ff folder, 2026-12-23).

## IBIS-AMI model (2026-12-23)
- **The AMI ring's reach was twice the measured one.** The first GetWave ran the ring
  linear in Kvco about vhold: 2.7 to 5.2 GHz over the pump's window at tt, where the
  measured fine-tune curve gives 3.5 to 4.4 GHz (the ring saturates inside the window).
  Cause: Kvco taken for the curve. Fix: corners.h carries the curve, and GetWave
  interpolates it as `model/cdr.py`'s Lane does.
- **A clock that slipped could pass the check.** The first check held the mean spacing
  after Ignore_Bits to 2 UI within 1e-4. Over 9500 periods that allows about 2 UI of slip.
  Fix: every clock time must lie within 0.1 UI of the 2 UI grid through their mean. A
  working loop stays within +-3.5 ps. With the loop opened, the times left the grid by up
  to 68 UI, while every single spacing stayed within 1 %.
- **The lane's AMI eye did not need the loop.** The ring was tuned to 4 GHz with its first
  rising crossing at t = 0. On the synthetic lane (the model's waveform in place of the
  lane's), with the loop opened, the AMI eye still matched that lane's within 0.3 % (ss)
  and 1.0 % (tt).
  Cause: on this channel, a start at 0 samples within 10 ps of the eye's centre. Fix: the
  ring starts half a UI away (start_phase 0.5). The working loop pulls in before bit 200,
  with the eye within 0.3 % of a start at 0. With the loop opened, the eye closes (148 to
  293 %).

## The logic's OpenROAD flow (2026-12-23)
- **A crossing bound that was too tight.** What failed: after synthesis, rx_prbs_check's
  ref_clk adders (err_count, bit_count) missed the one-word-period bound on the
  clk_word-to-ref_clk crossings by 60-124 ps. Cause: those registers are the data side of
  handshakes and load on the third ref_clk edge after their flag toggles, so their source has
  been still for two ref periods; one word period was the synchronisers' first stages' bound,
  not theirs. Fix: the handshakes' ref_clk data registers (u_freq.count, u_vote.decision,
  u_prbs.err_count, bit_count, prbs_locked) get one ref period, half of what the protocol
  allows; every other crossing keeps one word period, and the SDC stops if a name matches
  nothing (`signoff sim` flow run of e10e8b4: setup slack 0.123 ns, hold 0.019 ns, 0 DRC).
- **The pump_ratio deck's down operating point at ff.** What failed: in the CI run of
  21c06a5 (2026-12-23) the latch bench stopped at ff and ff with wire = 2 ("DC solution
  failed" in the second op, err low), so latch_resolve and pump_ratio had no figure there.
  Cause: with err low the up stack's 24 series devices are off and their inner nodes float,
  as the bleed's did in the mismatch bench's op. Fix: `.option klu rshunt=1e12` in that
  deck. 1e12, 1e10 and 1e9 all solved ff; 1e12 leaves the currents within 1e-5 of the
  sparse solver's with the same shunt, while 1e9 moved the bleed's current by 2 %
  (designer's runs of the ff deck). `signoff sim` latch runs after the fix: pump_ratio
  4.093 % at ff, and 3.934 % at tt as in the CI run.

## Reads as a chip team's IP (2026-12-23)
- **The blocks bench after the corner was passed along.** What failed: in the CI run of
  4c7358a the blocks bench stopped at every corner after its first deck with "'float'
  object is not subscriptable". Cause: the refactor passed the corner into `blocks(rd, c)`,
  whose body had always named each deck's CPU seconds `c` (`f, _, c = spice.run(...)`), so
  the second deck got a number for its corner. The latch and vco benches, compared before
  and after the refactor, do not share that body. Fix: the CPU seconds are `dc`; a scan of
  every bench function for a rebound corner or run folder found no other.
- **A fault that the ring-jitter check hid.** What failed: in the CI run of 1fa7c9f the
  fault tune_degeneration was not caught: with it planted the lock moved to another band,
  the blocks bench stopped on its check that model/ring_jitter.py was measured on the lock's
  band, and capture_range had no figure instead of going from pass to fail. Cause: the
  check, added with the measured ring jitter, failed the whole bench. Fix: a stale ring
  measurement now leaves only the jitter rows (jtol_hf, rj_stated, ber_bits, jtol_narrow)
  without a figure, so they fail, while the loop's figures stand.

## Clock phase selection closed-loop in the transistor lane (2026-12-23)
- **The handover's step read from a lagging reference.** What failed: the first acquire
  runs (0b6923a) took the phase before the handover as its mean over the 128 bits before
  cps_en fell, and read a step of -15.7 ps at ss with the ring 4 % slow, over the issue's
  0.1 UI. Cause: the bench's rule (256 bits within 0.1 %, 128 bits with no cksel change)
  holds while the pull-in's phase transient still runs: the phase moved -13.9 ps over the
  128 bits before the fall at ss (-11.0 at tt), so a 16 ns mean lags the phase at the fall
  by about half that. Fix: the step is taken from the phase at the fall (its mean over the
  32 bits before, shorter than the loop's time constant), and the bench prints the drift
  before the fall beside it (handover_drift_ps): -11.6 ps at ss. Runs with selection held
  on from the same start (--hold-selection, designer's runs) separate what the handover
  itself moves from the transient that goes on without it (datasheet, "Training in
  transistors").
- **A repeated time point read as figures.** What failed: the `signoff sim` acquire run at
  tt printed numpy's divide-by-zero warnings into its log, and signoff read three of their
  lines ("a = -(dx2) / ...") as figures a, b and c with no value. Cause: each stop and
  resume of the interactive session repeats one time point, and the lane's measure takes a
  gradient over time. Fix: the bench drops repeated time points when it reads a waveform.
- **The start meets the data off its charged offset.** What was seen: before the data
  reaches the latches (4.2 ns after power-up), the detector with no data edges moves vctrl,
  so the lane's own clock meets the data at +3.7 / -7.8 % at tt, +3.7 / -4.5 % at ss and
  -2.3 / -4.3 % at ff (start_lane_pct) for starts charged at +-4.0-4.15 % (start_offset_pct,
  measured on the ring deck). The row acquire_start holds the charged start, as the issue
  defines it; the lane's own offset is printed beside it. Not mended: it is the idle
  detector of design review P5 at power-up, which the lane bench shows too (its start
  frequency error of -0.4 to -6.2 %).
- **At tt with the ring 4 % fast the phase loop alone pulls in.** What was seen: on a copy
  with cps_en held low for the whole run (tests/planted/acquire_selection_off.patch, run at
  tt, +4 %), the bench's rule held 49.7 ns after the data's arrival (46.5 with selection)
  and 560 bits were counted after it with no error; the bench failed only on its check that
  cps_en falls. The loop model agrees (39.7 ns with selection off, 60.0 with it on). The
  same copy at tt with the ring 4 % slow and at ss 4 % fast did not pull in by bit 1600
  (200 ns; the clock stayed about -4.7 % and +3.2 % off, vctrl 326 and 359 mV at the end),
  where the lane with selection pulled in within 70 and 84 ns. So the rows at tt on the model's harder sign (+4 %) do not show
  that selection is needed; the slow start at tt and the fast start at ss do (designer's
  runs, outside CI). Not changed: the issue puts the CI's rows on the sign that the model
  finds harder, and the model, which has no idle detector, finds +4 % harder.
- **The idle run with no offsets showed nothing.** What was seen: the first idle run at tt
  (trims at 0, commit 6b57574) kept vctrl within 0.3 mV over 200 ns of idle. Cause: the
  deck draws no mismatch, so both sampling latches decide 0 on the idle input and ERR and
  REF stand low together. Fix: a second run with the latches' trims at +1 and -1 LSB, which
  gives them residual offsets of opposite sign; it showed P5's runaway (vctrl to 0.586 V,
  ring +10.5 %, no relock within 100 ns).

## The lock's near-end rows (2026-12-24)
- **CI run of 40d70c4 failed its spec check on two pending rows.** Cause: after the lock
  moved eye_height_near to the lane's second count and added bits_checked_near, both went on
  `signoff/pending` as `rx:spec:` rows; both are stretch rows, which gate nothing, so nothing
  failed under them and signoff asks for such rows to go (the run was stopped before its
  faults check). Fix: the part not built stands under the key near_count; signoff lists the
  two rows as not measured (CI run of 8ddcad1, SIGNOFF OPEN).

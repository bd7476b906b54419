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

# ara-lock datasheet (first-cut transistors, pre-layout)

8 Gb/s NRZ receiver slice for the host port of an inference accelerator. ASAP7
predictive FinFET models, 0.7 V ± 5 %, 0 to 105 °C. The slice takes the signal from the
pad to d<7:0> at 1 GHz with a 500 MHz word clock. Clock recovery is a half-rate ring CDR
with clock-phase-selection frequency acquisition. Limits are those of the Specification.
Each figure names the run that made it.

## Conditions
- Far end: 50 Ω a side, 0.45 Vppd into 100 Ω, 30 ps 20-80 % edges, 0.5 ps rms RJ, and
  150 fF pads. Victim PRBS7. Aggressor PRBS15 with another seed, 0.37 UI later.
- Channel: two coupled differential striplines on a lossy laminate (tan δ 0.035), 345 mm
  long, about 100 Ω differential. The stack-up is in `channel/stripline.py`. Differential
  loss at 4 GHz is 13.93 dB for the line (`python3 model/channel.py`) and 14.07 dB for its
  276-section ladder (the netlist, blocks bench of the signoff run under Results). FEXT at
  4 GHz is -30.4 dB (line) and -30.5 dB (netlist). Board coupling is 100 nF in each leg.
- Corners: tt 0.700 V 25 °C; ss 0.665 V 105 °C with R and C +15 %; ff 0.735 V 0 °C
  with R and C -15 %. Every net carries 0.15 fF × wire.

## Blocks as built (tt)
Forms and currents below are from each designer's block deck in `benches/decks/`. These
decks were run at tt with `python3 benches/spice.py` on the working tree before commit
20842a7. The whole lane draws 6.74 mA at tt in the signoff run named under Results.

| block | form | current |
|---|---|---|
| bias_gen | three (vdd - Vgs)/R references, 50 uA each into a 4-fin diode | 0.15 mA |
| rx_term | 2 x 50 Ω to vcm = 11/14 vdd, 150 fF pads, PMOS series and shunt switches; class-AB vcm driver while cal_en = 1 | 0.05 mA (10 mA while driving discharged coupling capacitors) |
| ctle (2 x ctle_stage + trim_dac) | slvt pairs, split tails, Rs-Cs degeneration, 600 Ω loads; trim on stage 1 | 1.0 mA |
| cml_latch x 4 | track pair and regeneration pair on separate tails, clock AC-coupled onto the tail gates | 0.2 mA each |
| pd_xor x 2 | CML-to-CMOS comparators into static CMOS XOR | about 0.03 mA each |
| chargepump | steered 2 Icp (ERR) and Icp (REF), Icp = 12.5 uA x ncp | 4 Icp |
| loop_filter | R + C1, C2, NMOS hold switch | 0 |
| ring (4 x vco_cell, vco_tune, 2 x clk_buf) | resistor-loaded pairs, cross-coupled pair steered by the tune pair, 32 ratio-weighted bands | 3.4 mA |
| cps_sel | data, I - Q and ckrec comparators, double-edge registers, cksel = (I > Q) xor (ckrec > 0) | 0.09 mA on, leakage off |
| clk_mux | CML mux with mirrored switched tails, select retimed on Q | 0.21 mA |
| clk_buf x 2 (ckrec) | CML, 950 Ω loads | 0.35 mA each |
| demux (3 cml2cmos, div2 x 3, 19 dff) | self-biased converters, TSPC with keepers | 0.09 mA |

Interfaces and levels: `docs/blocks.md`.

## Results

Run: `bash .ci/run` (that is `make test`, which is `signoff run signoff/rx.toml`) on a clean
clone of commit 22c9344, 2026-12-19. Verdict: SIGNOFF OPEN. All 14 rows that have a bench
passed, and every other row is on `signoff/pending`. The lane ran 1100 bits a corner with
2 ps largest steps.

| row (Specification) | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| eye_height (latch inputs, FEXT aggressor on) | >= 40 mV | 193.3 | 164.2 | 180.1 | met |
| eye_width | >= 0.45 UI | 0.824 | 0.800 | 0.784 | met |
| energy | <= 2.0 pJ/bit (tt) | 0.589 (6.74 mA) | 0.425 | 0.821 | met |
| prbs_typical, bit_errors | 0 | 0 | 0 | 0 | met |
| bits_checked | >= 500 | 696 | 776 | 872 | met |
| lane_settled (phase drift over the counted bits) | <= 2 ps | 1.02 | 1.82 | 1.52 | met |
| word_timing | >= 250 ps | 483 | 476 | 486 | met |
| channel_loss (netlist, 4 GHz) | 13.8 to 14.2 dB | 14.07 | 14.07 | 14.07 | met |
| fext (netlist, 4 GHz) | >= -35 dB | -30.5 | -30.5 | -30.5 | met |
| pulse_match | <= 5 % | 3.16 | 3.16 | 3.16 | met |
| tx_swing | 440 to 460 mVppd | 450 | 450 | 450 | met |
| tx_edge (20-80 %) | 27 to 33 ps | 30.1 | 30.1 | 30.1 | met |
| eye_height_near (stretch, ss, near-end PRBS31 added) | >= 30 mV | | 160.1 | | met |
| vcm_startup (project's row, second review case 1) | <= 10 mV | 4.7 | 6.8 | 3.9 | met |
| offset_*, vco_*, latch_*, cps_*, capture_range, jtol_hf, rj_stated, ber_bits, lock_time, model_eye, ami_eye, logic_*, flow_* | | | | | pending: benches, model, AMI and logic not built yet |

Figures the lane also prints (same run): start band 16, 16 and 17; Kvco 8.2, 5.4 and
9.7 GHz/V; loop natural frequency 19.6, 14.8 and 23.1 MHz with damping 1.16, 1.17 and
0.99; settled at bit 322, 235 and 145 (tt, ss, ff). The lane used 3168, 3071 and 3332
CPU-s, with seven benches sharing 8 cores. That is over the Architecture's budget of
18 CPU-minutes a corner.

## How the lane was closed
The lane was first closed on behavioural stand-ins (`benches/behavioural/`). Transistor
blocks were then swapped in, and the lane was run at tt after each swap. These runs were
made with `python3 benches/lane.py lane` outside signoff, with `ARA_BEHAVIOURAL` naming the
cells that were still stand-ins and `ARA_NBITS` shortening some runs. They were run at
the working tree of commit 20842a7 and the changes that followed it. The figures are
from those runs.

| run | transistor blocks | bits | errors | eye (mV / UI) | settled at bit | drift (ps) |
|---|---|---|---|---|---|---|
| behavioural, R 1.7 k, C1 9.5 p | none | 700 | 0 | 187 / 0.78 | 411 (16-bit means; the later 128-bit rule needs more than 700 bits here) | 0.51 |
| swap 1 | bias_gen, rx_term, ctle_stage, trim_dac | 700 | 0 | 191 / 0.86 | 327 | 0.23 |
| swap 2 | + cml_latch, pd_xor, chargepump, loop_filter | 700 | 0 | 190 / 0.85 | 46 | 0.74 |
| swap 5 (beside 2) | front end + cml2cmos, div2, dff | 700 | 0 | 192 / 0.86 | 324 | 0.28 |
| swap 3 | front end, detector, vco_cell, vco_tune, clk_buf | 1100 | 0 | 195 / 0.82 | 250 | 1.75 |
| whole lane, 1 ps steps (commit 95fe6e6) | every block | 1100 | 0 | 197 / 0.82 | 190 | 1.70 |
| whole lane, 2 ps steps (commit 95fe6e6, step changed) | every block | 1100 | 0 | 193 / 0.82 | 314 | 0.88 |

Swap 3 was made with R 700 Ω, C1 27 pF, C2 1 pF and ncp 2. These values come from the
ring's measured gain and the detector's gain. It used 2427 CPU-s and drew 6.5 mA
(0.56 pJ/bit) with stand-in selector, mux and demux.

The whole lane at ss and ff with 1 ps steps (commit 95fe6e6, same runs) gave 0 errors,
168 and 181 mV, 0.80 and 0.79 UI, and drifts of 0.18 and 1.60 ps.

## Known limits of this first cut
- Only the whole lane has been simulated at every corner. The block margins at ss and ff
  come from the designers' block decks, which were run at tt and ss only. See "Design failures" for the open items:
  CTLE linearity and trim range at ss, vco_tune's saturation, the selector's boundary
  decisions at ss, and the demux at ff.
- The lane costs more CPU than the architecture's budget (see cpu_s).

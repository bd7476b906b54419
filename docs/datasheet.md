# ara-lock datasheet (pre-layout transistors, logic and loop model)

ara-lock is an 8 Gb/s NRZ receiver slice for the host port of an inference accelerator, on
ASAP7 predictive FinFET models at 0.7 V ± 5 % and 0 to 105 °C. The transistor lane,
`rx_lane`, takes the signal from the pads to d<7:0> at 1 GHz with a 500 MHz word clock, and
the logic, `rx_logic`, trains the lane and builds the 16-bit word. Clock recovery is a
half-rate ring-oscillator CDR whose frequency acquisition is clock phase selection. The
limits are those of the Specification.

This sheet first gives what a user of the IP needs: the pins of `rx_lane`, the registers
of `rx_regs` and the operating conditions. The characterisation follows. Every figure
names the run that made it, and "the signoff run" is the run named in the README's
Results, whose table holds each row's figure at every corner.

## Pins
The table lists the pins of `rx_lane` in the order of its `.subckt` line. The logic drives every control
pin from flops on ref_clk (`rx_sequencer`); the lane treats them as static levels. The
levels are those of "Block interfaces of ara-lock", section "Levels".

| pin | direction | domain | level | function |
|---|---|---|---|---|
| padp, padn | in | analog, 8 Gb/s | differential, AC-coupled on the board (100 nF a leg); terminated by 2 x 50 Ω to vcm = 11/14 vdd, 150 fF a pad | the receiver's input |
| vdd | supply | | 0.700 V (0.665 to 0.735 V over the corners) | the supply of every block |
| vss | ground | | 0 V | |
| band0 .. band4 | in | ref_clk | CMOS, 1 = vdd | the ring's band code band<4:0>, band4 the most significant bit. The 32 bands are ratio-weighted and the ring rises with the code. Reset and training start at 10000. |
| ctrim_s, ctrim0 .. ctrim4 | in | ref_clk | CMOS, 1 = vdd | the CTLE's offset trim on its first stage, a sign and a 5-bit magnitude (ctrim4 the most significant bit). A sign of 1 moves the output difference negative; code 0 adds nothing. |
| etrim_s, etrim0 .. etrim4 | in | ref_clk | CMOS, 1 = vdd | the offset trim of latch L1, which samples the even bits, coded as ctrim |
| otrim_s, otrim0 .. otrim4 | in | ref_clk | CMOS, 1 = vdd | the offset trim of latch L2, which samples the odd bits, coded as ctrim |
| cal_en | in | ref_clk | CMOS, 1 = vdd | 1 in reset and calibration. `rx_term` then isolates the CTLE's input from the pads, ties it to vcm, and drives vcm against the coupling capacitors' charging current. 0 in mission mode. |
| cps_en | in | ref_clk | CMOS, 1 = vdd | 1 turns on clock phase selection (`cps_sel`) and the pump's bleed (`cps_bleed`). 0 freezes cksel at its last value. The logic raises it only in ACQUIRE. |
| lf_hold | in | ref_clk | CMOS, 1 = vdd | 1 ties vctrl to vhold, vco_tune's reference at vdd/2, through the loop filter's switch. The logic holds it from reset until ACQUIRE. |
| d0 .. d7 | out | 1 GHz, from the recovered clock | CMOS, 1 = vdd | the recovered bits, d0 the earliest of each byte. They are launched on the 1 GHz edge opposite the one that toggles clk_word, and `rx_deser16` takes them on both edges of clk_word. |
| clk_word | out | recovered clock | CMOS, 1 = vdd; the ring / 8, 500 MHz at 8 Gb/s | the word clock of `rx_logic` |
| cksel | out | asynchronous | CMOS; 0 = I, 1 = Q | the selector's choice of clock phase. `rx_freq_count` watches it through a two-flop synchroniser on clk_word, and a window with a swap does not count towards lock. |
| vctrl | analog | | 0 to vdd; the pump's compliance window lies inside it | the loop's control voltage on the loop filter. It is a pin so that benches can start the loop at the model's voltage and watch it; in mission mode it carries no load. |
| vcm_ok | out | asynchronous | CMOS, 1 = vdd | 1 while vcm lies within about ±40 mV of its target. `rx_sequencer` synchronises it on ref_clk, and calibration and retries wait for it. |

"Block interfaces of ara-lock" gives each block's ports and the clocking, and the section
"Blocks as built (tt)" below gives each block's form and current.

## Registers
`rx_regs` is an APB-style slave on ref_clk with 32-bit registers at word addresses. It has
no wait states, so pready is always 1. prdata follows paddr while psel is high, and a write
takes effect in the access phase (psel, penable and pwrite high). An address that is not
word-aligned or not in the map, or a write to a read-only register, answers pslverr = 1 in
the access phase and writes nothing. The registers are reset by rst_n only; a dead word
clock (clk_dead) does not reset them.

| address | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | [0] restart | write 1 | 0 | Writing 1 restarts the training with a one-period pulse. It reads 0. |
| | | [1] prbs_mode | rw | 0 | The checker's pattern: 0 is PRBS7, 1 is PRBS31. |
| | | [2] band_ovr_en | rw | 0 | 1 drives band<4:0> from BAND_OVR in place of the sequencer. |
| | | [3] trim_ovr_en | rw | 0 | 1 drives the three trims from TRIM_OVR in place of the sequencer. |
| | | [4] cps_ovr_en | rw | 0 | 1 drives cps_en from bit 5 in place of the sequencer. |
| | | [5] cps_ovr_val | rw | 0 | The value of cps_en while bit 4 is set. |
| | | [6] clear counters | write 1 | 0 | Writing 1 clears the PRBS counters with a one-period pulse. It reads 0. |
| 0x04 | BAND_OVR | [4:0] band | rw | 10000 | The band code used while band_ovr_en is set. |
| 0x08 | TRIM_OVR | [4:0] ctrim, [5] ctrim_s | rw | 0 | The CTLE trim used while trim_ovr_en is set. |
| | | [12:8] etrim, [13] etrim_s | rw | 0 | The trim of latch L1 (even bits), likewise. |
| | | [20:16] otrim, [21] otrim_s | rw | 0 | The trim of latch L2 (odd bits), likewise. |
| 0x0C | STATUS | [3:0] state | ro | 0 | The sequencer's state: 0 RESET, 1 CAL_CTLE, 2 CAL_ODD, 3 CAL_EVEN, 4 BAND, 5 ACQUIRE, 6 TRACK, 7 FAIL. |
| | | [6:4] fail_code | ro | 0 | 0 none, 1 vcm_ok low for 1024 periods, in RESET or at a retry, 2 no lock after the retries, 3 lock lost again after the retries. |
| | | [8] locked | ro | 0 | Lock detected. |
| | | [9] clk_dead | ro | 0 | No clk_word toggle in 16 ref periods (`rx_clk_alive`). |
| | | [10] prbs_locked | ro | 0 | The PRBS checker has locked to the pattern. |
| | | [20:16] band | ro | 10000 | The band code as driven on band<4:0>. |
| | | [25:24] retries | ro | 0 | The retries taken. The first good monitor window in TRACK clears the count. |
| 0x10 | TRIMS | as TRIM_OVR | ro | 0 | The sequencer's calibrated codes. |
| 0x14 | ERR_COUNT | [31:0] | ro | 0 | PRBS errors, saturating. |
| 0x18 | BIT_COUNT | [31:0] | ro | 0 | PRBS bits checked, saturating. |
| 0x1C | FREQ | [15:0] | ro | 0 | The last count of `rx_freq_count`: clk_word periods in a window of ref_clk periods. |

The read-only registers show the logic's own state, so their reset column is the state
that the logic's reset gives. The bits not listed read 0. Every input of `rx_regs` is
already in the ref_clk domain: the counters and prbs_locked reach it through the PRBS
checker's handshake.

## Operating conditions
These come from the Specification, "Part 1: the requirement" and "Part 2: the check",
section "Corners and conditions".

| condition | value |
|---|---|
| supply vdd | 0.7 V ± 5 % |
| temperature | 0 to 105 °C |
| data rate | 8 Gb/s NRZ. The lane runs at exactly 8 Gb/s; the logic and the model also take ±300 ppm between the far end and the reference. |
| reference clock ref_clk | 100 MHz |
| word clock clk_word | 500 MHz at 8 Gb/s; the logic is signed off at a 1.0 ns period, so that every band's word clock is timed |
| input | a far end of 50 Ω a side and 0.45 Vppd into a matched 100 Ω load, through the board channel and 100 nF coupling capacitors in each leg |
| wire load | every net carries 0.15 fF × wire, with wire = 1 (wire = 2 stands in for layout) |

| corner | transistors | vdd | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 0.700 V | 25 °C | nominal |
| ss | ss | 0.665 V | 105 °C | +15 % |
| ff | ff | 0.735 V | 0 °C | -15 % |

The ring's rows hold at 0 °C and at 105 °C at each corner. The crossed corners are in the
section "Crossed corners".

## Test conditions
- Far end: 50 Ω a side, 0.45 Vppd into 100 Ω, 30 ps 20-80 % edges, 0.5 ps rms RJ, and
  150 fF pads. The victim sends PRBS7. The aggressor sends PRBS15 with another seed, 0.37 UI
  later.
- Channel: two coupled differential striplines on a lossy laminate (tan δ 0.035), 345 mm
  long, about 100 Ω differential. The stack-up is in `channel/stackup.py`, and `channel/stripline.py` writes
  the netlist `channel/stripline.sp` as scikit-rf's vector fit of the model's 8-port
  S-parameters. The delay (2090 ps) is taken out before fitting and carried by lossless T
  lines, and the same-side terms are split at 4033 ps, with their far-end echo behind a
  second T line (design review L6). The line's differential loss at 4 GHz is 13.93 dB
  (`python3 -m model.channel`); the netlist's figures are the blocks bench's, in the
  README's Results. Over 1100 bits the fitted netlist cost 64.6 CPU-s against the former
  276-section ladder's 391.2 (designer's runs of 2026-12-20). Board coupling is 100 nF in
  each leg.

## Blocks as built (tt)
Each block's form is as written in `rx/`. The currents come from each designer's block
deck (`benches/decks/design/`) and from the benches' decks, run at tt on the working tree
of 2026-12-20, before the commit that the README's Results name, unless a commit is named.
Where a block did not change, we keep the first cut's figures (commit 20842a7). The whole
lane's supply current is the lane bench's (row energy in the README's Results).

| block | form | current |
|---|---|---|
| bias_gen | three (vdd - Vgs)/R references, 50 uA each into a 4-fin diode | 0.15 mA |
| rx_term | 2 x 50 Ω to vcm = 11/14 vdd, 150 fF pads, PMOS series and shunt switches; class-AB vcm driver while cal_en = 1 | 0.05 mA (10 mA while driving discharged coupling capacitors) |
| ctle (2 x ctle_stage + trim_dac) | slvt pairs, split tails, Rs-Cs degeneration, 600 Ω loads; trim on stage 1 (lsb 4.8 uA: 2.89 / 2.66 / 3.15 mV a step at the pads, range 89.7 / 82.4 / 97.8 mV, tt / ss / ff) | 1.0 mA + the trim DAC |
| vcm_det | window comparator on vcm: a ladder at the divider's ratio +- 40 mV, two 5-transistor comparators (32-fin rvt pairs, sigma 7.5 mV) on nb_cml, NOR into vcm_ok (second review, case S1); trips -39 / +37 mV at tt (-37 / +34 ss, -41 / +41 ff; vcm_window deck, designer's runs) | 0.03 mA |
| trim_dac x 3 | sign + 5 bits, current steering; reference two-high stacks of 32-fin devices (full-scale sigma 4.5 % at the CTLE's LSB, 5.7 % at the latches'), unit cells 2-fin 4-high stacks | 0.38 mA each at code 0 |
| cml_latch x 4 | track pair (12-fin track tail: +-0.35 V tracking with +-0.3 V in), regeneration pair 32 fins on a 20-fin tail (0.354 V held); offset sigma 11.7 mV with both pairs; resolves 10 mV in 16.9 ps at 4 GHz loaded as in the lane (latch bench, signoff run of the Results; 11.6 ps into 1 fF in the designer's deck) | 0.256 mA each |
| pd_xor x 2 | 24-fin NMOS pair into a 24-fin PMOS mirror with a self-biased tail (sigma 11.3 mV), slvt/rvt first inverter, static CMOS XOR | 0.14 mA each (both comparators at balance) |
| chargepump | steered 2 Icp (ERR) and 1.20 Icp (REF), Icp = 12.5 uA x ncp, ncp = 2; the ratio's mirrors series stacks (design ratio up / (2 down) 0.831; section "The lock point and the ring's jitter") | 4.2 Icp = 0.1 mA |
| loop_filter | R 1.15 kΩ + C1 10 pF, C2 0.65 pF (rx_lane's defaults; section "The loop's bandwidth and damping"), NMOS hold switch to vhold = vco_tune's reference | 0 |
| ring (4 x vco_cell, vco_tune, 2 x clk_buf) | resistor-loaded pairs, cross-coupled pair steered by the tune pair, 32 ratio-weighted bands | 3.4 mA |
| cps_sel | I - Q and I + Q, each through a quarter-current replica of clk_mux + clk_buf, one comparator a polarity (sigma 11.3 mV per volt of I +- Q; ckrec 10.5 mV), double-edge sample registers; the selected clock released only in the last 45 degrees before its crossing on the late side, the rule run on the clock ckrec follows; select register 18 inverters after the data edge, fed by static gates (sigma from the device sizes, docs/blocks.md, section cps_sel) | 1.14 / 0.88 / 1.50 mA on (tt / ss / ff; selector_timing deck, designer's runs st3_tt, st3_ss, st3_ff of 2026-12-21 on the selector of 967cbb8), leakage off |
| cps_bleed | 78 NMOS of 3 fins in series on nb_cp, switched by cps_en: about 0.5 uA (0.02 Icp) from vctrl while selection is on; the pump's design ratio takes over the balance it gave (section "The lock point and the ring's jitter") | about 0.5 uA on, leakage off |
| clk_mux | CML mux with mirrored switched tails, select retimed on Q | 0.21 mA |
| clk_buf x 2 (ckrec) | CML, 950 Ω loads | 0.35 mA each |
| demux (3 cml2cmos, div2 x 3, 19 dff) | 24-fin comparator converters (sigma 11.3 mV), TSPC with keepers | 0.19 mA |

## Results
The README's Results table gives each row's figure at every corner. This section names the
run that made it, and gives the figures that the benches print beside the rows, the run's
cost and the plots.

We ran `bash .ci/run` (that is `make test`: the runner checks, the AMI checks, the logic's
synthesis, then `signoff run signoff/rx.toml`) on a clean clone of commit fc0b1ce beside a
copy of `shared/`, with an empty HOME. It ran from 2026-12-23 09:50:15 to 11:16:13 UTC on
8 cores, with nothing else running; this is "the signoff run". It ended SIGNOFF OPEN after
86 minutes. The spec check passed 55 of its 58 items in 73 minutes, and the three misses
(cps_quiet, cps_model, jtol_narrow) are on `signoff/pending`. The lock check passed and
all 7 faults were caught (736 s).

The benches also printed these figures in the signoff run:

| bench: figure | tt | ss | ff |
|---|---|---|---|
| lane: cpu_s, plain / near-end aggressor | 1541 / 1627 | 1435 / 1532 | 1576 / 1667 |
| lane: settled at edge, plain / near-end aggressor | 275 / 165 | 157 / 412 | 237 / 241 |
| lane: solver iterations (thousands), plain / near-end | 158 / 174 | 149 / 165 | 165 / 181 |
| blocks: detector lock (ps) | -6.54 | -3.96 | -8.39 |
| blocks: loop fn (MHz) / damping | 31.9 / 1.15 | 21.9 / 1.05 | 42.2 / 1.10 |
| blocks: jitter-transfer bandwidth (MHz) | 106 | 66 | 134 |
| cps: fd_gain at +4 % / at -4 % | 0.185 / 0.161 | 0.208 / 0.177 | 0.175 / 0.165 |
| cps: cps_model / cpu_s (decks side by side) | 0.043 / 2717 | 0.046 / 2600 | 0.036 / 2777 |
| mismatch: cpu_s | 1655 | 1594 | 1675 |
| mismatch: offset_residual (mV) / max_trim_code | 8.5 / 24 | 8.5 / 24 | 3.5 / 25 |
| mismatch: lock_offset (ps) | 4.13 | 6.19 | 4.57 |
| acquire (+4 %): pull_in_ns / handover_step_ps / bits / errors / cpu_s | 46.5 / -0.15 / 552 / 0 / 1648 | | |

The other benches' cpu_s were 172-212 a vco run (thirteen runs), 40-69 a latch run (six
runs), 290-332 a blocks run, 704 for the flow and 325 for the logic's 18 tests. The
signoff run took 481 CPU-min over its 37 bench runs and 86 minutes: over the 240 CPU-min
and the Architecture's 45 minutes, and over the release issue's 75 minutes (its
spec check alone took 73; pending: run_budget). The cps bench's decks now run side by side, so its
three corners ended 39-41 minutes into the run instead of its tail; the acquire run, which
starts after every row of the locked limits has its run, was the last to end.

A later CI run, of commit 8ddcad1 (clean clone, empty HOME folder, 2026-12-24 04:22:44 to
06:13:24 UTC, 8 cores), came after the lock moved eye_height_near to the lane's second
count, which is not built (pending: near_count), so the lane ran once a corner. It ended
SIGNOFF OPEN with the same three misses and all 7 faults caught; every row's figure equals
this run's to the digit, and eye_height_near and bits_checked_near were not measured. It
took 567.6 CPU-min over 34 bench runs and 111 minutes, each bench 25-60 % more CPU than
here (README's Results).

| plot | what it shows | run |
|---|---|---|
| `docs/plots/eye_tt.png`, `eye_ss.png`, `eye_ff.png` | the folded eye at the latch inputs, on the crossings of the latches' clock pins | the lane runs of the signoff run of e00e9cd, on the loop before its new values |
| `docs/plots/lane_training_tt.png` | vctrl and the clock phase from power-up | the same runs |
| `docs/plots/model_eye_tt.png`, `model_eye_ss.png` | the CTLE's fit, and the lane's and the model's eyes on the same bits | designer's lane runs of 3a1b1c8 |
| `docs/plots/ami_eye_ss.png` | the AMI eye laid over the lane's on the same bits | the `signoff sim` lane run of db88673 at ss (section "IBIS-AMI model") |
| `docs/plots/jtol_tt.png` | BER against SJ amplitude | `signoff sim` blocks run of 9b01d8b |
| `docs/plots/ring_vctrl.png` | the ring's tuning against the pump's window | designer's runs of 704baf4 |
| `docs/plots/loop_start_ff.png` | the three loop attempts' ff lanes from power-up | designer's lane runs of 7a1e50a, ba21d59 and deeca96 (section "The loop's bandwidth and damping") |
| `docs/plots/training_tt.png` | the model's training from reset | designer's run of 2026-12-20 |
| `docs/plots/channel.png` | the model's loss and crosstalk | committed with the results of the signoff run of 22c9344 (commit 5e77ed9) |
| `docs/plots/training_logic.png` | rx_logic training the model's lane from reset (state, band, vctrl, cksel, locked): calibration ends at 4.3 us, the search settles on band 18, ACQUIRE at 9.5 us with one cksel toggle, TRACK and locked at 13.5 us | cocotb test r1_s2_track_ppm at 0 ppm (lane seed 41), `signoff sim` logic run of 62ef664, 2026-12-23 (16 tests, 0 failures); drawn by `python3 -m benches.plots training-logic CSV PNG --note RUN` from the test's `training_logic.csv` |
| `docs/plots/acquire.png` | the transistor lane's training: vctrl (the loop model's dashed, same start), the clock's phase and cksel from 4 % off with selection on, cps_en's fall dotted, both signs at tt, ss and ff | acquire runs of 0b6923a, 2026-12-23 (tt +4 %: `signoff sim`; the others designer's runs), section "Training in transistors"; drawn by `python3 -m benches.plots acquire PNG RUNDIRS` |
| `docs/plots/bathtub_tt.png` | BER against the sampling instant at zero SJ, `model/jtol.py`'s Q-function tails on the jitter budget: RJ 1.460 ps rms and the measured 0.790 UI eye give 0.628 UI (78.5 ps) open at 1e-12, the Specification's narrowest eye 0.288 UI; the loop samples 1.4 ps before the centre | `signoff sim` blocks run at tt of 7d152cd, 2026-12-23 |

## Training: logic and model
The logic (`rtl/`) runs on two clocks. The sequencer and the registers run on ref_clk;
the word, the PRBS checker, the counts and the calibration's vote run on clk_word. From
reset the sequencer steps through these states (Architecture, "Logic"):
- RESET holds band 10000, lf_hold and cal_en, and waits for vcm in range.
- CAL_CTLE, CAL_ODD and CAL_EVEN each set one trim, the sign first and then five bits.
  Each decision is a vote over 64 words, as `model/calibration.py` states it.
- BAND bisects the band code on 64-period counts and then counts both final neighbours.
- ACQUIRE turns selection on. Lock is two 128-period windows of 640 +- 2 with no cksel
  change.
- TRACK turns selection off and checks 1024-period windows of 5120 +- 6. Two misses are a
  loss. A loss retries ACQUIRE on the band the lane was locked on, with the loop held in
  BAND (design review P5); an ACQUIRE time-out retries on the neighbouring band. A good
  window clears the retry count. After three retries the next time-out or loss goes to
  FAIL with a code (2 from ACQUIRE, 3 from TRACK).

A retry waits for vcm in range, as calibration does. After a power-up with both coupling
capacitors discharged and the far end's common mode away from vcm, calibration ends before
the capacitors have charged. vcm then lies below its window, with vcm_ok low, until the
divider has charged them through the board. The lane carries data meanwhile, with a smaller
eye, but a retry in that time ends in FAIL code 1. To avoid it, hold rst_n low until the
capacitors have charged, or restart the training once vcm_ok is high. If vcm_ok falls
during calibration, the sequencer returns to RESET with the trims at 0, and calibration
starts again once vcm is in range (FAIL code 1 as in RESET). `rtl/` synthesises with
Yosys (read_slang) to 2819 generic cells and 579 flops, with no latch (`make rtl` on the
logic of c63ca66, 2026-12-22).

The loop model (`model/cdr.py`) steps the phase-domain loop at every I or Q edge. It holds
the corner's measured ring curve, the pump's current and window, the bleed, the loop
filter, and the detector's measured characteristic over a whole UI, in which each
transition adds the table's charge at its phase. The latches decide 8.1 / 8.5 / 9.4 ps
before their clock crosses, so the characteristic wraps at -71.5 / +54.4 ps at tt
(`signoff sim` blocks runs of 394e926). The model also holds the selector's rule, with its
read times and latency fitted at +4 % and -4 % in the closed clock loop. The blocks bench
measures all of these at its corner and prints capture_range and lock_time (README's
Results). The cps bench runs the same model under its pull conditions beside the
transistors (row cps_model). The cocotb tests read `model/params.py`, which `python3 -m
model.params_gen` generates from the blocks bench's runs; its header names them.

On the mended selector the model locks every offset inside the band's fine-tune reach over
the pump's window. capture_pos and capture_neg equal ring_fine_hi and -ring_fine_lo within
0.1 % at every corner (10.1 / 9.3 % against 10.2 / 9.4 % at tt; `signoff sim` blocks runs
of 394e926). The capture range is therefore set by the ring's tuning, not by the
selector's pull. The training trace at tt, from the model with the sequencer's steps
(`model/sequencer.py`), is `docs/plots/training_tt.png` (designer's run of 2026-12-20 on
the working tree, `python3 -m model.cdr tt --plot`). The same training run by the logic
itself, rx_logic on Icarus against the model, is `docs/plots/training_logic.png` (cocotb
test r1_s2_track_ppm at 0 ppm, `signoff sim` logic run of 62ef664, 2026-12-23).

The cocotb tests of the logic against the model (`tb/`, the logic bench) gave 18 tests and
0 failures in 321.3 CPU-s with the loss rule of design review P5 (`signoff sim` logic run of
63ce92d, 2026-12-23; 16 tests in 302.9 CPU-s before it, designer's run of c63ca66). The
signoff run's figures are in the README's Results. We ran each test added for design
reviews T5 and P5 once on a copy with its feature broken, and each failed there:

| test | asserts | failed on a copy with |
|---|---|---|
| r11_next_band | data 3 % above band b (b = 15 at +300 ppm, 30 at -300 ppm): the search's last two counts on b and b + 1, ACQUIRE and TRACK on b + 1 at the first try, ring within 0.1 % | no neighbour comparison |
| r11_retry_to_fail | data +5000 ppm (cannot lock): four ACQUIREs of 2048 +- 1 periods, each retry to the neighbour its last count names (16, 15, 14, 13), cps_en low within 10 ns of every ACQUIRE exit, FAIL code 2 after the third retry with cps_en 0 and lf_hold 1, held | a retry on the same band (the fault retry_same_band); cps_en held after a time-out; no retry limit |
| r1_s2_track_ppm | at 0 and +-300 ppm: the counters cleared at TRACK's entry, then over 200 us every window 5120 +- 6, no loss, no retry, clk_dead low, 0 PRBS7 errors in ~1.6 M bits | the counters' clear never pulsing (2074 errors counted) |
| r1_one_miss | a +0.5 % step over half of one monitor window: that window missed, the next good, no loss flagged | a loss flagged on one miss |
| r1_retry_cleared | a loss in TRACK, a retry on its own band, TRACK again with retries 1, and the first good window clears the count to 0 | a good window leaving the retry count |
| p5_idle_in_track | the far end idle for 2 us in TRACK, then data: the loss flagged, BAND with lf_hold 1 and ACQUIRE on the same band, TRACK again with retries 1, cleared to 0 by the first good window, no FAIL | a loss in TRACK retrying on the neighbouring band (the fault track_loss_neighbour) |
| p5_idle_thrice | three idles of 2 us, 100 us apart: each relocks on its band with the retry count back to 0, fail_code never set, TRACK at the end | FAIL at the third loss whatever the good windows between (a throw-away copy) |
| s1_vcm_in_cal | vcm_ok falling in CAL_ODD: RESET within 3 periods with trims 0, then CAL_CTLE -> CAL_ODD -> CAL_EVEN -> BAND once it rises; vcm_ok falling in CAL_EVEN for good: FAIL code 1 1040 periods later | vcm_ok ignored in calibration (the logic before this session) |

With every fix of finding R11 undone at once, r11_next_band, r11_retry_to_fail and
r1_retry_cleared fail (designer's runs of 2026-12-22). The older figures are from the
designer's run of 2026-12-20. R2 locks at +-3 and +-4 % ring offset, with the ring within
0.0001 % when cps_en falls. R11 trains on all 32 bands (4 % steps, +-300 ppm) in 11.1 to
15.7 us with no retry. A +-0.5 % step is flagged 19.2 / 16.6 us after it.

## Training in transistors: pull-in and handover (bench acquire, design review P4)
The acquire bench (`benches/acquire.py`) runs the whole transistor lane of the lane bench
(same deck, same victim and aggressor bits, no near-end aggressor) from power-up with C1
and C2 charged to the vctrl that puts the ring 4 % off the data's half rate. The band is
the one `model/vco.py` picks from the ring decks at the corner, and the start's offset is
measured on the ring deck at that band and vctrl (start_offset_pct). cps_en is high from
the start, driven through its inverter as the logic drives it. ngspice runs as one
interactive session, and the bench reads the run every 32 bits. When the recovered clock
has been within 0.1 % of 4 GHz over 256 bits with no cksel change over the last 128, the
bench drops cps_en's driver input (pull_in_ns is that instant, from the data's arrival at
the latches). The run then goes on until the lane's settle rule holds after the handover
and 508 bits more are counted. The handover's step is the clock's phase against the data,
its mean over bits 256 to 512 after cps_en falls, against its mean over the 32 bits before
the fall; handover_drift_ps is how far the phase moved over the 128 bits before the fall.
The same bench runs the loop model from the same start and rule (model_pull_in_ns, from
model/params.py's parameters of the corner).

All six runs pulled in, handed over and counted with no error (runs of 0b6923a,
2026-12-23: tt + is the `signoff sim` acquire run at tt; the other five are designer's runs,
`python3 -m benches.acquire --corner C --sign S --dir RUNDIR`, with the same leaf cells;
the handover's step and drift recomputed from their saved waveforms by the bench's
handover function of 111db05, which the CI's run prints):

| figure | tt, +4 % | tt, -4 % | ss, +4 % | ss, -4 % | ff, +4 % | ff, -4 % |
|---|---|---|---|---|---|---|
| start_offset_pct (ring deck, %) | +4.07 | -4.07 | +4.03 | -4.15 | +4.07 | -4.04 |
| start_lane_pct (the lane's clock as the data arrives, %) | +3.7 | -7.8 | +3.7 | -4.5 | -2.3 | -4.3 |
| pull_in_ns | 46.5 | 69.6 | 83.8 | 102.8 | 33.2 | 37.8 |
| model_pull_in_ns (loop model, same start and rule) | 60.0 | 49.6 | 104.4 | 80.2 | 43.9 | 34.9 |
| cksel toggles in pull-in (model's) | 5 (11) | 17 (5) | 14 (26) | 28 (18) | 1 (5) | 4 (1) |
| cksel toggles after the rule, cps_en still high | 0 | 0 | 0 | 0 | 0 | 0 |
| handover_step_ps (from the phase at the fall) | -0.2 | -7.8 | +4.3 | -11.7 | -4.2 | -3.8 |
| handover_drift_ps (the 128 bits before the fall) | +10.9 | -11.0 | +15.4 | -13.9 | +4.6 | -5.6 |
| handover_peak_ps | 5.2 | 10.6 | 5.8 | 12.9 | 8.5 | 7.2 |
| handover_vctrl_mv (peak of vctrl's 1 ns mean) | +2.4 | -2.2 | +2.0 | -1.8 | +2.6 | -2.6 |
| settle_ns after the fall | 16.0 | 16.0 | 16.0 | 30.1 | 16.0 | 16.0 |
| bits_checked / bit_errors | 552 / 0 | 560 / 0 | 560 / 0 | 536 / 0 | 552 / 0 | 560 / 0 |
| eye after the handover (mV / UI) | 206.8 / 0.818 | 206.2 / 0.816 | 169.8 / 0.798 | 170.8 / 0.796 | 180.4 / 0.810 | 187.0 / 0.800 |
| cpu_s | 1892 | 2097 | 2173 | 2485 | 1726 | 1851 |

The first reading of the step took the phase before the fall as its mean over 128 bits and
gave -15.7 ps at ss with the ring slow, over 0.1 UI (design failures). The drift row shows
why: when the bench's 256-bit rule holds, the pull-in's phase transient is still running,
and its sign follows the start's. Two runs from the same starts with selection kept on
after the rule (`--hold-selection`, designer's runs of 111db05) separate the handover from
that transient. With the same solver path up to the rule (the same pull_in_ns), the phase
moved -5.3 ps at tt and -9.4 ps at ss without the handover, against -7.8 and -11.7 ps with
it. The handover itself (the bleed stopping, the selector's tails off, the bleed switch's
charge) therefore moves the lock point by about -2.5 ps at tt and -2.3 ps at ss, and
vctrl's peak excursion is within +-2.6 mV at every run. No run showed an error, a settle
past the counted window, or a step from the fall over 0.1 UI, so the handover is measured
as built (design review P4) and not mended. The bleed is now 78 x 3 fins (0.016 Icp, cps
bench), so its own step is about 1.5 ps against the 12.7 ps that P4 estimated for the
former 0.103-0.108 Icp. With selection kept on, the eye was 201.5 / 166.9 mV (tt / ss)
against 206.2 / 170.8 mV after the handover.

The start meets the data off its charged offset (start_lane_pct). Before the data reaches
the latches, 4.2 ns after power-up, the detector with no data edges moves vctrl. The lane
bench shows the same at its own start (design failures).

Selection is what pulls the lane in at tt with the ring slow and at ss with it fast: on a
copy with cps_en held low (tests/planted/acquire_selection_off.patch), those two runs did
not pull in by bit 1600 (the clock stayed about -4.7 % and +3.2 % off). At tt with the ring
fast, the phase loop alone pulled in, 49.7 ns after the data's arrival, with 560 bits and
no error counted after it. The loop model agrees: with selection off it pulls in from
+-4 % at tt (39.7 / 54.7 ns) and ff, and not from +4 % at ss within 400 ns. The CI's rows
run at tt on the sign that the model finds harder, +4 %, where the bench fails without
selection only on its check that cps_en falls (design failures).

`docs/plots/acquire.png` draws vctrl (the loop model's dashed), the clock's phase and
cksel against time from the data's arrival, with cps_en's fall dotted (the same runs;
`python3 -m benches.plots acquire PNG RUNDIRS`).

## Loss of signal in TRACK (design review P5)
The idle bench (`benches/idle.py`, a designer's run outside CI) runs the whole transistor
lane of the lane bench in TRACK (selection off) for 60 ns of data, then both far-end
sources idle at 0 V differential for 200 ns, then 100 ns of data again. It ran twice at tt
(`python3 -m benches.idle --corner tt --dir RUNDIR`, 2026-12-23): run A with the trims at
code 0 (commit 6b57574, 3605 CPU-s), and run B with the sampling latches' trims at +1 and
-1 LSB, which gives them residual offsets of opposite sign (`--latch-trims 1,-1`, commit
99bce21, 3374 CPU-s). The figures were read again from the saved runs by the bench's
`--compare` (commit d137ba8), which also prints the loop model's lane under the same idle.

| figure | A: trims 0 | B: trims +1 / -1 | model, B's trims |
|---|---|---|---|
| time ERR / REF stand high over the idle | 0.08 % / 0.12 % | 99.8 % / 99.8 % | |
| vctrl's slope, 2-32 ns into the idle | 0.0003 mV/ns | 1.814 mV/ns | 1.819 mV/ns |
| net pump current on C1 + C2 | 0.003 uA | 19.32 uA (0.975 of Iup - Icp) | 19.37 uA |
| vctrl at the idle's start and end | 0.3547 -> 0.3545 V | 0.3547 -> 0.586 V | 0.353 -> 0.510 V (its window's top) |
| the ring at the idle's end | -0.11 % | +10.53 % | +11.19 % |
| the phase loop alone relocks | yes, 26 ns after the data return, 0 errors in 528 bits, eye 207 mV | no, within the 100 ns of data | no |

With both latches deciding the same way on the idle input, nothing moves. With offsets of
opposite sign, ERR and REF stand high together and the pump nets Iup - Icp, so vctrl
leaves the pump's window in about 35 ns and the ring ends 10.5 % fast, out of the phase
loop's reach: P5 holds on transistors. That case is what the logic's rule is for: the
monitor flags the loss, BAND holds the loop with lf_hold and ACQUIRE retries on the band
the lane was locked on (section "Training: logic and model"). The loop model's lane now
takes the idle (`Lane.set_idle`): each latch decides the sign of its offset less its trim,
and when the two differ the pump nets 0.975 (Iup - Icp), the ratio that run B measured;
other corners take the same ratio of their own currents (not measured there). The
cocotb tests p5_idle_in_track and p5_idle_thrice still make the far end idle with the
harness's own stand-in (the detector netting +Icp into vctrl), which runs vctrl to the
window's top about as fast. Not run: other corners, other trims or mismatch seeds, and
run B past 100 ns of data.

## The logic's OpenROAD flow (rows flow_setup, flow_hold, flow_drc, flow_period)
We take rx_logic through OpenROAD-flow-scripts on its asap7 platform (`flow/config.mk`,
`flow/constraint.sdc`, in ps and fF). Synthesis runs at the slow corner (CORNER = WC), and
placement, the clock tree and routing are repaired at the slow and fast corners together
(CORNERS = slow fast, from the platform's WC and BC Liberty lists), with 20 ps of setup and
hold margin. clk_word has a 1.0 ns period and ref_clk 10 ns. Every path between the two
clocks ends on the first stage of a two-flop synchroniser, bounded by one word period, or
on a handshake's data register on ref_clk, bounded by one ref period (design failures,
"The logic's OpenROAD flow"). cksel, vcm_ok and rst_n are asynchronous inputs with a
one-word-period bound and no hold check.

The bench `flow` (`benches/flow.py`) runs the flow to its final report on one thread and
reads each figure from the flow's own files. The slacks are the worst over both corners,
from the final metrics of the session that holds both Liberty corners, checked against the
final report's path sections. The DRC count is the detailed router's report of the routed
design, checked against the router's metrics. A missing report or an unparsed line stops
the bench.

In the `signoff sim` flow run of e10e8b4 (2026-12-23, 666.7 CPU-s alone on the host) the
worst setup slack was 0.123 ns (slow corner) and the worst hold slack 0.019 ns (fast
corner), with 0 DRC violations at 1.0 ns. The design has 4193 cells (579 flip-flops) on
521 um2 of cells in a 1036 um2 core; fmax at the slow corner is 1.14 GHz on clk_word. A
fresh timer with one corner loaded at a time on the final layout gave 122.9 ps of setup
slack at SS and 20.1 ps of hold slack at FF. The signoff run's figures are in the README's
Results. The RTL with typed states and whole-word names (proven equivalent to the
earlier RTL module by module with Yosys's equivalence checker) synthesises to a slightly
different netlist: 4206 cells with 579 flip-flops, setup slack 0.176 ns, hold slack
0.019 ns and 0 DRC violations at 1.0 ns (`signoff sim` flow run of 12ad8d0, 2026-12-23,
704.8 CPU-s).

Two of the flow's own checks are not counted. The flow's `make lvs` fails as installed,
so no LVS figure is given. The platform's KLayout DRC deck asks for eight threads, which
the one-thread rule of our runs does not allow, and was stopped unfinished after
10 CPU-min; the router's DRC report stands in.

## The lane on other stimuli (design review L7, T7)
Five stimuli with both aggressors on (the near-end PRBS31 at another seed, the far-end
aggressor at another seed and bit offset, the far end a few hundred ppm off 8 Gb/s), set
with the stimulus knobs of `benches/sources.py`. Designer's runs outside signoff, commit
392f7c6 (the lane as it is signed off: 960 bits, 4 ps largest step, the settle rule on
the phase's 256-bit mean), 2026-12-22 03:27 to 04:00 UTC. The five ran at once beside a
two-session mismatch run, so their CPU-s are those of a shared host:

| run | corner | near seed | aggressor seed, offset | far end | eye (mV / UI at 0 V) | errors | counted | settled at edge | drift (ps) | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|
| m1 | tt | 5 | 6, 0.21 UI | +250 ppm | 223.4 / 0.756 | 0 | 616 | 259 | 1.12 | 1984 |
| m2 | tt | 7 | 8, 0.63 UI | -300 ppm | 202.3 / 0.855 | 0 | 584 | 289 | 0.12 | 1911 |
| m3 | tt | 9 | 10, 0.37 UI | +400 ppm | 205.7 / 0.816 | 0 | 600 | 277 | 0.10 | 1950 |
| m4 | ss | 11 | 12, 0.05 UI | -250 ppm | 186.1 / 0.758 | 0 | 568 | 313 | 0.47 | 1780 |
| m5 | ss | 13 | 14, 0.82 UI | +300 ppm | 176.5 / 0.765 | 0 | 576 | 307 | 2.34 | 1870 |

All five ran to the end with no error and counted at least 508 bits. "Drift" is row
lane_settled's measure: the change of the phase between the first and last 128 counted
bits. m5's 2.34 ps is over that row's 2 ps. The row is measured on the project's own
stimulus. On these stimuli the phase's 128-bit mean still wanders by about +-1.5 ps after
lock, from the aggressors' pattern content.

The same five stimuli ran first on 896 bits under the earlier settle rule (the 128-bit
mean; commit bc685f4). m1 settled at edge 387 and m5 at 423, counting 424 and 392 bits
against 508, both with no error. That led to the rule on the 256-bit mean and the 960
bits (design failures).

The L7 stimuli of 2026-12-21 ran at tt on commit a225773, 896 bits, under the earlier
rule. They were: the two reviewed aborts, far end -300 ppm, another aggressor seed and
offset, and the near-end aggressor with the far end +150 ppm. All ran to the end with no
error and counted 624-704 bits.

## Doubled wire loads (wire = 2)
Nothing analog is drawn on ASAP7; every net carries 0.15 fF × wire, and wire = 2 stands in
for the layout. Figures from the signoff run of commit 39e3dbb (2026-12-21). The wire = 2
runs are at each corner's own temperature (tt 25 °C, ss 105 °C, ff 0 °C); the ring's
wire = 1 runs are at 0 and 105 °C, so ss and ff compare at the same temperature and tt's
wire = 2 figures sit between its 0 and 105 °C ones.

| ring (vco bench) | tt 0 °C / 105 °C, wire 1 | tt 25 °C, wire 2 | ss 105 °C, wire 1 / 2 | ff 0 °C, wire 1 / 2 |
|---|---|---|---|---|
| range over the pump's window, fmin - fmax (GHz) | 2.13 - 6.47 / 2.39 - 6.41 | 2.18 - 6.42 | 2.48 - 6.23 / 2.45 - 6.18 | 2.00 - 6.43 / 1.99 - 6.39 |
| largest band step (%) | 3.27 / 2.75 | 3.10 | 2.67 / 2.68 | 3.55 / 3.52 |
| smallest overlap (%) | 16.1 / 15.1 | 16.0 | 14.3 / 14.4 | 16.3 / 16.3 |
| start-up, worst of nine (ns) | 0.38 / 0.92 | 0.45 | 2.41 / 2.43 | 0.36 / 0.36 |
| smallest differential peak of a stage (V) | 0.188 / 0.145 | 0.182 | 0.082 / 0.083 | 0.220 / 0.220 |

The doubled wire moves the ring's top down 0.5-0.8 % and its bottom by under 1 %; steps,
overlap, start-up and swing move by less than their spread over temperature. The ff/0 °C
top over the ss/105 °C/wire 2 top is 6.427 / 6.181 = 1.04 (design review R9: <= 1.45).

| latch (latch bench) | tt | ss | ff |
|---|---|---|---|
| resolve_ps (10 mV, to 80 % of full swing), wire 1 / 2 | 16.9 / 19.2 | 26.5 / 30.7 | 12.8 / 14.0 |
| held_swing_v, wire 1 / 2 | 0.351 / 0.348 | 0.319 / 0.314 | 0.352 / 0.351 |

The resolve time grows 9-16 % with the doubled wire and the held swing loses 1-5 mV; row
latch_resolve (<= 100 ps) keeps a margin of more than 3x.

The whole lane at tt with wire = 2 (designer's run of 2026-12-21 outside CI, 896 bits,
the tree of d1e36b2), beside the same lane at wire = 1 in the same session:

| lane at tt | wire 1 | wire 2 |
|---|---|---|
| eye height (mV) / width at 0 V (UI) | 214.4 / 0.817 | 213.9 / 0.840 |
| bit errors / bits counted | 0 / 664 | 0 / 664 |
| energy (pJ/bit) | 0.711 | 0.713 |
| settled at bit / drift (ps) | 148 / 0.89 | 153 / 1.09 |
| start vctrl (V) | 0.3498 | 0.3534 |

## The loop's bandwidth and damping
The loop values are rx_lane's defaults: R 1.15 kohm, C1 10 pF, C2 0.65 pF and two pump
units. Before, they were 700 ohm, 13.5 pF and 1 pF. We size the type-2 loop from the
blocks bench's measured gains, which are the detector's gain with PRBS7, Kvco at vhold on
band 10000 and Icp from bias_gen. Then wn^2 = kpd (Kvco / f0) / C1 and zeta = R C1 wn / 2.
The table is from designer's `signoff sim` blocks runs of commit deeca96 on 2026-12-22
(runs blocks3_tt, blocks3_ss and blocks3_ff).

| | tt | ss | ff |
|---|---|---|---|
| Kvco (GHz/V) / kpd (uA/ps) / Icp (uA) | 8.23 / 0.195 / 23.9 | 5.38 / 0.156 / 18.2 | 9.60 / 0.259 / 31.6 |
| loop_fn_mhz | 31.9 | 21.5 | 43.0 |
| loop_damping | 1.15 | 1.03 | 1.12 |
| capture_range_pct | 9.3 | 7.5 | 10.2 |
| lock_time_us | 7.79 | 7.80 | 7.86 |
| blocks cpu_s | 188.9 | 183.4 | 190.4 |
| (R 700 ohm, C1 13.5 pF, as before: fn / damping) | 27.4 / 0.81 | 18.5 / 0.73 | 37.0 / 0.79 |

Capture range and lock time read the same in all three attempts' blocks runs, since the
capture is the band's fine-tune reach over the pump's window (section "Training: logic and
model"). A designer's calculation from the same measured gains gives a gain crossover of
67 / 42 / 89 MHz and a phase margin of 62 degrees at each corner with C2. The closed-loop
peaking is 1.4 / 1.6 / 1.4 dB (it was 2.2 / 2.5 / 2.3 dB), and the -3 dB jitter transfer
105 / 64 / 139 MHz (it was 66 / 41 / 88). The overdamped loop's slow pole is 69 / 75 / 48
bits; the 13.5 pF loop's ringing decayed in 57 / 95 / 43 bits.

The Architecture's budget row "loop" asks for 30 to 50 MHz with a damping of at least 1.
The damping is met at every corner. The bandwidth is met at tt (31.9) and ff (43.0), but
not at ss (21.5). Two limits stand in the way:
- Kvco x kpd / cscale grows 4.0 x from ss to ff, so fn spreads 2.0 x over the corners
  whatever R, C1 or the number of pump units. 30 to 50 MHz is 1.67 x, so no loop value
  fits all three corners.
- The lane's start sets the ceiling on fn, not the 50 MHz. Before the first data edge the
  detector, with no input, nets about +Icp into vctrl, and that charge's offset on C1 must
  stay under the phase-only pull-in at ff (selection is off in the lane). C1 = 6.2 pF
  (fn 40.5 / 27.3 / 54.6 MHz) ran away at ff (design failures). 10 pF keeps the 13.5 pF
  loop's margin in the model; only 6.2 and 10 pF were run as lanes.

At the crossed corners we scaled the gains of the crossed-corner blocks runs of d1e36b2 to
the new values and did not rerun them. Ss transistors with fast passives give 24.3 MHz /
0.63 (was 20.9 / 0.45), and ff at 105 C and 0.665 V gives 32.0 / 0.83 (was 27.5 / 0.59).
Ss at 0 C gives 25.2 / 1.20 (was 21.7 / 0.85), and ff with slow passives 37.0 / 1.77, with
a phase margin of 53 degrees (was 59).

Ripple: each transition's ERR (2 Icp for ~UI/2) and REF (Icp for ~UI) move C2 by
2 Icp (UI/2) / C2 = 4.6 mV at tt (3.0 mV with 1 pF) before R shares it with C1. The
ring's phase follows by Kvco/f0 times that triangle's area, ~0.9 / 0.4 / 1.6 ps peak at
tt / ss / ff after each transition (was 0.6 / 0.25 / 1.0 ps), and the wobble is gone
within the ripple pole's 0.70 ns. The phase model steps each decision's net charge and
does not show it. The lane's eye width at 0 V moved 0.831 -> 0.809, 0.813 -> 0.812 and
0.803 -> 0.800 UI, which is not shown to be this wobble alone.

Capacitor area: C1's 10 pF is 74 % of the 13.5 pF before, and C2 is 0.65 pF. ASAP7 has
no MIM capacitor, so both would be MOS capacitors in a drawn layout.

The lane prints its own loop_fn_mhz / loop_damping (32.2 / 1.16 at tt, 24.4 / 1.17 at ss,
37.9 / 0.99 at ff) from its start-point Kvco and a fixed 0.1 uA/ps a pump unit. The blocks
bench's figures above use the detector's measured gain at each corner (ff's is 0.259, not
0.2 uA/ps), so the lane's printed ff damping under 1 comes from the print's assumption.

We did not run the cps bench for the new loop. cp_n and Icp did not change, and its pull
runs hold vctrl with a source and no loop filter, so none of its figures should move.

Plot: docs/plots/loop_start_ff.png (vctrl and the recovered clock's rate from power-up,
the three attempts' ff lanes).

The table below sets the lanes of the three attempts against the unchanged lane. They are
designer's runs (`SIGNOFF_CORNER=X SIGNOFF_DIR=... python3 -m benches.lane`, 960 bits, the
project's stimulus) of 2026-12-22, three at once on a host shared with other sessions. The
unchanged lane is the CI run of e00e9cd.

| figure | tt: e00e9cd / 1 / 2 / 3 | ss: e00e9cd / 1 / 2 / 3 | ff: e00e9cd / 1 / 2 / 3 |
|---|---|---|---|
| R / C1 / C2 | 700 / 13.5p / 1p; 1700 / 6.2p / 0.4p; 1300 / 10p / 0.65p; 1150 / 10p / 0.65p | | |
| eye height (mV) | 214.5 / 214.5 / 214.7 / 214.6 | 180.2 / 179.7 / 179.5 / 179.6 | 184.3 / - / 184.3 / 184.5 |
| eye width (UI at 0 V) | 0.831 / 0.795 / 0.811 / 0.809 | 0.813 / 0.805 / 0.810 / 0.812 | 0.803 / - / 0.799 / 0.800 |
| bit errors | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | 0 / never settled / 0 / 0 |
| bits counted | 616 / 584 / 544 / 672 | 616 / 712 / 664 / 640 | 648 / - / 584 / 592 |
| settled at edge | 264 / 294 / 328 / 200 | 262 / 167 / 217 / 241 | 228 / - / 293 / 284 |
| phase drift (ps) | 0.51 / 0.25 / 0.34 / 0.30 | 0.04 / 0.87 / 1.01 / 0.85 | 0.25 / - / 0.19 / 0.23 |
| word margin (ps) | 482 / 480.7 / 481.8 / 481.6 | 475 / 474.2 / 474.7 / 474.7 | 485 / - / 483.9 / 484.1 |
| energy (pJ/bit) | 0.711 / 0.711 / 0.711 / 0.711 | (0.516) / 0.516 / 0.516 / 0.516 | (0.989) / - / 0.989 / 0.989 |
| start_ferr_pct | (3.2) / 7.0 / 5.3 / 5.0 | (1.4) / 1.05 / 1.25 / 1.28 | (5.4) / - / 8.3 / 7.8 |
| cpu_s | 1703 / 1204.5 / 1153.3 / 1210.5 | 1588 / 1113.7 / 1096.7 / 1163.7 | 1698 / (1217 s elapsed, failed) / 1191.4 / 1253.9 |

Runs: attempt 1 lane_tt, lane_ss, lane_ff (commit 7a1e50a), attempt 2
lane2_{tt,ss,ff} (commit ba21d59), attempt 3 lane3_{tt,ss,ff} (commit deeca96).
start_ferr_pct of the unchanged lane in brackets is from another session's designer's runs
of the unchanged lane on this host (not the CI run, which the datasheet does not list it
for).

The lane on two of the other stimuli (design review L7, T7), kept values:
Designer's runs of deeca96 (tree of 78b8d3c's netlist), 2026-12-22, both aggressors on
(SIGNOFF_NEAR_AGGRESSOR=1 and the stimulus knobs of benches/sources.py), against the same
stimuli on 392f7c6 with the 13.5 pF loop (datasheet, "The lane on other stimuli"):

| run | corner | near seed | aggressor seed, offset | far end | eye (mV / UI at 0 V) | errors | counted | settled at edge | drift (ps) | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|
| m1, 13.5 pF loop | tt | 5 | 6, 0.21 UI | +250 ppm | 223.4 / 0.756 | 0 | 616 | 259 | 1.12 | 1984 |
| m1, kept loop | tt | 5 | 6, 0.21 UI | +250 ppm | 223.4 / 0.743 | 0 | 680 | 200 | 0.76 | 1234.5 |
| m5, 13.5 pF loop | ss | 13 | 14, 0.82 UI | +300 ppm | 176.5 / 0.765 | 0 | 576 | 307 | 2.34 | 1870 |
| m5, kept loop | ss | 13 | 14, 0.82 UI | +300 ppm | 171.2 / 0.761 | 0 | 616 | 265 | 1.65 | 1233.3 |

Runs lane3_m1_tt and lane3_m5_ss. m5, over lane_settled's 2 ps
with the 13.5 pF loop, now reads 1.65 ps; both settle earlier and count more bits. m5's
eye height is 5.3 mV lower (-3 %). Only two of the five stimuli were rerun.

## Eye model against the transistor lane (row model_eye)
The lane bench holds the Python model to the transistors in one run. After its own
figures, the lane runs a small AC deck of its own at its corner (deck lane/ctle_ac: 50 ohm
source, 100 nF coupling, rx_term with cal_en = 0, the CTLE at trim code 0 biased from
bias_gen, and on the latch inputs what rx_lane puts there). It measures the response
from the pads to the latch inputs, the pads' input impedance and the output noise.
`model/ctle.py` fits a DC gain, two real zeros and four real poles to that response.
`model/pda.py` builds the pulse at the latch inputs from the far-end source, the
channel's S-parameters closed by each port's termination, and the fitted CTLE. It then
forms the eye for the same victim and aggressor bits by superposition, sampled at the
lane's own mean sampling phase of that run.

The figures below come from designer's lane runs of 3a1b1c8 on 2026-12-22 (960 bits,
near-end aggressor off), with the model run offline on their saved waveforms at commit
46090e9. The hook inside the bench gave the same figures at tt (designer's run of
72506e4, and a `signoff sim` lane run of ad1085a: 2.8789 %). With the near-end aggressor
on at ss, the lane gave 175.89 mV and the model 179.06 mV, an error of 1.80 % (designer's
run of ad1085a).

| | tt | ss | ff |
|---|---|---|---|
| CTLE, pads to latch inputs: DC gain (dB) | -1.51 | -3.36 | -0.69 |
| gain at 4 GHz (dB) | +9.28 | +7.28 | +8.41 |
| fitted zeros (GHz) | 1.59, 1.59 | 1.21, 1.21 | 2.21, 2.21 |
| fitted poles (GHz) | 4.0, 4.0, 17.5, 17.5 | 2.67, 2.67, 14.1, 14.1 | 5.96, 5.96, 22.0, 22.0 |
| fit's worst error to 8 GHz (dB / degrees) | 0.015 / 0.36 | 0.061 / 0.54 | 0.011 / 0.23 |
| lane eye_height_mv | 214.49 | 180.16 | 184.33 |
| model_eye_height_mv (lane's mean phase) | 220.66 | 182.79 | 191.31 |
| model_eye_error_pct (limit 20) | 2.88 | 1.46 | 3.79 |
| model's eye at its own best phase (mV; offset from the lane's phase) | 222.5 (-7.5 ps) | 194.9 (-12.5 ps) | 192.8 (+4.5 ps) |

The model reads 1.5-3.8 % high. The cause is the CTLE's large-signal compression, which
a pole-zero fit leaves out: the lane's outer levels (~200 mV) come out 7-11 % below the
model's, and the inner eye only 1.5-3.8 %. The sources' edge jitter is not the cause (the
model on the exact jittered source waveforms gives 221.0 / 183.3 / 190.4 mV). The model's
best phase lies 7.5 ps and 12.5 ps before the lane's sampling phase at tt and ss, so the
loop holds the sampling instant late of the eye's centre there; at ss this costs 12 mV of
eye height in the model.

Voltage budget at the lane's mean phase (peak distortion, half eye, mV at the latch
inputs). The offset is offset_residual at the pads times the CTLE's DC gain; the
sensitivity is half the 10 mV of row latch_resolve; the noise is 3 sigma of the AC deck's
output noise, as the Architecture counts it.

| | tt | ss | ff |
|---|---|---|---|
| main cursor | 153.1 | 140.4 | 132.4 |
| ISI | 50.2 | 53.4 | 49.9 |
| crosstalk (far end) | 17.0 | 14.9 | 13.2 |
| offset | 2.9 | 5.8 | 3.2 |
| sensitivity / 2 | 5.0 | 5.0 | 5.0 |
| noise, 3 sigma (sigma 2.04 / 1.80 / 2.23 mV) | 6.1 | 5.4 | 6.7 |
| margin (half eye) | 71.8 | 56.0 | 54.4 |

Timing budget (UI at 0 V; RJ is 2 x 3 x the root-sum-square of the Architecture's 1 ps
for the clock and the source's 0.5 ps):

| | tt | ss | ff |
|---|---|---|---|
| ISI | 0.182 | 0.234 | 0.206 |
| crosstalk | 0.066 | 0.076 | 0.068 |
| RJ | 0.054 | 0.054 | 0.054 |
| width left | 0.699 | 0.637 | 0.672 |

At ss the ISI (53.4 mV) is over the Architecture's eye budget of 50 mV and the main
cursor (140 mV) under its ~150 mV, and the timing crosstalk (0.076 UI) is over its 0.05 UI.
The eye itself keeps a wide margin over its row. Plots: `docs/plots/model_eye_tt.png` and
`model_eye_ss.png` (the AC response with its fit, the lane's and the model's eyes on the
same bits, and the margin scan against phase; from the runs above).

## IBIS-AMI model (row ami_eye)
`make ami` builds `build/ami/rx_ami.so` (g++ -O2 -fPIC -shared, no host-specific tuning flags) beside
`rx.ami` and `rx.ibs`. The IBIS file holds the pad: C_comp 150 fF and the 50 ohm termination
to vcm, written as two linear clamps (233.3 ohm to ground, 63.64 ohm to vdd; x1.15 at min =
ss, x0.85 at max = ff). The AMI parameter `corner` (tt, ss, ff) picks one of the tables in
`ami/corners.h`. That file is generated by `ami/corners_gen.py` from two sources. The CTLE
comes from the lane's AC deck (ctle_ac) at each corner, run alone (designer's runs of
2026-12-23; response data sha256 7493f9a3 / a3196e1b / 2a02c769, the same as the runs that
the header's first version named, which this machine no longer holds). It is fitted by `model/ctle.py` to within 0.015 / 0.061 / 0.011 dB of the
measured response up to 8 GHz. The loop comes from `model/params.py`, which is generated
from the blocks runs of 918cb48.

AMI_Init filters each impulse row with the CTLE: one biquad per pair of poles, each by the
bilinear transform at the sample interval. AMI_GetWave filters the pads' waveform and then
steps `model/cdr.py`'s loop in TRACK, a quarter of a ring period at a time. The loop as
modelled there has:
- the detector's table of charge against the data edge's phase;
- ERR pinned to the previous edge;
- REF as long as the clock's half period;
- the series R-C1 with C2 as the loop filter, clamped to the pump's window;
- the ring at its band's frequency times the measured fine-tune curve.

The loop runs on the filtered wave's zero crossings. A crossing counts once the output has
passed 5 mV on the far side. GetWave returns one clock time per ring period (2 UI): the
rising ckrec crossing less UI/2 (IBIS's pre-edge-aligned form), counted from the first
sample of the first call, with -1 after the last. The other latch samples one ring half
period later. The eye is read at the clock's crossing, as the lane's eye_height is.

Checks (`tests/ami_checks.py`, run by `make test` before the signoff run; designer's run of
64370a9, 2026-12-23, 2.7 CPU-s, 39 passed, 0 failed):
- pyibis-ami 10.0.0 parses `rx.ami` with no error or warning, and reads `rx.ibs` as an
  Input model with 150 fF and 50.00 ohm.
- An unknown corner fails AMI_Init.
- Setup: the channel is `build/channel/stripline.s8p`, written by `make channel`. Its Sdd21
  and its far-end crosstalk go in as impulses at UI/32. Init's pulses match the fitted H(s)
  within 0.05 % (victim) and 0.15-0.23 % (crosstalk) of their peaks.
- GetWave ran over 20000 bits of PRBS7 plus a PRBS15 aggressor, once in one call and once
  in 643 calls of 1000 samples. The two gave the same waveform and clock times, bit for
  bit: 10031 clock times.
- The ring started at its band's centre (0.4-0.7 % from 4 GHz).
- After Ignore_Bits (1000), "spaced 2 UI" is judged in two ways:
  - every spacing must be 2 UI within 1 %: the largest was 0.33 / 0.21 / 0.31 % at
    tt / ss / ff;
  - every clock time must lie within 0.1 UI of the 2 UI grid through their mean: they lay
    within -2.0..+3.0 / -2.5..+2.5 / -2.1..+2.7 ps.
- By the lane's rule, the loop settled at bit 360 / 260 / 308.
- The eye on the model's clock was 228.6 / 182.1 / 223.4 mV, with no wrong decision.
- GetWave over the 20000 bits took 0.21-0.22 CPU-s.

Deliberate test bugs (`tests/planted/`), each applied once to a copy of the tree of 4285008
(designer's runs, 2026-12-23):
- The loop opened: the ring runs free at its band's centre. Every spacing stayed within
  1 %, but the clock times left the 0.1 UI grid by up to 68 UI. The settle and eye checks
  failed too: 9 of 39 failed.
- Clock times counted from each call's start: the many-call run fell back by 29 UI at every
  call and differed from the one-call run. 6 of 39 failed.

In the lane bench, the AMI eye takes the pads' waveform of the lane's own victim and
aggressor bits. `model/pda.py`'s pad_waveform gives it, through the channel and this run's
measured input impedance, at 0.25 ps steps. The bench then works as follows:
- It checks first that the library's CTLE (AMI_Init on an ideal impulse) holds this run's
  measured response within 0.5 dB up to 8 GHz, the limit the model's fit must meet.
- GetWave then runs with the ring tuned to 4 GHz, as the lane starts from the model's band
  and vctrl. The ring starts half a UI away from its lock: see design failures, "IBIS-AMI
  model".
- The output is folded on its own clock times over the lane's counted bits.
- It prints ami_ctle_err_db, ami_eye_height_mv, ami_eye_error_pct, ami_sample_phase_ps,
  ami_bits_counted and ami_cpu_s.
- If that step fails, it prints no AMI figure and gives the reason on stderr, so the row
  fails; the lane's other figures stand.

One lane at ss, near-end aggressor off, ran with the AMI step (`signoff sim signoff/rx.toml
lane --corner ss --at near_aggressor=0` of db88673, 2026-12-23, lane cpu_s 1397.5, the AMI
step 0.36 CPU-s). It gave ami_eye_error_pct 10.0 %: the AMI eye 187.2 mV against the lane's
170.1 mV at its clock pins' crossing (183.7 mV at its decision instant), over 769 counted
bits, with the library's CTLE within 0.057 dB of the run's measured response. The signoff
run in the README's Results gives the figure at every corner.
`docs/plots/ami_eye_ss.png` lays the AMI eye over the lane's on the same bits, from that
run, drawn by `python3 -m benches.lane --from RUNDIR --corner ss --plot docs/plots
--note "RUN"`.

Before any lane ran, the same code path (`model_eye` and `ami_eye` of `benches/lane.py`) ran
on a synthetic lane (designer's runs of 64370a9, 2026-12-23). Setup:
- The stand-in for the lane's latch-input waveform is the model's waveform: the same
  960-bit streams, through the channel and the fitted CTLE.
- Its "clock" samples it at the model's best phase.
- Bits 200 to 935 are counted.

| | tt | ss | ff |
|---|---|---|---|
| the library's CTLE against the measured response (dB, to 8 GHz) | 0.024 | 0.057 | 0.018 |
| stand-in eye (mV) | 222.5 | 194.9 | 192.8 |
| ami_eye_height_mv | 219.4 | 187.2 | 192.7 |
| ami_eye_error_pct against the stand-in | 1.41 | 3.92 | 0.04 |
| AMI sampling phase after the stand-in's best (ps) | +9.1 | +9.1 | +0.7 |
| ami_cpu_s (pad waveform, Init, GetWave, fold) | 0.36 | 0.36 | 0.36 |

With the loop opened, the same path gave a closed AMI eye, with errors of 148 / 293 /
171 %. The AMI model samples the stand-in about 9 ps late of its centre at tt and ss, and
the transistor lane's eye at ss is 17 mV lower than the AMI eye: the AMI model has no
latch, clock-path or supply noise, and its clock follows the model's loop, not the
transistors' lock point.

## Jitter tolerance (rows jtol_hf, rj_stated, ber_bits)
The blocks bench steps the loop of `model/cdr.py` with the corner's measured parameters in
`model/jtol.py`, for many independent chains at once. Selection is off, the band and
vctrl are those of lock, and each chain starts at lock with its own PRBS7 state, source
RJ and SJ phase. Each chain warms up for 400 clock edges and then counts 1000 bits; 1000
chains make 1e6 counted bits an amplitude, at 15 amplitudes from 0.10 to 0.80 UIpp. The
SJ is at ten times the loop bandwidth, the -3 dB point of the linearised loop's jitter
transfer with C2 included. For the extrapolation each counted sample's deterministic
margin to the eye's closed zone gives BER = mean of Q(margin / RJ), and the amplitude at
1e-12 is interpolated in Q^-1(BER). The eye is the one the bench measures at the latch
inputs (PRBS7's crossing spread and the far-end aggressor's peak distortion, from the
channel model and the front end's measured AC response).

Two checks run in every blocks run. First, the same sum at the chains' own RJ predicts the
counted errors (tt at 0.60 UIpp: 10704 predicted, 10714 counted). Second, the vectorised
chains are held to `cdr.Lane`'s scalar loop at 0.55 UIpp over 2e4 bits (errors 41 / 49,
152 / 167 and 162 / 158 at tt / ss / ff; tracking rms equal within 0.002 ps).

The figures are from `signoff sim` blocks runs of 9b01d8b on 2026-12-22 (runs
blocks3_tt, blocks3_ss and blocks3_ff):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| jtol_hf_uipp | 0.433 | 0.363 | 0.392 | >= 0.25 |
| rj_rms_ps | 0.947 | 1.369 | 0.885 | >= 0.5 |
| far-end source / ring / input noise (ps) | 0.50 / 0.63 / 0.50 | 0.50 / 1.15 / 0.56 | 0.50 / 0.44 / 0.58 | |
| bits_counted | 1e6 | 1e6 | 1e6 | >= 1e6 |
| loop bandwidth / SJ frequency (MHz) | 66.4 / 664 | 41.2 / 412 | 88.0 / 880 | |
| eye at the latch inputs (UI) | 0.790 | 0.738 | 0.793 | |
| jtol at the Specification's narrowest eye, 0.45 UI (UIpp) | 0.167 | 0.143 | 0.139 | |

The ring's term comes from deck blocks/ring_noise (the cells' current and crossing slew)
with a stated excess-noise factor of 3; that factor is stated, not measured. A .noise run
of one stage held at balance gave about three times the jitter per crossing, but that
stage's gain at balance is +15, so its stationary noise over-states what a 30-70 ps
crossing collects. With that larger term, tt would still give 0.347 UIpp at 2.09 ps RJ
(designer's sweep). The input noise term is deck blocks/front_noise's 1.99 / 1.75 / 2.18 mV
rms at the latch inputs over the eye's slope of 3.99 / 3.15 / 3.76 mV/ps. Only the
source's RJ is in the stepped loop; the ring and noise terms enter the extrapolation.

With the loop's new values (R 1.15 kohm, C1 10 pF, C2 0.65 pF) the CI run of c3d9b54 gives
jtol_hf 0.410 / 0.394 / 0.394 UIpp, rj_rms_ps 0.861 / 1.166 / 0.840, 1e6 bits counted a
point, a jitter-transfer bandwidth of 105 / 64 / 139 MHz (SJ at ten times that), and
0.162 / 0.165 / 0.141 UIpp at the narrowest eye. The table above is the loop before.

At the Specification's narrowest eye the tolerance misses (last row). In the CI run of
c3d9b54 the loop locked with the latches sampling 8.5-11 ps before the eye's centre. With
the pump's design ratio at 0.831 the decision lies within 3 ps of the centre (row
sample_offset), and the CI run of 21c06a5 (2026-12-23) gives jtol_hf 0.442 / 0.386 /
0.441 UIpp and jtol_narrow 0.206 / 0.161 / 0.206 UIpp at tt / ss / ff, with rj_rms_ps
1.460 / 1.789 / 1.441 from the ring's measured jitter (section "The lock point and the
ring's jitter"): the narrow eye stays pending. Plot: `docs/plots/jtol_tt.png`
(BER against SJ amplitude at tt, from run blocks3_tt). Jitter tolerance adds about 40
CPU-s to a blocks run (3.7-3.9 CPU-min a corner).

Each new model row was tried once on a copy of the tree with its feature broken (patches in
`tests/planted/`, each a deliberate test bug; designer's runs of 2026-12-22 on 4ab8ef1's tree,
outside CI):

| planted bug | run | row | figure (unbroken, CI run of c3d9b54) | result |
|---|---|---|---|---|
| the eye model's CTLE reduced to its DC gain | lane offline entry on the tt lane waveform of the CI run | model_eye | 104.3 % (2.85 %) | missed |
| jitter tolerance takes half the measured eye | `signoff sim` blocks at tt | jtol_hf | 0.123 UIpp (0.410) | missed |
| SJ amplitude read as peak, not peak-to-peak | `signoff sim` blocks at tt | jtol_hf | no figure: the bench stopped ("a chain did not start at lock") | not measured, a failure |
| stated RJ keeps only the ring's term | `signoff sim` blocks at ff | rj_stated | 0.347 ps (0.840) | missed |
| a tenth of the chains counted | `signoff sim` blocks at tt | ber_bits | 1e5 (1e6) | missed |

## The lock point and the ring's jitter (design review P1, P2, P3, P6)

**The pump's ratio (P1).** The lock point rests on the pump's up current against twice
its down current. We built the four mirrors that set that ratio as series stacks: NBN is
32 devices of 64 fins in series, NDN 32 of 79, the PMOS diode NPB 24 of 96 and the up
source NPU 24 of 192 (at ncp = 2). In the Specification's mismatch law each device of a
stack draws its own offset, so a stack of k devices of m fins averages over about k x m
fins, and the long device also runs at a lower gm/Id. The bleed was first a stack of 78
devices of 16 fins (2.5 uA, matched to the down sink within 4.0 % worst), and is now 78 of
3 fins (about 0.5 uA; see the decision's section below). The latch bench draws every transistor of bias_gen, chargepump and cps_bleed
over the 64 seeds and solves all 65 pumps in one DC deck (row pump_ratio).

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| pump_ratio, worst \|r / r_nominal - 1\| (%) | 3.96 | 3.34 | 4.12 | `signoff sim` latch of 3d43208 (ratio 0.865) |
| its sigma (%) | 1.12 | 1.01 | 1.16 | same |
| bleed against down, worst (%) | 4.00 | 3.42 | 4.04 | same |
| pump_ratio at ratio 0.810 (%) | 3.92 | | | `signoff sim` latch of 76aaa6d |
| Icp (up / 2) and down current at 0.810 (uA) | 24.9 / 30.7 | | | same |
| compliance window (V) | 0.19-0.51 | 0.21-0.44 | 0.19-0.555 | 3d43208 (was 0.21-0.465 / 0.215-0.425 / 0.22-0.49) |
| 62.5 ps up pulse's charge against current x width (%) | +0.0 | +2.8 | -0.6 | pump_centre deck of 3d43208 (was -2.9 / -3.2 / -2.8) |

With the former 2 / 4 / 8-fin mirrors on a copy (fault `pump_mirrors_minimum`), pump_ratio
read 94.4 % at tt (sigma 30.2 %). The mismatch bench now draws the pump, the bleed (off, as
in TRACK) and bias_gen in every slice, 27072 devices over the seeds. lock_offset read
4.08 ps at tt with the matched pump at ratio 0.865 (sigma 1.89 ps, every seed bracketed;
`signoff sim` mismatch run of 6bba335), and 30 ps or more with the former pump drawn (runs
of ffe9ac0 and df611eb). offset_residual rose from 3.5 to 8.5 mV at tt, since bias_gen's
lines now carry their own drawn offsets (up to 31.4 mV). The stacks cost about 185 devices
in every bench that holds the pump and the bleed: the lane's cpu_s rose by about 5-10 %,
the mismatch bench's lock part from about 250 to 440 CPU-s.

**The decision at the eye's centre (P2).** The lane bench measures where its latches
decide. A short deck of the lane's own detector, with the lane's loads, takes data edges at
the lane's measured edge slope and level, swept across each sampling edge in 0.5 ps steps,
with the clock through the ring's output buffer at the slope the lane's clock pins show.
The data-edge time at which each latch's decision flips is its decision offset; the lane
adds it to each clock crossing. sample_offset_ps is the mean decision instant against the
centre of the folded eye's open span at 0 V. The latches decide 9.9 ps before their clock
pins cross at tt and 11.2 ps at ss. The eye rows stay at the crossing, as the
Specification measures them; the lane prints the eye at the decision beside them.

| design ratio up / (2 down) | tt | ss | ff | runs |
|---|---|---|---|---|
| 1.000 (before): sample_offset (ps) | -7.52 | | | `signoff sim` lane of 213e861, vco_cell before P6 |
| 0.865 (attempt 1) | -1.77 | -4.56 | | lanes of 539a7c9, vco_cell before P6 |
| 0.810 (attempt 2) | +3.64 | +0.62 | +4.27 | lanes of 76aaa6d (ss, ff) and 544955a (tt), recomputed with the lane's offline entry after the fold was widened to +-0.75 UI |
| 0.831 (attempt 3, kept) | +1.66 | -1.07 | +2.36 | the CI run of 21c06a5 (2026-12-23), lanes with the near-end aggressor off |

The third ratio interpolates the first two at about 1.1 ps a fin of dnfin. At 0.810 the eye
at the decision was 212.2 / 182.2 / 188.1 mV and the eye at the crossing 201.9 / 167.3 /
178.0 mV (tt / ss / ff). The crossing's eye falls as the lock moves (ss 179.6 -> 167.3 mV at
0.810, -6.9 %), because the crossing then lies 11-14 ps after the eye's centre, where the
latches do not sample; the eye at the decision rose. The lock moved about 0.6 of the
formula (UI/2)(1/r - 1) from 1.000 to 0.865, and about 1.1 times it from 0.865 to 0.810.

The ratio's extra down current acts while selection is on, too. At 0.865 the cps bench's
pull at tt read 0.243 at +4 % and 0.117 at -4 % (was 0.217 / 0.209; `signoff sim` cps run of
bfef6c5, stopped after its pull runs); at 0.810 the 40 ns pulls read 0.284 and 0.043 with
the 2.5 uA bleed, and 0.220 and 0.107 with the bleed cut to 0.45 uA (designer's runs on
copies of 76aaa6d at tt). The bleed was sized to balance the two signs with a ratio of 1;
the ratio now takes that role, so the bleed is cut to 78 devices of 3 fins. Row cps_pull
at 0.831 is in the README's Results.

Jitter tolerance at the Specification's narrowest eye (row jtol_narrow, >= 0.25 UIpp) reads
0.206 / 0.161 / 0.206 UIpp at ratio 0.831 (`signoff sim` blocks runs of 918cb48) and
0.223 / 0.183 / 0.202 UIpp at 0.810 (runs of 76aaa6d), against 0.166 / 0.168 / 0.132 before
(42bacf0). A third attempt raised the pump to ncp = 3 for a
faster loop at ss (fn 22.0 -> 26.4 MHz, the ring's term 1.62 -> 1.35 ps): 0.196 UIpp (designer's
`signoff sim` blocks run on a copy of 76aaa6d). The measured ring jitter (P3) takes
2 x 7.03 x 1.45-1.78 ps = 20-25 ps of the narrow eye's 56 ps before any sinusoidal jitter, so
the row is out of reach without a quieter ring (more current in the ring's cells).

**The ring's jitter, measured (P3).** `benches/ring_jitter.py` runs the ring at lock with
the lane's loads, a gaussian TRRANDOM current source across each of its 231 noisy devices
(sized from that device's `.noise` at the ring's balanced operating point, 5 ps hold, fixed
seed), for 2000 cycles after 10 ns. `model/ring_jitter_gen.py` writes `model/ring_jitter.py`
from those runs; the blocks bench takes the ring's term from it (kappa^2 / (4 zeta wn)) and
fails if its corner, band or lock vctrl is missing or another's.

| figure | tt | ss | ff |
|---|---|---|---|
| period jitter (fs rms) | 634 | 636 | 631 |
| kappa (fs / sqrt(ns)) | 1229 | 1235 | 1320 |
| kappa of the former stated factor of 3 | 401 | 555 | 327 |
| accumulated over 1 / (zeta wn) (ps) | 2.50 | 3.21 | 2.41 |
| cpu_s | 2487 | 2486 | 2536 |

Runs: ring_jitter at tt and ss of 38dab4b and at ff of 3c4f43d (same circuit). With the
sources at zero the numerical floor is 0.10 fs of period jitter (tt, 300 cycles); with every
source three times larger the period jitter over three is 657 fs (+4 %). Flicker noise is
not modelled: the devices' 1/f corners are 0.56-3.2 MHz, under 5 % of the ring's term after a
loop of 20-42 MHz. With the measured term rj_stated is 1.46 / 1.79 / 1.44 ps and jtol_hf
0.442 / 0.386 / 0.441 UIpp, met (`signoff sim` blocks runs of 918cb48, ratio 0.831).

**The ring at the crossed corners (P6).** vco_cell's fixed cross-coupled tail N9 went from
2 to 8 fins, the main tail N3 from 24 to 28 and the tune tail N6 from 6 to 8. Rows
vco_start_x3, vco_step_x3, vco_start_x4 and vco_step_x4 hold the ring at X3 and X4 at 0 and
105 C (`signoff sim` vco run of ad2b571, 13 runs, 2828 CPU-s):

| figure | X3 0 / 105 C | X4 0 / 105 C | limit |
|---|---|---|---|
| vco_start (ns) | 0.25 / 0.29 | 0.36 / 0.96 | <= 10 |
| vco_step (%) | 3.50 / 2.87 | 1.99 / 1.74 | <= 4 |
| range (GHz) | 1.33-4.56 / 1.60-4.59 | 3.35-7.21 / 3.65-6.80 | |

Every band moved down by about 5 %: band 10000 at tt is 3.77 / 3.88 GHz at 0 / 105 C, and
bisection picks bands 10010-10011 at the locked corners. At the locked corners the ring
covers 2.53 GHz or lower to 5.62 GHz or higher, with steps of 2.79 % at most and starts
within 0.44 ns (same run). With N9 back at 2 fins on a copy, vco_start_x4 read 15 ns: the
ring did not start at X4, 105 C, band 11111, vctrl = vdd.

## Margins of the front end and the clock path (designer's runs, outside CI)
These are the margins the lane's notes asked for, measured with the design decks on
commit 704baf4's tree on 2026-12-22.

The CTLE's 1 dB compression (deck design/ctle_compress, differential input, trim code 0):

| corner | DC gain (dB) | 1 dB point at DC (V) | gain at 4 GHz (dB) | 1 dB point at 4 GHz, at the pads (V) |
|---|---|---|---|---|
| tt | -1.51 | 0.201 | 9.24 | 0.077 |
| ss | -3.31 | 0.187 / 0.196 (+ / -) | 7.16 | 0.076 |
| ff | -0.69 | 0.199 | 8.40 | 0.101 |
| X3 | +0.37 | 0.179 | 14.26 | 0.053 |
| X4 | -4.90 | 0.202 / 0.211 | 2.14 | 0.124 |

The CTLE compresses by 1 dB at 0.19-0.20 V at DC, below the planned ±0.25 V at every
corner. Its DC gain at ss is -3.36 dB from the AC deck, 0.36 dB outside the budget of -3
to 0 dB. Both are open (`signoff/pending`, margins).

vco_tune's saturation against the pump's window (decks design/ring_vctrl and
design/pump_centre, band 10000, vctrl stepped from 0 to vdd; plot
`docs/plots/ring_vctrl.png` from these runs):

| corner | pump window (V) | ring tunes over, 2-98 % of its span (V) | largest Kvco (GHz/V) |
|---|---|---|---|
| tt | 0.210 - 0.465 | 0.264 - 0.426 | 8.50 at 0.350 V |
| ss | 0.215 - 0.425 | 0.210 - 0.439 | 5.42 at 0.350 V |
| ff | 0.220 - 0.490 | 0.299 - 0.439 | 9.89 at 0.375 V |

At tt and ff the ring saturates inside the pump's window on both sides, so in the outer
40-80 mV of the window the loop's gain is about zero and vctrl can wander there without
moving the frequency. At ss the tuning spans the window.

The demultiplexer's timing deck (design/demux_timing) runs at ff: word margin 489.4 ps,
427.9 ps across two clock swaps, 0 bit errors (designer's run demux_timing_ff, 289 CPU-s).
Its operating point at ss (deck design/demux_op, static clock) does not converge, nor
does it at tt; each try stops at the even converter's self-biased node. The lane and the
timing deck start from uic and do not depend on it.

## Crossed corners (designer's runs, outside CI)
The locked corners pair slow transistors with a low supply, heat and slow passives, and
fast with fast. We ran each block's shortest bench once at four crossings. The crossings
are set in the environment (SIGNOFF_CORNER, SIGNOFF_RSCALE, SIGNOFF_CSCALE, SIGNOFF_VDD,
SIGNOFF_TEMP), and the locked corners stay as they are.

| crossing | transistors | R and C | supply | temperature |
|---|---|---|---|---|
| X1 | ss | +15 % | 0.665 V | 0 °C |
| X2 | ff | -15 % | 0.665 V | 105 °C |
| X3 | ff | +15 % | 0.735 V | 0 °C |
| X4 | ss | -15 % | 0.665 V | 105 °C |

The X1, X2 and X4 columns are designer's runs of 2026-12-21 on commit d1e36b2. The X3
column is from designer's runs of 704baf4 on 2026-12-22 (runs vco_x3 and blocks_x3), after
the vco and blocks benches learned to plan their ring windows from a first short run; on
d1e36b2 both benches had stopped at X3 on their own frequency plans.

| bench: figure | X1 | X2 | X3 | X4 | limit (locked corners' row) |
|---|---|---|---|---|---|
| latch: resolve_ps | 22.0 | 18.1 | 14.3 | 23.8 | <= 100 (latch_resolve) |
| latch: held_swing_v | 0.354 | 0.314 | 0.313 | 0.306 | >= 0.3 (design review L1) |
| blocks: vcm_err_mv | 5.5 | 5.5 | 2.55 | **10.5** | <= 10 (vcm_startup) |
| blocks: vcm_window_mv | 34.7 | 35.4 | 42.0 | 30.3 | >= 20 (vcm_window) |
| blocks: ring at band 10000, vhold (GHz) | 3.96 | 4.04 | 2.96 | 5.12 | |
| blocks: capture_range_pct | 8.3 | 8.2 | 11.3 | 5.4 | >= 4 (capture_range) |
| blocks: lock_time_us | 7.85 | 7.78 | 8.80 | 7.19 | <= 20 (lock_time) |
| blocks: loop fn (MHz) / damping | 21.7 / 0.85 | 27.5 / 0.59 | 28.0 / 1.10 | 21.0 / 0.45 | |
| vco: fmin - fmax (GHz) | 2.25 - 6.38 | 2.41 - 6.38 | 1.35 - 5.03 | 3.56 - 6.93 | <= 3.8, >= 4.2, <= 8 |
| vco: band_step_pct | 2.91 | 2.73 | **4.35** | 2.03 | <= 4 (vco_step) |
| vco: overlap_pct | 15.9 | 14.9 | 17.2 | 5.5 | >= 1 (vco_overlap) |
| vco: start_ns, worst of nine | 0.54 | 1.01 | 0.29 | **no start** at 11111, vctrl vhold and vdd | <= 10 (vco_start) |
| vco: smallest stage peak (V) | 0.149 | 0.130 | 0.248 | **0.000** (11111 at vhi; 9 mV at 11101) | |

The CTLE's own deck (design/ctle_ac) at the crossings, with tt, ss and ff beside them
(designer's runs of 704baf4, 2026-12-22):

| | tt | ss | ff | X1 | X2 | X3 | X4 | budget |
|---|---|---|---|---|---|---|---|---|
| DC gain (dB) | -1.51 | **-3.36** | -0.69 | -1.77 | -2.91 | **+0.37** | **-4.94** | -3 to 0 |
| peaking at 4 GHz (dB) | 10.76 | 10.54 | 9.10 | 11.80 | **8.05** | **13.92** | **7.08** | 9 to 12 |
| trim range (mV) | 89.7 | 82.4 | 97.8 | **77.6** | 87.9 | 101.5 | **73.0** | >= 80 (L3) |
| trim LSB (mV) | 2.89 | 2.66 | 3.15 | 2.50 | 2.83 | 3.28 | 2.35 | <= 3 |

The CTLE's Rs-Cs zero and its loads follow the passives while its gm follows the
transistors, so the crossings move its peaking out of its band in both directions. At X4
the CTLE gives 2.1 dB at 4 GHz against 9.3 dB at tt, so the lane's eye there is at risk;
the lane was not run at any crossing.

What failed at the crossings:
- X4: **the ring stalls at the top bands.** At band 11111 it does not start from rest with
  vctrl at vhold or vdd, and in the sweep the stage peak falls to 1-9 mV at codes 11101
  to 11111. The loop gain around the ring at -180 degrees is 0.51 at vdd and 0.85 at
  vhold (1.25 at the locked ss corner, 3.82 at tt; deck design/ring_loop). With R -15 %
  bias_gen's current and Vgs rise, so I x R falls to 0.190 V against ss's 0.216 V, and at
  the top code the cross-coupled pair is nearly off. The lane runs at band 10000 or 10001,
  which starts in 0.5 ns there.
- X3: vco_step reads 4.35 % at the bottom codes (the row's 4 %). The steps fall smoothly
  from 4.35 % to 2.9 % at the top; at band 00000 the cross-coupled pair's gm x R is 1.77
  (1.26 at tt), where the stage delay is most sensitive to each fin of cross-coupled
  current.
- X4: rx_term's vcm start-up misses by 0.5 mV (10.5 mV 1 us after power-up against the
  project's 10 mV).
- X3, X4, X2, X1: the CTLE leaves its DC-gain, peaking or trim-range budget (table above).
- X4: the loop's damping falls to 0.45 (Kvco and the detector's gain move apart); the
  model still locks (capture 5.4 %).

One mend for both ring failures was measured on a copy of the tree and not applied: in
vco_cell, the fixed cross-coupled tail N9 2 -> 8 fins, the main tail N3 24 -> 28 and the
tune tail N6 6 -> 8 (about 12 % more ring current). It starts the ring at X4's band 11111
in 0.96 ns (loop gain 1.77), brings X3's step to 3.50 %, and widens the locked corners'
ring margins (ss/105 °C swing 0.082 -> 0.200 V; ff/0 °C step 3.55 -> 2.79 %). It also moves
every band, so band 10000 at tt falls from 4.00 to 3.80 GHz and the start band moves from
16 to 18. The lane, cps, mismatch and blocks runs of the locked corners would have to be
redone with it, so these failures stay listed here and on `signoff/pending`
(crossed_corners). The designer's runs are vco_*_mendABT and blocks_*_mendABT of
2026-12-22. This mend was applied later (design review P6); the section "The lock
point and the ring's jitter" gives the ring's rows at X3 and X4 with it.

## Block figures from the designers' block decks (outside CI, not rerun)
The netlists used to carry the figures below beside their devices. They came from the
designers' block decks (`benches/decks/design/`) on earlier trees between 2026-12-19 and
2026-12-22, at tt / ss / ff where three figures are given, and were moved here on
2026-12-23 without a new run. The signed-off figures are those of the benches in the
README's Results; these explain the sizes.

| block | figures |
|---|---|
| cml2cmos | offset sigma 11.2 / 11.4 mV at ss / ff; supply 0.077 / 0.049 / 0.093 mA |
| cml_latch | trim sensitivity 1.23 / 0.78 / 1.71 uA a mV, step 1.50 / 1.78 / 1.47 mV, range 47.4 / 55.5 / 46.2 mV, first step 2.4 / 2.3 / 2.3 mV, zero step 1.1 / 0.6 / 0.9 mV; held level 0.325 V at ss; tracking 0.350 / 0.311 / 0.370 V for +-0.3 V in and 0.192 / 0.164 / 0.210 V for +-0.1 V in; gain 2.8 / 2.1 / 4.0; resolve 11.6 / 16.7 / 8.4 ps; regeneration pair 0.64 / 0.87 / 0.56 mV a mV; offset sigma 12.5 / 11.4 mV at ss / ff; current 0.199 / 0.331 mA at ss / ff |
| ctle | first trim step 3.01 / 2.87 / 3.27 mV; ctle_ac supply 1.53 mA |
| ctle_stage | -0.75 dB at DC, +4.7 dB at 4 GHz, 5.4 dB of peaking near 8 GHz (tt) |
| demux | timing margins 485.7 / 478.1 / 489.4 ps; supply 0.154 / 0.261 mA at ss / ff; odd retiming swap about 65 ps, margin 423.7 / 416.3 / 427.9 ps |
| pd_xor | offset sigma 11.1 / 11.4 mV at ss / ff; current 0.11 / 0.21 mA at ss / ff; gain 0.39 / 0.31 / 0.51 uA a ps; lock point -0.2 / +0.9 / -1.1 ps |
| rx_lane (loop) | ripple pole 0.70 ns (227 MHz); phase margin 62 degrees; phase wobble 0.9 / 0.4 / 1.6 ps; natural frequency spread 4.0 x in Kvco kpd / cscale, 2.0 x against the window's 1.67 x |
| rx_term | vcm within 4.7 mV (tt, sourcing 10 mA) and 6.8 mV (ss) 1 us after power-up |
| trim_dac | full scale 4.73 / 142 uA (tt), 3.52 / 102 (ss), 6.34 / 191 (ff); 1.77 / 54.2 uA at lsb 1.7; sigma 3.1 / 5.0 % at ss / ff (16.6 % with 1-fin mirrors, 6.0 / 6.7 % with 16-fin stacks, 4.8 / 6.0 % at lsb 1.7) |
| chargepump | gm/Id 9.2 / 8.0 / 9.9; stack sigma 0.72 against 0.60 %; pulse charge ratio 0.874 / 0.901 / 0.868; decisions 1.8 / 4.6 ps before the eye's centre at ratio 0.865 and 3.6 / 0.6 / 4.3 ps after it at 0.810, about 1.1 ps a fin of the down stack |
| cps_bleed | bleed 0.096 / 0.081 / 0.103 Icp; with a 2.5 uA bleed the pulls read 0.043 / 0.284 |
| cps_sel | front-stage gains 2.0 / 1.5 and 3.5 / 2.6 (tt / ss); select-register timings 101 / 130, 121 / 135 and 158 / 179 ps, 132 / 152 ps with fourteen inverters |
| vco_cell, vco_tune | fine range +-10 % at tt, -8 / +9 % at ss; loop gain 0.51 with a 2-fin tail; about 3 V/V; 84 uA; common mode 50 mV below vctrl at 0.25 V |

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

## Known limits
- cps_model misses at tt and ss. Under the pull runs' conditions the loop model holds the
  transistors within 0.01 at +4 %, but runs 0.025-0.05 high at -4 % (0.259 / 0.247 / 0.251
  against 0.209 / 0.210 / 0.226 in the CI run of cc62a0a). Its capture range on the slow
  side may therefore read high by a similar share. cps_quiet is measured only outside
  signoff, and its 2.56 us were not rerun on the mended selector, whose release zone lies
  only on the late side.
- The lane deck runs at a charge tolerance of 1e-15 (ngspice's default is 1e-14), because
  with the mended selector the start from power-up stopped at ff otherwise. The tolerance
  moved the plain lane's eye width at tt from 0.815 to 0.840 UI (+3.1 %), over the 2 % that
  design review L7 allows a solver option. Every other eye figure moved by 0.3 % or less
  (`signoff sim` lane runs of e278af8 against the CI run of cc62a0a).
- The lane's eye rows are taken at the crossing of the latches' clock pins, while the
  latches decide about 10 ps before it. The lane prints the eye at the decision instant
  beside it (eye_height_decision_mv, 213.2 / 183.7 / 188.1 mV at tt / ss / ff in the CI run
  of 21c06a5, against 205.0 / 170.1 / 180.2 mV at the crossing).
- The lane costs 23-27 CPU-min a run at 960 bits, against the 20 of design review L6. The
  mismatch bench costs 24-25 CPU-min a corner against the Architecture's 8, and the cps
  bench 29-31 against 4. One signoff run took 370 CPU-min and 74.5 minutes against 240 and
  45 (CI run of c3d9b54; 418 CPU-min and 79.5 minutes in the CI run of e00e9cd). The
  mismatch bench's calibration, replayed on operating points, did not hold to its
  transient replay (design review T8, design failures).
- The latch trim's step at ss averages 1.78 mV (target <= 1.5), and its DAC's full-scale
  sigma is 5.7 / 6.0 % at tt / ff (target 5 %). The CTLE trim's step at ff is 3.15 mV
  (target 3).
- The loop's natural frequency is 31.9 / 21.5 / 43.0 MHz at tt / ss / ff, with damping
  1.15 / 1.03 / 1.12 (section "The loop's bandwidth and damping"). The Architecture's
  30-50 MHz is missed at ss, and no loop value alone can meet it at every corner.
- The model's latches decide at random within 0.275 UI of a transition, and in TRACK at
  tt its loop wanders enough to give a bit error rate of ~1.5e-3 in the logic's tests,
  where the transistor lane has no errors. The model's phase noise is not yet checked
  against the lane.
- At ss/105 C the ring's differential peak at band 11111 is 82 mV (106 and 123 mV at 11110
  and 11101) at the top of the pump's window. That is under the 0.12 V that clk_buf's
  notes ask of its input (vco bench). The lane runs at band 10000 or 10001, where the
  swing is larger. No row covers it, and the top bands at ss/105 C are a margin to mend.
- At the crossed corners (section "Crossed corners"), the ring stalled at its top bands at
  X4 (no start at 11111 with vctrl at vhold or vdd) and vcm_startup missed by 0.5 mV; at X3
  vco_step read 4.35 %. The mend of vco_cell for both ring failures was first measured on
  a copy and has since been applied (design review P6, section "The lock point and the
  ring's jitter"). The CTLE leaves its gain, peaking or trim budget at every crossing. The
  selector with its detector, the mismatch bench and the whole lane were not run at the
  crossings.
- The CTLE compresses by 1 dB at 0.19-0.20 V differential (DC), below the planned
  ±0.25 V, and its DC gain at ss is -3.36 dB against the budget's -3 to 0 dB.
- The eye model leaves out the CTLE's compression and reads 1.5-3.8 % high. Jitter
  tolerance uses the eye measured at the latch inputs. At the Specification's narrowest
  eye of 0.45 UI it would be 0.14-0.17 UIpp, because the loop samples 8.5-11 ps early.

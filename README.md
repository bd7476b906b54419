# ara-lock

ara-lock is an 8 Gb/s NRZ receiver slice on ASAP7 (7 nm predictive FinFET models) at
0.7 V ± 5 % and 0 to 105 °C. It takes the signal from the pad to a 16-bit word, and its
clock recovery is a half-rate ring-oscillator CDR with clock phase selection for frequency
acquisition. The IP is pre-layout. It holds hand-written SPICE blocks, SystemVerilog logic
that trains the lane, a Python model of the loop that the logic is tested against, and an
IBIS-AMI model for board and package teams. The logic goes through OpenROAD's flow on
ASAP7 at a 1.0 ns word clock. The [datasheet](docs/datasheet.md) gives the pins, the
registers, the operating conditions and the characterisation.

## Block diagram

```
far end (50 ohm/side, 0.45 Vppd, 30 ps, RJ 0.5 ps)     channel: two coupled differential striplines,
 PRBS7  -> pads -+-- victim pair --------------------+  14 dB at 4 GHz, FEXT -30 dB (channel/)
 PRBS15 -> pads -+-- aggressor pair (FEXT) -- 50 ohm  |  [PRBS31 near-end aggressor, stretch]
                                                      v  100 nF board coupling per leg
 rx_term (2 x 50 ohm to vcm, 150 fF pads, calibration isolation, vcm driver)
   -> ctle: 2 x ctle_stage + trim_dac -> dp/dn
   dp/dn -> pd: L1 (ckrec) -> L3 (ckrecb) -> even \  ERR = L1 ^ L2, REF = L3 ^ L4
             L2 (ckrecb) -> L4 (ckrec)  -> odd   /  -> chargepump (2 ERR - REF) -> loop_filter -> vctrl
   vctrl -> ring: vco_tune + 4 x vco_cell (band<4:0>, 32 ratio-weighted bands) -> I, Q -> clk_buf
   cps_sel: on data edges, picks I or Q nearer the eye centre -> cksel -> clk_mux (retimed) -> ckrec
   ckrec -> clk_buf -> latches;  clk_buf -> cps_sel, demux
   even/odd -> demux: cml2cmos, odd retimed, div2 4 -> 2 -> 1 GHz, dff 1:2 x 2 -> d<7:0> @ 1 GHz,
               clk_word 500 MHz
 rx_logic (rtl/): rx_deser16 (d<7:0> on both clk_word edges -> word<15:0>), rx_prbs_check
   (PRBS7/PRBS31), rx_cal_vote + rx_sequencer (RESET, CAL_CTLE, CAL_ODD, CAL_EVEN, BAND,
   ACQUIRE, TRACK, FAIL) -> band<4:0>, trims, cal_en, cps_en, lf_hold; rx_freq_count
   (clk_word against ref_clk 100 MHz, cksel watched); rx_clk_alive; rx_regs (APB)
```

## Results

The table is from the signoff run of commit c3d9b54: `bash .ci/run` on a clean clone,
2026-12-22, on 8 cores. It ended SIGNOFF OPEN after 74.5 minutes, with 41 of the
Specification's 48 items passed and every failing item on `signoff/pending`. The rows
ami_eye and flow_* were pending in that run; the datasheet's sections "IBIS-AMI model" and
"The logic's OpenROAD flow" give their later runs. The datasheet's Results give the run in
full, the figures the benches print beside the rows, and the plots with the runs that made
them.

<!-- results:begin -->
| row (Specification; project's rows marked) | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| eye_height (latch inputs, FEXT aggressor on) | >= 40 mV | 214.6 | 179.6 | 184.5 | met |
| eye_width (at 0 V) | >= 0.45 UI | 0.809 | 0.812 | 0.800 | met |
| energy | <= 2.0 pJ/bit (tt) | 0.711 | (0.516) | (0.989) | met |
| prbs_typical, bit_errors | 0 | 0 | 0 | 0 | met |
| bits_checked | >= 508 | 672 | 640 | 592 | met (near-end lanes 608 / 656 / 616) |
| lane_settled | <= 2 ps | 0.30 | 0.85 | 0.23 | met (near-end lanes 0.70 / 1.52 / 0.23) |
| word_timing | >= 250 ps | 482 | 475 | 484 | met |
| eye_height_near (stretch, near-end PRBS31 added) | >= 30 mV | 210.5 | 174.1 | 180.9 | met |
| capture_range (model on the measured detector and selector) | >= 4 % | 9.3 | 7.5 | 10.2 | met |
| lock_time (stretch, model) | <= 20 us | 7.79 | 7.80 | 7.86 | met |
| sel_fit (project's, review T1) | <= 12 % | 0 | 0.9 | 0.8 | met |
| cps_pull | >= 0.1 | 0.209 | 0.210 | 0.197 | met |
| cps_model (project's, review T1) | <= 0.03 | 0.050 | 0.037 | 0.025 | missed at tt and ss (pending, three attempts) |
| cps_swaps (project's, review T4) | 0 | 0 | 0 | 0 | met |
| cps_frozen | 0 | 0 | 0 | 0 | met |
| cps_pulse | >= 50 ps | 59.8 | 61.1 | 60.2 | met |
| cps_quiet (project's, review L2) | 0 | (0) | (0) | (0) | not measured under signoff (~3 CPU-h a corner; pending); in brackets the designer's quiet runs of 2026-12-21 over 2.56 us, on the selector before its mending |
| offset_residual | <= 12 mV | 3.5 | 8.5 | 3.5 | met |
| offset_seeds, offset_sigma | >= 64, >= 30 mV | 64, 30.30 | 64, 30.30 | 64, 30.30 | met |
| lock_offset (project's, review L1) | <= 10 ps | 3.93 | 6.17 | 2.93 | met |
| vco_low (worst of 0 and 105 C) | <= 3.8 GHz | 2.39 | 2.48 | 2.30 | met |
| vco_high (worst of 0 and 105 C) | >= 4.2 GHz | 6.41 | 6.23 | 6.40 | met |
| vco_top (worst of 0 and 105 C) | <= 8 GHz | 6.47 | 6.38 | 6.43 | met |
| vco_step (worst of 0 and 105 C) | <= 4 % | 3.27 | 2.91 | 3.55 | met |
| vco_overlap (worst of 0 and 105 C) | >= 1 % | 15.1 | 14.3 | 15.5 | met |
| vco_start (worst of 0 and 105 C) | <= 10 ns | 0.92 | 2.41 | 0.61 | met |
| vco_low_wire2, vco_high_wire2 | <= 3.8, >= 4.2 GHz | 2.18, 6.42 | 2.45, 6.18 | 1.99, 6.39 | met |
| latch_resolve | <= 100 ps | 16.9 | 26.5 | 12.8 | met |
| latch_resolve_wire2 | <= 100 ps | 19.2 | 30.7 | 14.0 | met |
| logic_tests, logic_failures | >= 10, 0 | 16, 0 | | | met (the issue of the logic's tests asks for >= 16) |
| channel_loss (netlist, 4 GHz) | 13.8 to 14.2 dB | 13.93 | 13.93 | 13.93 | met |
| fext (netlist, 4 GHz) | >= -35 dB | -30.4 | -30.4 | -30.4 | met |
| pulse_match | <= 5 % | 0.009 | 0.009 | 0.009 | met |
| tx_swing | 440 to 460 mVppd | 450 | 450 | 450 | met |
| tx_edge (20-80 %) | 27 to 33 ps | 30.1 | 30.1 | 30.1 | met |
| vcm_startup (project's, second review case 1) | <= 10 mV | 4.7 | 6.8 | 3.9 | met |
| vcm_window (project's, second review case 1) | >= 20 mV | 37.4 | 33.6 | 40.7 | met |
| jtol_hf (model, SJ at ten times the loop bandwidth, 1e-12) | >= 0.25 UIpp | 0.410 | 0.394 | 0.394 | met |
| rj_stated (source, ring, input noise, rss) | >= 0.5 ps | 0.861 | 1.166 | 0.840 | met |
| ber_bits | >= 1e6 | 1e6 | 1e6 | 1e6 | met |
| model_eye (model against the lane, same bits) | <= 20 % | 2.85 | 1.61 | 3.61 | met (near-end lanes 3.25 / 1.56 / 2.67) |
| ami_eye (AMI GetWave against the lane, same bits) | <= 20 % | | | | pending: built, not yet measured by a lane run (datasheet, "IBIS-AMI model") |
| flow_setup, flow_hold, flow_drc, flow_period | | | | | pending: the flow is not built yet |
<!-- results:end -->

## Use

The machine needs `ngspice` (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Yosys with
read_slang and Icarus Verilog (installed from Debian if missing). It also needs
**`signoff`**, the project's sign-off tool. The last line of a signoff run is its
verdict, and only **SIGNOFF PASS** is signed off. **SIGNOFF OPEN** means that every
failing item is on `signoff/pending`.

The following two commands do all the set-up on a fresh machine. Each one creates
`.venv` and installs the pinned `requirements.txt` (numpy, scipy, scikit-rf, matplotlib,
cocotb, pyibis-ami).

    make lane    # one whole transistor lane at tt through signoff (near-end aggressor
                 # off), the AMI model built first: prints its figures (the AMI eye among
                 # them), writes docs/plots/eye_tt.png and channel.png
    make test    # checks the bench runner and the AMI model (through pyibis-ami),
                 # synthesises the logic (no latch), runs signoff run signoff/rx.toml,
                 # prints signoff/pending and the run's CPU; fails on SIGNOFF FAIL or ERROR

`.ci/run` calls `make test`.

To work on one block, run one deck at one corner with
`python3 -m benches.spice benches/decks/design/DECK.sp --corner tt --dir RUNDIR` (an
unknown corner or an unset `PDK_ROOT` stops it). Use
`signoff sim signoff/rx.toml BENCH --corner tt` for one bench, `make rtl` for the logic's
synthesis check and `make -C tb` for the cocotb tests alone. `make ami` builds the IBIS-AMI
model into `build/ami/` (`rx_ami.so` beside `rx.ami` and `rx.ibs`, the set a board team
loads); `make channel` also writes the channel as `build/channel/stripline.s8p`. `make flow`
runs the logic's OpenROAD flow into `build/flow`.

## Layout of the repository

| folder | what |
|---|---|
| `rx/` | one `.subckt` a file: leaf blocks (the signoff cells) and the parents `ctle`, `ring`, `pd`, `demux`, `rx_lane`; the IP's own values (loop filter, pump, latch-trim LSB) are `rx_lane`'s defaults |
| `channel/` | `stackup.py` (the stack-up), `stripline.py`, which writes `stripline.sp` (a generated file, committed with its generator: scikit-rf's vector fit behind lossless T lines) |
| `benches/` | one script a signoff bench (`blocks.py`, `lane.py`, `cps.py`, `mismatch.py`, `logic.py`, `latch.py`, `vco.py`, `flow.py`), `ring_jitter.py` (the ring's jitter with seeded device noise, outside CI), `spice.py` (the shared runner), `signals.py` (crossings, PRBS, SI numbers, rx_lane's defaults, the pump window), `sources.py` (far-end PWL), `results.py` (writes the README's results table from a run's folders), `loopfit.py` (the loop model's detector and selector measured on transistors), `plots.py`, `margin_plots.py` (the ring's tuning against the pump's window), `decks/BENCH/` (a deck folder a bench, `decks/common/` the decks two benches share; `decks/design/` holds the designers' block decks), `behavioural/` (stand-ins used while closing the lane, never signed off) |
| `model/` | a package: `channel.py` (S-parameters with scikit-rf), `vco.py` (band and vctrl choice), `calibration.py` (the calibration's steps and codes), `cdr.py` (the phase-domain loop), `ctle.py` (the CTLE's poles and zeros fitted to its measured response), `pda.py` (the peak-distortion eye at the latch inputs), `sequencer.py` (the sequencer's steps and time-outs), `jtol.py` (jitter tolerance), `ring_jitter.py` (the ring's measured jitter, generated by `ring_jitter_gen.py`), `params.py` (the loop's parameters, generated by `params_gen.py`) |
| `ami/` | the IBIS-AMI model: `rx_ami.cpp` (AMI_Init, AMI_GetWave, AMI_Close), `corners.h` (each corner's CTLE and loop, generated by `corners_gen.py`), `rx.ami`, `rx.ibs`, `eye.py` (its eye through pyibis-ami, for the lane bench and the checks) |
| `flow/` | OpenROAD-flow-scripts design of rx_logic on ASAP7: `config.mk` (synthesis at the slow corner, repair at slow and fast), `constraint.sdc` (ps and fF: clk_word 1.0 ns, ref_clk 10 ns, the crossings' bounds); run by the bench `flow` (`benches/flow.py`) |
| `rtl/` | the logic in SystemVerilog, one module a file; `synth.ys` (Yosys check) |
| `tb/` | cocotb tests of the logic against the model, on Icarus |
| `tests/` | checks of the bench runner (`runner_checks.py`: no silent kit or corner) and of the AMI model as a board team loads it (`ami_checks.py`); `planted/` (deliberate test bugs, applied once to copies) |
| `signoff/` | `rx.toml` (benches, cells, the project's rows, faults), `rx.limits.toml` (locked copy of the specification's limits), `pending`, `faults/` (deliberate test bugs, applied to copies only) |
| `docs/` | `blocks.md` (interfaces and levels), `datasheet.md`, `review.md` (design-review findings and their tests), `design-failures.md`, `plots/` |

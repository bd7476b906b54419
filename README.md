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

The table is from the signoff run of commit 8ddcad1: `bash .ci/run` on a clean clone beside a copy of `shared/`, an empty HOME folder, 2026-12-24 from 04:22:44 to 06:13:24 UTC (111 minutes), on 8 cores with nothing else of the project running. It ended SIGNOFF OPEN: the spec check passed 55 of 58 items in 92 minutes (the three misses, cps_quiet, cps_model and jtol_narrow, on `signoff/pending`), the lock check passed and the faults check caught all 7 planted faults in 1078 s. The stretch rows eye_height_near and bits_checked_near read the lane's second count, with the near-end aggressor switched on mid-run, which is not built yet (pending: near_count); signoff lists them as not measured, and the lane runs once a corner. Every other figure equals the previous CI run's (fc0b1ce, 2026-12-23) to the digit. Its 34 bench runs took 567.6 CPU-min (pending: run_budget): cps 11728 CPU-s (3740-4054 a corner), mismatch 6506, lane 6428 (2051-2197 a corner), vco 3856 over 13 runs, acquire 2469, blocks 1233, flow 935, latch 466 over 6 runs, logic 432; on this host each bench's runs took 25-60 % more CPU than the same runs in fc0b1ce's. `make test` prints the pending list and the run's CPU after the verdict. The datasheet's Results give the figures the benches printed beside the rows in fc0b1ce's run, and the plots with the runs that made them.

<!-- results:begin -->
Written by `python3 -m benches.results` from the CI run of 8ddcad1 (2026-12-24). A row's figure at a corner is the worst over the runs its conditions name (for example 0 and 105 C).

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| eye_height | >= 40 mV | 205 | 170.1 | 180.2 | met |
| eye_width | >= 0.45 UI | 0.8118 | 0.812 | 0.7988 | met |
| offset_residual | <= 12 mV | 8.5 | 8.5 | 3.5 | met |
| offset_seeds | >= 64 | 64 | 64 | 64 | met |
| offset_sigma | >= 30 mV | 30.3 | 30.3 | 30.3 | met |
| vco_low (temp [0, 105]) | <= 3.8 GHz | 2.44 | 2.527 | 2.35 | met |
| vco_high (temp [0, 105]) | >= 4.2 GHz | 5.795 | 5.637 | 5.816 | met |
| vco_step (temp [0, 105]) | <= 4 % | 2.604 | 2.344 | 2.788 | met |
| energy | <= 2 pJ/bit | 0.751 |  |  | met |
| capture_range | >= 4 % | 10.9 | 8.2 | 12 | met |
| jtol_hf | >= 0.25 UIpp | 0.4424 | 0.3865 | 0.4412 | met |
| rj_stated | >= 0.5 ps | 1.46 | 1.789 | 1.441 | met |
| ber_bits | >= 1e+06 | 1e+06 | 1e+06 | 1e+06 | met |
| model_eye | <= 20 % | 3.157 | 0.5935 | 5.499 | met |
| ami_eye | <= 20 % | 7.021 | 10.09 | 6.919 | met |
| eye_height_near | >= 30 mV | no figure | no figure | no figure | not measured |
| bits_checked_near | >= 508 | no figure | no figure | no figure | not measured |
| lock_time | <= 20 us | 7.955 | 7.925 | 8.034 | met |
| prbs_typical | <= 0 | 0 |  |  | met |
| bit_errors | <= 0 | 0 | 0 | 0 | met |
| bits_checked | >= 508 | 600 | 720 | 640 | met |
| channel_loss | 13.8 to 14.2 dB | 13.93 | 13.93 | 13.93 | met |
| fext | >= -35 dB | -30.38 | -30.38 | -30.38 | met |
| pulse_match | <= 5 % | 0.009081 | 0.009081 | 0.009081 | met |
| tx_swing | 440 to 460 mVppd | 450 | 450 | 450 | met |
| tx_edge | 27 to 33 ps | 30.1 | 30.1 | 30.1 | met |
| vco_overlap (temp [0, 105]) | >= 1 % | 17.8 | 16.7 | 18.33 | met |
| vco_top (temp [0, 105]) | <= 8 GHz | 5.871 | 5.764 | 5.836 | met |
| vco_low_wire2 (wire 2) | <= 3.8 GHz | 2.18 | 2.506 | 1.976 | met |
| vco_high_wire2 (wire 2) | >= 4.2 GHz | 5.816 | 5.593 | 5.806 | met |
| latch_resolve | <= 100 ps | 16.94 | 26.46 | 12.83 | met |
| latch_resolve_wire2 (wire 2) | <= 100 ps | 19.19 | 30.68 | 13.98 | met |
| cps_pull | >= 0.1 | 0.1609 | 0.1773 | 0.1653 | met |
| cps_frozen | <= 0 | 0 | 0 | 0 | met |
| vco_start (temp [0, 105]) | <= 10 ns | 0.3391 | 0.444 | 0.329 | met |
| cps_pulse | >= 50 ps | 59.84 | 61.05 | 60.22 | met |
| lane_settled | <= 2 ps | 1.073 | 0.3733 | 0.9461 | met |
| word_timing | >= 250 ps | 481.9 | 475.2 | 484.4 | met |
| logic_failures | <= 0 | 0 |  |  | met |
| logic_tests | >= 10 | 18 |  |  | met |
| flow_setup | >= 0 ns | 0.2006 |  |  | met |
| flow_hold | >= 0 ns | 0.0182 |  |  | met |
| flow_drc | <= 0 | 0 |  |  | met |
| flow_period | <= 1 ns | 1 |  |  | met |
| acquire_errors (project's) | <= 0 | 0 |  |  | met |
| acquire_bits (project's) | >= 508 | 552 |  |  | met |
| acquire_start (project's) | >= 4 | 4.073 |  |  | met |
| vcm_startup (project's) | <= 10 mV | 4.691 | 6.792 | 3.924 | met |
| pump_ratio (project's) | <= 5 % | 3.934 | 3.294 | 4.093 | met |
| cps_quiet (project's) | <= 0 | no figure | no figure | no figure | pending |
| lock_offset (project's) | <= 10 ps | 4.131 | 6.186 | 4.566 | met |
| cps_model (project's) | <= 0.03 | 0.043 | 0.04619 | 0.03644 | pending |
| cps_swaps (project's) | <= 0 | 0 | 0 | 0 | met |
| sel_fit (project's) | <= 12 | 0 | 0.8621 | 0.8265 | met |
| vcm_window (project's) | >= 20 mV | 37.35 | 33.59 | 40.65 | met |
| vco_start_x3 (project's) (rscale 1.15, cscale 1.15, temp [0, 105]) | <= 10 ns |  |  | 0.2944 | met |
| vco_step_x3 (project's) (rscale 1.15, cscale 1.15, temp [0, 105]) | <= 4 % |  |  | 3.512 | met |
| vco_start_x4 (project's) (rscale 0.85, cscale 0.85, temp [0, 105]) | <= 10 ns |  | 0.9623 |  | met |
| vco_step_x4 (project's) (rscale 0.85, cscale 0.85, temp [0, 105]) | <= 4 % |  | 1.991 |  | met |
| sample_offset (project's) | <= 3 ps | 1.663 | 1.068 | 2.358 | met |
| jtol_narrow (project's) | >= 0.25 UIpp | 0.2062 | 0.1611 | 0.206 | pending |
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
| `benches/` | one script a signoff bench (`blocks.py`, `lane.py`, `acquire.py` (the lane started 4 % off with selection on, the handover and the count after it), `cps.py`, `mismatch.py`, `logic.py`, `latch.py`, `vco.py`, `flow.py`), `ring_jitter.py` (the ring's jitter with seeded device noise, outside CI), `spice.py` (the shared runner), `signals.py` (crossings, PRBS, SI numbers, rx_lane's defaults, the pump window), `sources.py` (far-end PWL), `results.py` (writes the README's results table from a run's folders), `loopfit.py` (the loop model's detector and selector measured on transistors), `plots.py`, `margin_plots.py` (the ring's tuning against the pump's window), `decks/BENCH/` (a deck folder a bench, `decks/common/` the decks two benches share; `decks/design/` holds the designers' block decks), `behavioural/` (stand-ins used while closing the lane, never signed off) |
| `model/` | a package: `channel.py` (S-parameters with scikit-rf), `vco.py` (band and vctrl choice), `calibration.py` (the calibration's steps and codes), `cdr.py` (the phase-domain loop), `ctle.py` (the CTLE's poles and zeros fitted to its measured response), `pda.py` (the peak-distortion eye at the latch inputs), `sequencer.py` (the sequencer's steps and time-outs), `jtol.py` (jitter tolerance), `ring_jitter.py` (the ring's measured jitter, generated by `ring_jitter_gen.py`), `params.py` (the loop's parameters, generated by `params_gen.py`) |
| `ami/` | the IBIS-AMI model: `rx_ami.cpp` (AMI_Init, AMI_GetWave, AMI_Close), `corners.h` (each corner's CTLE and loop, generated by `corners_gen.py`), `rx.ami`, `rx.ibs`, `eye.py` (its eye through pyibis-ami, for the lane bench and the checks) |
| `flow/` | OpenROAD-flow-scripts design of rx_logic on ASAP7: `config.mk` (synthesis at the slow corner, repair at slow and fast), `constraint.sdc` (ps and fF: clk_word 1.0 ns, ref_clk 10 ns, the crossings' bounds); run by the bench `flow` (`benches/flow.py`) |
| `rtl/` | the logic in SystemVerilog, one module a file; `synth.ys` (Yosys check) |
| `tb/` | cocotb tests of the logic against the model, on Icarus |
| `tests/` | checks of the bench runner (`runner_checks.py`: no silent kit or corner) and of the AMI model as a board team loads it (`ami_checks.py`); `planted/` (deliberate test bugs, applied once to copies) |
| `signoff/` | `rx.toml` (benches, cells, the project's rows, faults), `rx.limits.toml` (locked copy of the specification's limits), `pending`, `faults/` (deliberate test bugs, applied to copies only) |
| `docs/` | `blocks.md` (interfaces and levels), `datasheet.md`, `review.md` (design-review findings and their tests), `design-failures.md`, `plots/` |

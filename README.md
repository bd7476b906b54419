# ara-lock

ara-lock is an 8 Gb/s NRZ receiver slice for ASAP7 (7 nm predictive FinFET models) at
0.7 V ± 5 % and 0 to 105 °C. It takes the signal from the pad to a 16-bit word. Clock
recovery is a half-rate ring-oscillator CDR, and its frequency acquisition is clock phase
selection. The IP is pre-layout, with hand-written SPICE blocks.

Planned but not built yet (see `signoff/pending`): the SystemVerilog logic, the Python
model's peak-distortion and loop parts, and the IBIS-AMI model.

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
```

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

Plots from the same run: `docs/plots/eye_tt.png`, `eye_ss.png` and `eye_ff.png` (the folded
eye at the latch inputs), and `docs/plots/channel.png` (the model's loss and crosstalk).
The datasheet is `docs/datasheet.md`.

## Use

The machine needs `ngspice` (45, with OSDI) and the ASAP7 kit under `$PDK_ROOT`. It also
needs **`signoff`**, the project's sign-off tool. The last line of a signoff run is its
verdict, and only **SIGNOFF PASS** is signed off. **SIGNOFF OPEN** means that every
failing item is on `signoff/pending`.

The following two commands do all the set-up on a fresh machine. Each one creates
`.venv` and installs the pinned `requirements.txt`.

    make lane    # the whole transistor lane at tt through signoff: prints its figures,
                 # writes docs/plots/eye_tt.png and docs/plots/channel.png
    make test    # signoff run signoff/rx.toml; prints signoff/pending; fails on FAIL/ERROR

`.ci/run` calls `make test`.

To work on one block, run one deck at one corner with
`python3 benches/spice.py benches/decks/DECK.sp --corner tt --dir RUNDIR`. Use
`signoff sim signoff/rx.toml lane --corner tt` for one bench.

## Layout of the repository

| folder | what |
|---|---|
| `rx/` | one `.subckt` a file: leaf blocks (the signoff cells) and the parents `ctle`, `ring`, `pd`, `demux`, `rx_lane` |
| `channel/` | `stripline.py`, which states the stack-up and writes `stripline.sp` (a generated file, committed with its generator) |
| `benches/` | `lane.py` (benches `blocks` and `lane`), `spice.py` (runs one deck at one corner), `sources.py` (far-end PWL), `decks/`, `behavioural/` (stand-ins used while closing the lane, never signed off) |
| `model/` | `channel.py` (S-parameters with scikit-rf from the same RLGC), `vco.py` (band and vctrl choice) |
| `signoff/` | `rx.toml` (benches, cells), `rx.limits.toml` (locked copy of the specification's limits), `pending` |
| `docs/` | `blocks.md` (interfaces and levels), `datasheet.md`, `review.md` (design-review findings and their tests), `design-failures.md`, `plots/` |

# Design review: findings, the test that covers each, status

Findings R1 to R11 are the design review of the plan ("Design review of the plan");
S1 and S2 are the cases of its second review (the project's issue "Cases from a second
review of the plan"), entered here in the project's own words. Status: **built** (the
fix is in the design and its test runs in CI), **built, test pending** (the fix is in,
its test is on the pending list), **not built** (the part is not built yet; the rule is
in its description and the item is on `signoff/pending`).

| ID | failing case, in short | test that covers it | status |
|---|---|---|---|
| R1 | lock/monitor windows of 1000 ppm on a 320 count fire at +300 ppm | cocotb against the model at 0 and +-300 ppm, 200 us in TRACK | not built (rx_sequencer, rx_freq_count) |
| R2 | with selection on, clk_word counts 320 though the ring is 3 % off | cocotb, ring 3 % and 4 % off, cps_en falls only within 0.1 % | not built (sequencer; cksel is already an rx_lane output) |
| R3 | a late swap leaves runts on ckrec | row cps_pulse (cps bench, mux + cml2cmos + dividers) | clk_mux with retimed select built; cps bench not built |
| R4 | the lane could not settle (slow loop, charged coupling capacitors, arbitrary ring phase) | row lane_settled; the lane prints settle_bit and start_ferr_pct | built: sources idle 2 ns at 0 V differential, ring nodes start at full swing, loop filter at the model's vctrl, counting starts once the phase drifts < 1 ps over 128 bits. Row lane_settled met: 1.02, 1.82 and 1.52 ps (tt, ss, ff; the signoff run in the README) |
| R5 | offset_sigma with fixed seeds fails half the time | row offset_sigma, from the netlists as written | not built (mismatch bench) |
| R6 | d<7:0> launched by the edge that toggles clk_word; even and odd half a cycle apart | row word_timing (lane) | built: odd retimed onto even's phase, d launched on the 1 GHz edge opposite clk_word's. Row word_timing met: 483, 476 and 486 ps (tt, ss, ff; same run) |
| R7 | a 16-bit vote on the CTLE trim ties; latch trims too small | row offset_residual over 64 seeds | trims built (sign + 5 bits, latch LSB sized from the latch's measured uA per mV); mismatch bench and sequencer not built |
| R8 | compute budget did not fit 2 cores | every bench prints cpu_s | built for blocks and lane; the sum is checked once all benches exist |
| R9 | ring spread: linear band cells, resistor spread | rows vco_step, vco_overlap, vco_top (vco bench, 12 points) | bias_gen (I*R holds) and 32 ratio-weighted bands built; vco bench not built |
| R10 | the sequencer runs on the ring it tunes; power-up state | row vco_start; cocotb with clk_word stopped | rx_lane has band and lf_hold ports for reset band 10000 and lf_hold = 1; vco bench and rx_clk_alive not built |
| R11 | bisection leaves a whole band step; retries repeat the band; cps_en stays on in FAIL | cocotb over data rates spanning every band | band choice rule in model/vco.py (bisection, then the nearer neighbour); sequencer not built |
| S1 | discharged 100 nF coupling capacitors: a weak vcm divider takes milliseconds, so calibration sees a dead common mode | start-up deck benches/decks/rx_term_startup.sp (vcm within 10 mV at 1 us with the capacitors discharged, far end at 0 V) | rx_term fixed: a switched push-pull vcm driver holds vcm while cal_en = 1. The project's row vcm_startup (blocks bench) is met: 4.7, 6.8 and 3.9 mV (tt, ss, ff; same run). The vcm-in-range gate of calibration and retries belongs to the sequencer, which is not built yet |
| S2 | rx_clk_alive samples a locked 500 MHz clk_word with ref_clk flops: five times 100 MHz reads constant, so the lane resets itself | cocotb with the lane locked at 0 and +-300 ppm | not built (rx_clk_alive: clk_word is divided by 32 in its own domain and the ref_clk flops watch that toggle) |

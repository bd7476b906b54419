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
  loss at 4 GHz is 13.93 dB for the line (model) and 14.07 dB for its 276-section ladder
  (netlist). FEXT at 4 GHz is -30.4 dB. Board coupling is 100 nF in each leg.
- Corners: tt 0.700 V 25 °C; ss 0.665 V 105 °C with R and C +15 %; ff 0.735 V 0 °C
  with R and C -15 %. Every net carries 0.15 fF × wire.

## Blocks as built (tt)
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

DATASHEET_TABLE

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
| whole lane | every block | 1100 | see Results | | | |

Swap 3 was made with R 700 Ω, C1 27 pF, C2 1 pF and ncp 2. These values come from the
ring's measured gain and the detector's gain. It used 2427 CPU-s and drew 6.5 mA
(0.56 pJ/bit) with stand-in selector, mux and demux.

## Known limits of this first cut
- Only the whole lane has been simulated at ss and ff; block margins at those corners come
  from the designers' block decks at tt and ss. See "Design failures" for the open items:
  CTLE linearity and trim range at ss, vco_tune's saturation, the selector's boundary
  decisions at ss, and the demux at ff.
- The lane costs more CPU than the architecture's budget (see cpu_s).

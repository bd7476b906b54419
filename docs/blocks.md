# Block interfaces of ara-lock

One `.subckt` a file in `rx/`, named as the file. Leaf blocks are listed in
`signoff/rx.toml` (`library.cells`); parents (`ctle`, `ring`, `pd`, `demux`, `rx_lane`)
instantiate leaves by name and never include them, since signoff hands the leaves to
every deck. Ports, in order, are those of the Architecture, section "Transistor blocks";
every block ends with `vdd vss`.

## Writing rules (every block)
- Devices: `Nname d g s b nmos_lvt l=20n nfin=N` (flavours lvt, slvt, rvt); NMOS bulk on
  `vss`, PMOS bulk on `vdd`. Length is always 20 nm; width is `nfin` (and `nf`).
- Every ideal resistor is `{R*rscale}`, every ideal capacitor `{C*cscale}`. The pad's
  150 fF is a pad figure: `{150f}` without `cscale`.
- Every net of the block, ports included, carries `C.. net vss {0.15f*wire}`.
- A short comment beside each device gives the reason for its size.
- No behavioural element (B, E, G, F, H sources, XSPICE models, switches) in `rx/`.
  Stand-ins live in `benches/behavioural/` with the same name and ports.
- No net is named `eq`.

## Levels
| signal | level |
|---|---|
| supply | `vdd` from the bench (0.700 V tt, 0.665 V ss, 0.735 V ff), `vss` = 0 |
| digital controls (band, trims, `cal_en`, `cps_en`, `lf_hold`), `cksel`, demux outputs | CMOS, 1 = vdd |
| CML data and clocks (CTLE output, latch outputs, buffered clocks, ckrec) | differential; each side between about vdd and vdd - 0.3 V; common mode about vdd - 0.15 V |
| pad / CTLE input common mode (`vcm`) | set by `rx_term`, chosen for the CTLE input pair (stated in `rx_term.sp`) |
| `vcm_ok` (rx_lane output, from `vcm_det`) | CMOS, 1 while `vcm` is within about +-40 mV of its target (11/14 vdd); asynchronous, synchronised by the logic |
| bias lines `nb_cml`, `nb_vco`, `nb_cp` | gate of a diode-connected `nmos_lvt nfin=4` that carries 50 uA at tt; a tail of `nfin=4k` mirrors about k x 50 uA. The reference current is (vdd - Vgs)/R from an ideal `{R*rscale}`, so I*R of a resistor load holds over the resistor spread |
| `vctrl` | 0 to vdd; the charge pump's compliance window is stated in `chargepump.sp`; `vhold` is mid-window |

## Clocking
- Ring: four `vco_cell` stages; I is stage 1's output, Q stage 3's (90 degrees apart).
  `ring` buffers I and Q with one `clk_buf` each.
- `clk_mux` picks buffered I or Q by `cksel` (retimed inside so a swap changes ckrec only
  while I and Q agree); its output `ckrec` feeds two `clk_buf`: one to the data latches
  and detector, one to `cps_sel`'s `rp rn` and to the demultiplexer's `cml2cmos`.
- Latches: a latch clocked by `ck` is transparent while ck - ckb > 0 and holds while it is
  below. L1 (ckrec) and L2 (ckrecb) sample the data; L3 (ckrecb) retimes L1 into the even
  bit, L4 (ckrec) retimes L2 into the odd bit. ERR = L1 xor L2, REF = L3 xor L4, and the
  charge pump sources 2 Icp by ERR and sinks 1.20 Icp by REF (phase error = 2 ERR - REF).
  The down current is larger than Icp by design (up / (2 down) = 0.831): the latches
  decide about 10 ps before their clock pins cross, and the larger down current moves the
  lock point later by that lead, so that they decide at the eye's centre (design review
  P2). The ratio's four mirrors are long series stacks, so that mismatch moves it by less
  than 5 % over the Specification's seeds (design review P1).
- Demultiplexer: even and odd (CML) through `cml2cmos`; odd retimed onto even's phase;
  div2 chain 4 -> 2 -> 1 GHz; d<7:0> at 1 GHz, launched on the 1 GHz edge opposite the one
  that toggles `clk_word` (500 MHz). Bit order: d0 is the earliest bit of each byte.

# Block interfaces of ara-lock

One `.subckt` a file in `rx/`, named as the file. Leaf blocks are listed in
`signoff/rx.toml` (`library.cells`); parents (`ctle`, `ring`, `pd`, `demux`, `rx_lane`)
instantiate leaves by name and never include them, since signoff hands the leaves to
every deck. `cps_sel` instantiates `deff` the same way, so `deff` is listed wherever
`cps_sel` is. Ports, in order, are those of the Architecture, section "Transistor blocks";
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
| pad / CTLE input common mode (`vcm`) | set by `rx_term` at 11/14 of vdd, chosen for the CTLE input pair (section rx_term below) |
| `vcm_ok` (rx_lane output, from `vcm_det`) | CMOS, 1 while `vcm` is within about +-40 mV of its target (11/14 vdd); asynchronous, synchronised by the logic |
| bias lines `nb_cml`, `nb_vco`, `nb_cp` | gate of a diode-connected `nmos_lvt nfin=4` that carries 50 uA at tt; a tail of `nfin=4k` mirrors about k x 50 uA. The reference current is (vdd - Vgs)/R from an ideal `{R*rscale}`, so I*R of a resistor load holds over the resistor spread |
| `vctrl` | 0 to vdd; the loop works inside the charge pump's compliance window, with `vhold` at its middle |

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

## How each block works and why it is sized so
One section a block, in the order of the signal path. Each device's own reason stays
beside it in the netlist; measured figures are in the datasheet.

### bias_gen
Three bias lines, `nb_cml`, `nb_vco` and `nb_cp`, each the gate of a diode-connected
`nmos_lvt nfin=4` fed from its own ideal resistor, so each carries (vdd - Vgs)/R, about
50 uA at tt. Because the current goes as 1/R, the swing I*R of every resistor load holds
over the resistor spread. We keep three separate references (0.15 mA in all) so that the
ring's and the pump's kickback never reach the CTLE's tails. Each line has 200 fF of
decoupling, which with the diode's ~2.5 kohm filters tail kickback below about 300 MHz.

### rx_term
The pads carry 50 ohm terminations to `vcm`, which a 3k/11k divider sets to 11/14 of vdd:
vdd - 0.15 V, the input common mode that the CTLE's slvt pair wants, equal to the CTLE's
own output common mode. In mission (`cal_en` = 0) PMOS series switches of 96 fins (about
80 ohm) pass the pads to the CTLE and the divider alone holds `vcm` with 20 pF of
decoupling. During reset and calibration (`cal_en` = 1) the series switches open, shunt
switches tie the CTLE inputs to `vcm`, and a class-AB driver holds `vcm` against the
coupling capacitors' charging current (up to about 11 mA when both 100 nF capacitors start
discharged). The driver is two five-transistor OTAs on a switched reference ladder: the one
at target - 3 mV drives a 4800-fin rvt PMOS that sources, the one at target + 7 mV a 600-fin
rvt NMOS that sinks; the 10 mV dead band keeps the two from conducting together. The
output devices are rvt for their leakage in mission, and 2 pF at each OTA output makes it
the dominant pole.

### vcm_det
A window comparator that sets `vcm_ok` while `vcm` is within about +-40 mV of rx_term's
target; the logic holds calibration and every retry until it is high. Its ladder has
rx_term's divider ratio +-0.04/0.7, so it tracks vdd and the resistor corner as the target
does. The window holds the driver's 10 mV settling tolerance with about 30 mV to spare for
the comparators' offset (32-fin rvt pairs, 7.5 mV sigma a pair), while a dead common mode
reads out of range. Two five-transistor comparators on the CML bias line, a skewed
inverter after each and a NOR; about 30 uA in all.

### ctle_stage and ctle
A `ctle_stage` is a source-degenerated NMOS pair with split tails and resistor loads:
Rs || Cs between the sources puts the zero near 1.5 GHz and the low-frequency gain at
gm RL / (1 + gm Rs/2). The slvt pair of 72 fins keeps headroom at a 0.55 V input and sets
the high-frequency gain; a 10 fF shaping cap on each output pulls the peak from 13 GHz
down to about 8 GHz, trading 0.4 dB a stage at 4 GHz for less out-of-band noise and
crosstalk. Each output has a trim summing point behind a 1 ohm strap, where a sunk current
lowers that output by I*RL. `ctle` cascades two stages and trims stage 1's outputs with one
`trim_dac` (lsb 4.8), so both stages' offsets are nulled before stage 2. The DAC's current
and the CTLE's gain move apart over the corners, so a range of 80 mV at ss and an LSB of
3 mV at ff cannot both hold with one lsb: we kept the range, since it decides whether a
seed can be trimmed at all. A positive `ctrim` code moves outp - outn negative.

### trim_dac
A 5-bit sign-magnitude trim by current steering: code k sinks k LSB from `outp` when
`s` = 1 and from `outn` when `s` = 0. A reference mirror on `nb` (every device 32 fins, two
high, so the lower device degenerates the upper) sources I_loc into a local diode stack of
P = nint(368/lsb) fins a device; each unit, a 4-high stack of 2-fin devices, copies
I_loc / P, and bit k has 2^k units. The full-scale sigma goes about as one over the root of
the reference current, which is why the reference devices are 32 fins and stacked. 1-fin
units needed too high a bias and left the PMOS output in triode at ss. The outputs must
stay above about 0.4 V.

### cml_latch
A two-high CML D-latch for 0.665 V: a track pair and a cross-coupled regeneration pair
share the resistor loads, and each pair has its own clocked tail to vss. The clock is
AC-coupled onto the two tail gates, whose DC is `nb`, so with ck - ckb > 0 the track tail
is on (transparent) and with ck - ckb < 0 the regeneration tail is on (hold); the classic
three-high stack leaves no headroom with d at vdd - 0.15 V. Each load is two resistors, and
the trim node between them takes 1.4 k of the 1.6 k, so the trim current acts on nearly the
whole load. Current sunk at `trimp` lowers q, like a negative d - db. The track pair has 16
slvt fins and the regeneration pair 32 (the latter at ~3.5 uA a fin for gm/I; at 8 fins it
was velocity-saturated and the held level stalled). The tails are rvt, which turns off much
harder than lvt a little below `nb`; the track tail is 12 fins so that the tracking output
reaches about +-0.35 V and the comparators after the latch see a steep crossing.

### pd_xor and pd
`pd` is the half-rate linear detector of Savoj and Razavi: L1 (transparent on ck) and L2
(on ckb) take the data, L3 and L4 retime them into the even and odd bits, ERR = L1 xor L2
lasts from a data edge to the next clock edge and REF = L3 xor L4 lasts one UI for each
data edge. Only L1 and L2 are trimmed; L3 and L4 see full swing. A CML Gilbert XOR is three
high and does not fit at 0.665 V, so `pd_xor` passes each CML input through its own
self-biased comparator (as `cml2cmos`: the tail's gate is the mirror's diode node, so no bias
line is needed) and two inverters, and static CMOS gates make y = a xor b and yb = xnor.
The comparators trip at a = ab whatever the common mode. Both inputs see identical paths,
so the pulse width at y is the time between the two crossings. The pairs and mirrors are
24-fin lvt devices for the offset; the first inverter is slvt 3 over rvt 2 so that its trip
sits at the mirror's balance level.

### chargepump
The pump sources 2 Icp into `vctrl` while err = 1 and sinks (dnfin / (32 ncp)) Icp while
ref = 1, so the phase error is 2 ERR - REF; the recovered clock late against the data
raises `vctrl` and speeds the ring up. Both currents flow all the time and are steered to
`vctrl` or dumped to the far rail, so the 62.5 ps pulses keep their width. Icp = ncp x
12.5 uA; rx_lane uses ncp = 2. The design ratio up / (2 down) = 64 / 77 = 0.831 moves the
lock later by about the latches' lead, so the decision lands near the eye's centre; we
raised the down current rather than lowering the up one, since the detector's gain follows
the up current. To retune the ratio, change `dnfin` alone (64 gives 1.000). The ratio rests
on four mirrors, NBN against NDN and NPU against NPB, and each is a long series stack (32
or 24 devices, gates common) so that it averages its devices' offsets like one long device.
The dump switches are narrower than the steering switches so that they hold the source's
drain where steering holds it, and the stack's drain swings little at each edge.

### cps_bleed
While `cps_en` = 1 the bleed sinks a fixed 0.48 uA from `vctrl` (78 NMOS of 3 fins in
series on `nb`), so that the detector's pull under clock phase selection is balanced
between a fast and a slow ring; with `cps_en` = 0 it is off and the lock point in TRACK does
not move. The pump's design ratio already adds most of that balance, which is why the
bleed is small. As a 234-fin stack it matches the down sink well enough.

### loop_filter
R in series with C1, and C2, from `vctrl` to vss; the IP's values are rx_lane's defaults.
`lf_hold` closes a 4-fin lvt NMOS from `vctrl` to `vhold`; the block has no vdd, so there is
no transmission gate, and an NMOS alone passes `vhold` up to about vdd - 0.25 V, which
covers the pump's window.

### vco_tune
An NMOS pair compares `vctrl` with vref = vdd/2, the middle of the pump's window, and turns
it into the cells' differential tune voltage; `vctrl` rising steers the cells' tune current
into their main pairs and the ring runs faster. The same vref is `vhold`, so `lf_hold` parks
`vctrl` where the tune pair is balanced. The gain is high (about 3 V/V at mid-window), so
the cells are fully steered before the window's edges. With no bias port, the block makes
its own 25 uA reference as bias_gen does. About 84 uA in all.

### vco_cell and ring
A `vco_cell` is a non-inverting CML stage: an input pair and a cross-coupled pair share
450 ohm loads, and the share of current in the cross-coupled pair sets the hysteresis and
so the delay. Band cell k, when its bit is 1, turns off 2^k fins of cross-coupled tail and
turns on 2^k/2 fins of main tail: removing negative-gm current alone gives steps that
shrink toward the top band and steering it into the main pair gives steps that grow toward
the bottom, and half of one plus all of the other keeps log f linear in the code (about
2.5 % a code, carries included). The tune pair steers 100 uA between the two pairs for the
fine range. A fixed 8-fin cross-coupled tail keeps the loop gain above one at the fastest
band on the slowest corner. The delay capacitance is 730 fins of gate a side, which tracks
the devices' corner rather than `cscale` and puts 4 GHz mid-code. `ring` closes four cells
crossed (the one inversion), so each stage is 45 degrees and stage 3 lags stage 1 by 90:
I and Q, each through a `clk_buf`. Band code 00000 is the lowest.

### clk_buf
A CML buffer: a 32-fin pair on a 0.4 mA tail into 950 ohm loads, so each side swings about
0.33 V (at least 0.3 V at ss) into two latch clock pairs, a converter and wire, well within
the 125 ps half-period.

### clk_mux
A CML 2:1 mux with two clock pairs on shared loads and one tail on at a time; the select
moves the tails' mirror gates, not a series switch, so the pairs keep their headroom. The
select is retimed inside: a double-edge flip-flop clocked by Q (made CMOS by AC-coupled
self-biased inverters) takes `cksel` on every Q edge, and the tails swap about 30 ps later.
Q lags I by 90 degrees, so each Q edge opens a quarter period in which I and Q agree; the
swap lands inside it, so ckrec moves by a quarter period and no pulse is shorter than a
quarter period. The tails mirror a local resistor-defined reference.

### deff
A double-edge flip-flop: two transmission-gate latches, a open while `cka` is low and b
open while `ckb` is low, and an output mux in which the latch that holds drives `qb`, the
inverse of the sample. Every device is minimum size, since each node drives one gate or two.
`cps_sel` uses nine of them; the wire load of the ports is the parent's.

### cps_sel
The clock phase selector follows Jalali et al. (CICC 2013, Section II and Fig. 3), with the
release rule changed: on each data edge the selected clock is released only when the edge
lies in the last 45 degrees before that clock's crossing on the late side, and held
everywhere else. With a = (I' > Q'), c = (I' + Q' > 0) and k = (ckrec > 0), I selected
swaps on a xor k and Q selected on c xor k, where I' and Q' are I and Q as the latches'
clock carries them. To get I' and Q', each comparison passes a quarter-current replica of
`clk_mux` and `clk_buf`. Front stages with 40-fin devices set the offset of the I - Q and
I + Q comparisons; mirror comparators follow, one for each polarity, because a mirror
comparator is fast only on its rising output. The data edges make two data clocks (rising
and falling data), and `deff` registers sample a1, a2, b, kn, u1, u2 on both edges; two
AOI22 gates form the rule. Since clk_mux swaps up to 155 ps after `cksel`, the rule runs on
the clock that ckrec follows (ye, from a further `deff` on b delayed), and it changes
`cksel` only while `cksel` agrees with it. The select register, a `deff` on the rising-data
clock delayed by eighteen minimum inverters, loads after the rule's output settles and
before the next edge moves it. With `cps_en` = 0 every tail is off, the comparator outputs
are parked high, the data clocks stand still and `cksel` is frozen.
The offset budget follows from the sizes, with sigma = 30 mV / sqrt(nfin) a device and the
gains of the stages at tt (front stage 1.65 per volt of I - Q, mux replica 2.7, buffer
replica 2.0, ckrec and data stages 3.3): the front stage's four 40-fin devices give
9.5 mV, the mux replica's 24-fin pair 5.3 mV, the buffer replica's 16-fin pair 2.4 mV and
the comparator with its mirror 1.7 mV, 11.3 mV per volt of I - Q in all, and the same on
I + Q. The ckrec and data comparisons (20-fin pairs, then comparators) come to 10.5 mV.

### cml2cmos
An NMOS pair into a PMOS mirror with a self-biased tail (its gate on the mirror's diode
node, so the current follows the process with no bias line), then two inverters. It is
DC-coupled, so any run length passes. The 24-fin pair and mirror set the offset; the first
inverter is slvt 3 over rvt 2 so that it trips at the mirror's balance level.

### dff and div2
`dff` is a positive-edge TSPC flip-flop: three dynamic stages, a static output inverter and
a weak keeper from q to the third stage, which holds it while ck is low and gives the
demultiplexer an operating point. `div2` is the same flip-flop with its third stage fed back
to its input, so it toggles on every rising edge and divides from the first edges whatever
its state; its keeper gives a chain of dividers an operating point. Both are lvt throughout
so a stage stays near 10 ps at ss, inside the 62.5 ps half-cycle that a clock-mux swap
leaves. `div2`'s ckb port carries only its wire load.

### demux
Even and odd CML bits and the clock go through the same `cml2cmos`, so their delays cancel.
The odd bit is retimed on ckrec's falling edge onto even's phase; a div2 chain gives 2 GHz,
1 GHz and 500 MHz; two 1:2 stages make d<7:0> at 1 GHz, launched on ck1's rising edge, and
clk_word toggles on ck1's falling edge, half a period from the data. d0 is always an odd
bit; the byte boundary is set by the dividers' start states and the logic aligns it.

### rx_lane
The whole slice. One `clk_buf` on ckrec drives the detector's four latches and a second
drives `cps_sel` and the demultiplexer, so their loads never slow the latch clock. Its
parameter defaults are the IP's values, and every bench simulates this same rx_lane:
- `lf_r`, `lf_c1`, `lf_c2` make the type-2 loop from the measured Kvco and detector gain,
  with wn^2 = kpd Kvco / (f0 C1) and zeta = R C1 wn / 2. C1 is no smaller because the idle
  detector's charge before the first data edge must stay within the phase-only pull-in at
  ff; R keeps the damping at least 1 at ss and no more, since the overdamped loop's slow pole
  is the tail left in the counted bits. C2 = C1 / 15.4 puts the ripple pole about three
  times above the crossover.
- `cp_n` = 2 (Icp = 25 uA). More units would change neither the ripple nor the start, since
  for the same loop C1 and C2 grow with Icp.
- `lt_lsb` = 1.7 uA sizes the latch trims' step for the latch's uA per mV.

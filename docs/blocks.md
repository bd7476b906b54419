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
decoupling once the coupling capacitors have charged (datasheet, "Training: logic and
model"). During reset and calibration (`cal_en` = 1) the series switches open, shunt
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

## The logic, module by module
The logic runs on ref_clk, the 100 MHz reference, and clk_word, the ring divided by 8,
timed at a 1.0 ns period so that every band is covered. Every crossing is a two-flop
synchroniser named `*_sync` or a handshake whose flag passes one; no multi-bit value
crosses on its own.

### rx_logic
The top connects the modules and owns the resets. rst_n is asserted at once and released
on each clock through `rst_ref_sync` and `rst_word_sync`. The sequencer's reset is also
held while `clk_dead` is high, so a dead word clock puts it in RESET at once; `clk_dead` is
a ref_clk flop, so that release is synchronous too. The asynchronous inputs are `cksel`,
synchronised in `rx_freq_count`, and `vcm_ok`, synchronised in `rx_sequencer`.

### rx_sequencer
The sequencer trains the lane on ref_clk. Its states, valued 0 to 7 as in STATUS, are
RESET, CAL_CTLE, CAL_ODD, CAL_EVEN, BAND, ACQUIRE, TRACK and FAIL; inside a state, `phase`
follows the current vote or count and `band_step` says what a BAND count is for.

RESET drives band 10000, lf_hold 1, cal_en 1, cps_en 0 and the trims 0. It moves to
CAL_CTLE once RESET_REF periods have passed, the word clock has shown itself (`clk_ok`)
and `vcm_ok` is high; if `vcm_ok` is still low VCM_WAIT_REF periods later, it goes to FAIL
with code 1.

The CAL states set the CTLE's trim, then the odd latch L2's, then the even latch L1's, as
`model/calibration.py` states it; the CTLE's and L1's trims are decided on L1's bits. A trim
takes six decisions: the first, at code 0, gives the sign, then b4 to b0 are tried in turn,
each kept while the decision still equals the first. Each decision is asked of
`rx_cal_vote` one period after the code reached its output flop. If `vcm_ok` falls during
calibration, the decisions are void: the sequencer returns to RESET with the trims at 0 and
calibrates again once `vcm_ok` is back; a vote in flight finishes and is dropped.

BAND bisects the band code from 10000: for b4 to b0 it counts with the bit set and keeps
the bit when the count is not above BAND_TARGET, since the ring runs faster as the code
rises. It then counts both final neighbours, the result (30 if it is 31) and the band
above, and keeps the one nearer to BAND_TARGET, the lower on a tie. Each count waits
SETTLE_REF periods after the band changes, then runs a BAND_REF window.

ACQUIRE frees the loop (lf_hold 0) and turns selection on (cps_en 1). It runs LOCK_REF
windows back to back; two in a row, each within LOCK_TARGET +- LOCK_TOL with no cksel
change seen, make the lock (while the selector swaps, clk_word is not the ring divided
by 8, and a count can look right with the ring off frequency). ACQ_TIMEOUT periods without lock give a retry. TRACK turns selection off and
raises `locked`, and checks MON_REF windows against MON_TARGET +- MON_TOL. A good window
clears `missed_once` and the retry count; a second miss in a row gives a retry.

A loss in TRACK (two missed monitor windows in a row, for example a far end gone idle,
design review P5) goes back to BAND on the band the lane was locked on, with lf_hold holding
the loop, and ACQUIRE runs on that band again. Only an ACQUIRE time-out moves to the
neighbouring band, one below if the last count was above its target and one above
otherwise, held at 0 and 31. A retry waits in BAND until `vcm_ok` is high (FAIL code 1 after
VCM_WAIT_REF periods), counts the band once and returns to ACQUIRE. Every retry adds one to
the retry count and a good monitor window clears it, so losses with a good window between
them never reach FAIL.
Once MAX_RETRIES are used, the next retry goes to FAIL instead, with code 2 from ACQUIRE or
3 from TRACK. FAIL drives cal_en 0, lf_hold 1 and cps_en 0 and holds its code until reset
or restart. A register restart returns synchronously to RESET with everything cleared.

The lane's controls are flops, so no decoder glitch reaches the ring or the loop filter,
and the register overrides are applied in them. cps_en falls on every exit from ACQUIRE,
and the selector keeps the cksel it had. In simulation, assertions on these rules (cps_en,
the fail code, the entry to TRACK, `locked`, and a loss in TRACK keeping its band) count failures in `assertion_failures`, which
the cocotb bench reads after every test.

### rx_cal_vote
One majority decision. On ref_clk, `start` toggles `req`, holds `sel_odd` and raises
`busy`. On clk_word, once `req_sync` shows the request, the vote waits SETTLE_WORDS words
for the new code to settle, counts the chosen latch's eight bits of each word over
VOTE_WORDS words (L2's are the word's even indices, L1's the odd), and decides 1 when more
than THRESHOLD of the 512 are 1. It then holds the result and returns `ack`; ref_clk sees
it through `ack_sync`, reads the result, drops `busy` and pulses `done`.

### rx_freq_count
The counter measures clk_word cycles in a window of `nref` ref periods: 64 in BAND, 128 in
ACQUIRE and 1024 in TRACK, whose targets at 4 GHz are 320, 640 and 5120. ref_clk holds
`gate` high for `nref` periods, and clk_word counts the cycles in which `gate_sync` is
high; both gate edges pass the same synchroniser, so the count is right within one cycle.
ref_clk copies the held count only after `done_tog` has crossed through `done_sync`. A watcher samples `cksel` on
clk_word, where a 100 MHz sampler could alias a swap away, and stretches each change beyond
a ref period before it crosses through `chg_sync`; `moved` reports a change seen from the
gate's rise until the count returns. `abort` drops the gate at once, with no result; if
clk_word stops, the window ends with count 0 after WAIT_MAX ref periods.

### rx_prbs_check, rx_byte_counter and rx_count_ones
The checker follows PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1). Until it locks, it
predicts each bit from the received bits before it, and LOCK_WORDS clean words in a row,
with a history that is not all zero, lock it. Locked, its history runs on its own
predictions, so it is a free-running copy of the far end's generator and each wrong bit
counts once. LOSE_WORDS words in a row with at least BAD_BITS mismatches, or a change of
`prbs_mode`, drop the lock. Three clk_word stages follow: the mismatches, their count
(`rx_count_ones`), and the counters, which count only words predicted while locked. Each counter is an
`rx_byte_counter`: 32 saturating bits kept as four bytes with registered carries, so no
carry chain is longer than a byte in a cycle; ref_clk adds the bytes and pending carries.
A snapshot handshake (`snap_req`, `snap_ack`) brings them to ref_clk.

### rx_deser16
The 8:16 stage. The demultiplexer presents d<7:0> at each clk_word edge, d[0] earliest, the
even indices from L2 and the odd from L1, launched on the 1 GHz edge opposite the one that
toggles clk_word so that it has settled at both. The falling edge's byte goes into `d_neg`,
which has no reset, so that no reset release is timed against that edge. The rising edge
forms word = {d, d_neg}, word[0] earliest. `word_valid` rises at the second rising edge
after reset and stays high.

### rx_clk_alive
The watchdog of the word clock. The sequencer runs on ref_clk but tunes the ring that makes
clk_word, and a 500 MHz clock sampled at 100 MHz can alias to a constant. So clk_word is
divided by 32 in its own domain, and ref_clk watches that toggle's edges through
`tog_sync`. DEAD_REF periods without an edge, a word clock below 100 MHz and far below any
band, raise `clk_dead`, which holds the sequencer in RESET until the clock returns.
`clk_ok`, an edge seen since reset and not dead, gates the exit from RESET.

### rx_regs
An APB-style slave on ref_clk with no wait states. prdata follows paddr while psel is
high, and a write takes effect in the access phase. An address that is unaligned or outside
the map, or a write to a read-only register, gives pslverr and writes nothing. restart and
clear counters are one-period pulses. The datasheet's register map gives the fields. The
registers are reset by rst_n only, so a dead word clock keeps the overrides.

## The loop model and the channel
`model/` states each part of the loop as its equations, with its values from what a bench
measured at the corner (`LoopParams`). `channel/` holds the board line that both the model
and the netlists use.

### model/cdr.py
The phase-domain model of the clock recovery, stepped at every quarter period of the ring,
that is at each edge of I or Q.

The ring's frequency is F(band) g(vctrl): F log-linear between the bands measured at
vhold (the bands are ratio-weighted), g band 16's measured fine-tune curve over its value
at vhold. ckrec is I or Q; its rising edges are L2's sampling instants
and its falling edges L1's.

The detector is its measured table i_tab(x): the mean pump current at one transition a UI
against the data edge's phase x. The latches decide L = UI/2 - pd_wrap before their clock
crosses, so a transition at e is decided at the first ckrec edge t_c with e < t_c - L and
adds

    q = UI i_tab(x),   x = e - (t_c - UI/2).

When a half period is not one UI, REF lasts from t_c to the next edge t_n, and the ERR of
a transition with x < pd_pin is pinned to the previous edge t_p:

    q += -I_dn (t_n - t_c - UI) + I_up (t_c - t_p - UI) [x < pd_pin]

with I_up and I_dn the pump's measured currents (`iup`, `icp`). Two transitions decided at
one edge, which a swap's longer half period allows, leave the bit as it was: no REF, and
q = I_up (e2 - e1). With cps_en the bleed sinks a constant current from vctrl.

The filter, R in series with C1, and C2, is solved exactly for a constant current over
each step:

    Ct = C1 + C2,  tau = R C1 C2 / Ct,  u = vctrl - v(C1)
    d vavg / dt = i / Ct,  du / dt = i / C2 - u / tau,  vctrl = vavg + u C1 / Ct

vctrl and C1 stay inside the pump's window, and lf_hold parks both at vhold. The linear
loop has wn^2 = kpd (Kvco / f0) / C1 and zeta = R C1 wn / 2, where kpd is the table's slope
near lock times PRBS7's transition density.

With cps_en, at each data transition, the selector compares sinusoidal I' and Q' of the
latches' clock, each read its own time before the edge: a = (I' > Q'), c = (I' + Q' > 0),
k = (ckrec > 0). The built rule, "late45", selects a xor k while I is selected and
not (c xor k) while Q is; "old" is the rule of Jalali et al. (CICC 2013, Section III),
a xor k. cksel takes the result sel_latency later, only while it still agrees with the
clock that ckrec followed at the edge, and the mux swaps in the quarter period after a Q
edge, so a swap moves ckrec by a quarter period and never adds or drops an edge.

The data carry random jitter and, optionally, sinusoidal jitter. A latch gives the sent bit unless a transition lies within (1/2 - eye_half_ui) UI
of its instant t_c - L, where it gives a random bit. With cal_en, each latch decides the
sign of its offsets less its trims, plus noise. The ring's own jitter is not modelled here.

The lock time runs `model/sequencer.py` on the lane from reset release to the first word
of the error-free run that lasts to 2.56 us into TRACK. For the capture range, the ring
starts at the centre of the band picked for 4 GHz, with the data offset from twice that
frequency; an offset locks when the sequencer's rule holds within 20 us for each of three
seeds. `pull` gives the cps bench's open-loop pull, with vctrl held.

### model/sequencer.py
rx_sequencer's states, constants, steps and time-outs in Python, which drive the model's
lane. It is fed `ref_tick(cksel)` at each ref_clk edge and `word_edge(bits8, rising)` at
each clk_word edge, and `controls()` gives the lane's controls. Its counts have no
synchroniser delay, so they can differ from the logic's by one.

### model/calibration.py
The one statement of the offset calibration: the mismatch bench replays it on the
transistors, and the cocotb tests hold rx_sequencer's codes to it. With the input isolated,
the CTLE's trim is decided on L1's bits, nulling the CTLE and L1 together, then L2's trim
on L2's bits and L1's on L1's. A trim is a sign and five bits, and s = 1 moves its block's
output negative. A decision is 1 when more than 256 of a latch's 512 bits over 64 words
are 1.

### model/jtol.py
Jitter tolerance from counted bits. It steps cdr.py's loop for many chains at once as numpy
arrays, with selection off, each chain started at lock with its own PRBS7 state, random
jitter and SJ phase. The SJ is at ten times the loop bandwidth, the -3 dB point of
H = G / (1 + G), G(s) = kpd (Kvco / f0) Z(s) / s, Z(s) = (1 + s R C1) / (s (C1 + C2)
(1 + s tau)). Over the counted samples it sums BER = (1/N) sum [Q(mL / sigma) +
Q(mR / sigma)], mL and mR being each sample's margins to the eye's closed zone, and sigma
the stated random jitter: the source's, the ring's after the loop
(sigma^2 = kappa^2 / (4 zeta wn)) and the front end's noise over the eye's slope. The tolerance is the SJ amplitude at which the sum reaches 1e-12; the same
sum at the chains' own jitter predicts the counted errors, a check on the extrapolation.

### model/pda.py
The peak-distortion eye at the latch inputs, linear, in the frequency domain: the far-end
source behind 50 ohm and 150 fF a side, channel.py's 8-port with each port closed by its
termination, the pads' measured impedance fitted as G + sC, and ctle.py's fit. Superposing
each bit's pulse gives the waveform for any bits; `pad_waveform` feeds the AMI model. The eye is 2 (h0 - sum |h_n| - sum |x_n|) from the victim's and aggressor's
cursors; the voltage budget also takes away the offset, half the latch's sensitivity and
three sigma of noise, and the timing budget the DJ and a three-sigma RJ each side.

### model/ctle.py
Fits the CTLE's measured AC response, from the pads to the latch inputs in the lane's AC
deck, with a DC gain, real zeros, real poles and optional complex pairs. The gain is read
at the lowest frequency; the frequencies come from least squares on the complex logarithm
of fit over measurement, so magnitude and phase weigh alike and the group delay holds. The
default, two zeros and four poles, is each stage's degeneration zero and two poles.

### model/vco.py
Chooses the ring's start band and vctrl from measured points. `pick_band` bisects the band code at mid vctrl and keeps the nearer
final neighbour; it compares frequency ratios where the logic compares counts, so the two
can differ only at a near tie. `vctrl_for` finds where the fine-tune curve meets the
target.

### model/channel.py, channel/stackup.py and channel/stripline.py
`channel/stackup.py` states the board, two coupled differential striplines between planes,
with the length solved for 14 dB of loss at 4 GHz; the two other files read it.

`model/channel.py` turns it into per-length RLGC. Cohn's coupled-stripline formulas give
the vacuum capacitances and L = mu0 eps0 C0^-1. The edge field between traces sees a lower
permittivity than the ground field, so capacitive coupling is below inductive and far-end
crosstalk appears, as in a real inhomogeneous stack. Skin and dielectric loss are causal
branch networks. The chain matrix expm(-M l) gives the 8-port, which scikit-rf turns into
S-parameters and mixed-mode loss and crosstalk.

`channel/stripline.py` writes `channel/stripline.sp`, the netlist the benches use: a
vector fit of those S-parameters rather than a ladder. The line has a through block,
T(s) exp(-s TAU), and a same-side block, A(s) + E(s) exp(-s T_ECHO), whose echo returns
from the far end. The fits are realised as RC states and transconductances, the delays as lossless T
lines; one BLAS thread keeps the netlist the same on every machine. Row pulse_match holds the netlist to the model, and `--ladder`
still writes the RLGC ladder for comparison.

### model/params_gen.py and model/ring_jitter_gen.py
Two generators write the measured tables that the code reads (shared code in
`model/generated.py`); `--check` fails if a table differs from what its runs give, so
neither is edited by hand. `params_gen`
writes `model/params.py`, each corner's LoopParams from a blocks run, for the cocotb tests.
`ring_jitter_gen` writes `model/ring_jitter.py` from runs of `benches/ring_jitter.py`: at
each corner it takes the run of the smallest noise scale K > 0, removes the floor run's
(K = 0) variance, divides by K and fits sigma(N)^2 = a + kappa^2 N T. The corner's other
runs check linearity, and a run of a modified tree is refused.

## The IBIS-AMI model (ami/)
### rx_ami.cpp
The library follows the IBIS 7 AMI API with AMI_Init, AMI_GetWave and AMI_Close. AMI_Init
builds the corner's CTLE as a cascade of biquads, by the bilinear transform at the sample
interval, and filters the impulse responses it is given. AMI_GetWave filters the pads'
waveform with the same CTLE and steps the loop of `model/cdr.py`'s Lane in TRACK (selection
off, the loop not held) a quarter ring period at a time, on the filtered waveform's zero
crossings. The ring runs at its centre frequency times the measured fine-tune curve of
vctrl, linear between its points and flat beyond them, as the Lane does. It returns one clock
time a ring period, the rising ckrec crossing less UI/2, which is IBIS's pre-edge-aligned
form counted from the first sample of the first call, and -1 after the last valid time. The
other latch samples on the falling crossing, half a ring period later. The ring starts half
a UI away from lock, so that an eye that matches needs the loop to pull in.
### corners.h and corners_gen.py
`corners.h` is generated by `python3 -m ami.corners_gen RUNDIR RUNDIR RUNDIR` from the lane's
AC deck at tt, ss and ff (`ctle_ac.dat` of a lane run, or the deck run alone with
`python3 -m benches.spice benches/decks/lane/ctle_ac.sp --corner C --dir RUNDIR --parents
ctle,pd`). Each corner's CTLE is `model/ctle.py`'s fit of that response (a gain, real zeros,
real poles and complex pairs). Each corner's loop comes from `model/params.py`: the ring's
start band and its frequency at vhold, the fine-tune curve, the pump's currents and window,
the loop filter and the detector's table. `--check` fails when the header differs.
### rx.ami, rx.ibs and eye.py
`rx.ami` takes the corner (tt, ss, ff) as a parameter, and `rx.ibs` gives the 150 fF pad and
the 50 ohm termination. `eye.py` loads the built library through pyibis-ami and folds
GetWave's output on its own clock times. Each clock time gives two samples, half a UI and
three halves of a UI after it. The sampled bit is found as the lane finds it, as the nearest
bit start plus the lag (0 to -40 bits) with the fewest wrong decisions, and the eye height is
the inner opening. The lane bench runs it on the pads' waveform of its own bits
(`model/pda.py`'s pad_waveform) and prints ami_eye_error_pct.
### tests/ami_checks.py
The checks load the library as a board team would, with the channel's Touchstone file
(`make channel`) turned into impulses for AMI_Init: the victim's Sdd21 and the far-end
crosstalk Sdd23 at UI/32. The pads see PRBS7 through Sdd21 and a PRBS15 aggressor through
Sdd23, 0.45 Vppd each. At every corner GetWave runs over 2e4 bits in one call and again in
calls of 1000 samples. The clock times must rise monotonically, agree between the two runs,
keep each spacing within 1 % of 2 UI and stay within 0.1 UI of a 2 UI grid through their
mean after the ignored bits.

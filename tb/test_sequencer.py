"""rx_sequencer, rx_freq_count, rx_cal_vote and rx_clk_alive against the model of the lane
(model/cdr.py's Lane with the measured loop parameters), which makes clk_word, d[7:0] and
cksel and follows rx_logic's controls edge by edge (tb.harness.LaneDriver). A test's name
keeps the review finding it checks, as the sign-off's fault list names it."""
import dataclasses

import cocotb
from cocotb.triggers import First, Timer

from model import calibration, cdr, sequencer
from tb import harness, regmap
from tb.harness import now_ns, uint

REF_NS = harness.REF_PERIOD_NS
F_TARGET = 4.0e9                 # the ring at 8 Gb/s: clk_word = ring / 8 = 500 MHz
CORNERS = ("tt", "ss", "ff")
# From reset release to TRACK: RESET 16 + calibration (18 votes of ~100 words, ~3.6 us) +
# band search (7 counts of 68 periods, ~4.8 us) + ACQUIRE (>= 2 windows of 1.28 us; a
# time-out of 20.48 us and up to 3 retries). A test that waits for lock waits this long.
LOCK_LIMIT_NS = (16 + 400 + 7 * 72 + 4 * (2048 + 8 * 72)) * REF_NS
TRACK_NS = 200_000.0             # 200 us in TRACK
MON_NS = 1024 * REF_NS           # one monitor window
TRACE_CSV = "training_logic.csv"  # in the run folder (the simulator's working directory)


def params(corner="tt"):
    return cdr.corner_params(corner)


def half_rate(lane):
    """The data's half rate, Hz."""
    return F_TARGET * cdr.UI / lane.ui_d


def ring_err(meter, drv, span=1280):
    """The ring's mean frequency over the last `span` edges (1280 at 1 GHz of edges: one
    lock window of 128 ref periods) against the data's half rate, as a fraction."""
    e1 = drv.edges - 1
    e0 = max(min(meter.at), e1 - span)
    return meter.mean_f(e0, e1) / half_rate(drv.lane) - 1.0


async def wait_until(dut, pred, limit_ns, what):
    """Wait for pred() (checked at every change of state, locked, clk_dead or fail_code)
    for at most limit_ns of simulated time; a time-out fails the test."""
    t_end = now_ns() + limit_ns
    while not pred():
        rem = t_end - now_ns()
        if rem <= 0:
            raise AssertionError(f"{what}: not within {limit_ns / 1000:.1f} us "
                                 f"(state {harness.History._val(dut.state)})")
        await First(dut.state.value_change, dut.locked.value_change,
                    dut.clk_dead.value_change, dut.fail_code.value_change,
                    Timer(int(rem * 1e6) + 1, "fs"))
        await Timer(1, "fs")           # every flop of that edge has its new value


def state_is(dut, *states):
    return lambda: harness.History._val(dut.state) in states


async def to_track(dut, limit_ns=LOCK_LIMIT_NS, what="lock"):
    await wait_until(dut, state_is(dut, regmap.TRACK, regmap.FAIL), limit_ns, what)
    st = uint(dut.state)
    assert st == regmap.TRACK, f"{what}: FAIL with code {uint(dut.fail_code)}"
    return now_ns()


def states_text(hist, since=0.0):
    return " ".join(f"{t / 1000:.2f}us:{regmap.STATE_NAME.get(v, v)}"
                    for t, v in hist.changes("state", since))


# ------------------------------------------------------------------------------------------
@cocotb.test()
async def calibration_codes(dut):
    """Calibration: for several seeded offset sets, the trims that rx_logic reaches equal
    model/calibration.py's for the same latch decisions. Decision i of the calibration is
    held to rx_logic's vote i: the same trim codes and latch, and the decision made from
    the bits that the model gave while rx_logic held those codes (a 64-word vote of that
    latch, 16 words or more after the code changed and before the vote ended; every such
    window is counted, and when the model's noise puts the offset so near the threshold
    that windows disagree, rx_logic's own vote, which must be one of theirs, is used)."""
    p = params()
    rng = harness.test_rng("calibration_codes")
    for k in range(6):
        offsets = {"ctle": rng.gauss(0, 25.0), "odd": rng.gauss(0, 12.0),
                   "even": rng.gauss(0, 12.0)}
        await one_calibration(dut, p, k, offsets)


async def one_calibration(dut, p, k, offsets):
    bits = {}                                 # edge index -> d, as played

    def keep(edge, d):
        bits[edge] = d
        return d
    lane = cdr.Lane(p, seed=100 + k, offsets_mv=offsets)
    drv, hist, apb, _ = await harness.start_bench(dut, lane, f"calibration_codes_{k}",
                                                  inject=keep)
    changes = [(0, drv.ctrl)]                # (first edge with these controls, controls)
    drv.on_ctrl.append(lambda old, new, d: changes.append((d.edges, new)))
    votes = []                               # rx_logic's votes: (edge, trims, latch, decision)
    vote = dut.dut.u_vote

    async def watch_votes():
        while True:
            await vote.done.value_change
            await Timer(1, "fs")               # decision is taken on the same edge
            if uint(vote.done):
                votes.append((drv.played(),
                              harness.read_ctrl(dut)["trims"],
                              "odd" if uint(vote.sel_q) else "even", uint(vote.decision)))
    task = cocotb.start_soon(watch_votes())
    await wait_until(dut, state_is(dut, regmap.BAND, regmap.FAIL), 20_000.0,
                     f"set {k}: calibration")
    task.cancel()
    assert uint(dut.state) == regmap.BAND, f"set {k}: FAIL {uint(dut.fail_code)}"
    await Timer(2 * REF_NS, "ns")            # the final code reaches the output flops
    n_words = calibration.WORDS_PER_VOTE
    calls = []
    near = 0

    def decide(trim, codes):
        nonlocal near
        i = len(calls)
        calls.append((trim, codes))
        latch = calibration.LATCH_OF[trim]
        assert i < len(votes), f"set {k}: decision {i} ({trim} at {codes}): rx_logic voted only {len(votes)} times"
        e_v, tr, v_latch, d_rtl = votes[i]
        assert (tr, v_latch) == (codes, latch), (
            f"set {k}: decision {i}: calibration.py asks {latch} at {codes}, rx_logic voted "
            f"{v_latch} at {tr}")
        e0 = max(e for e, _ in changes if e <= e_v)        # the codes' first edge
        shifts = sequencer.LATCH_BITS[latch]
        ones = [sum((bits[e] >> b) & 1 for b in shifts) for e in range(e0, e_v)]
        got = set()
        for a in range(2 * 16, len(ones) - 2 * n_words + 1):   # any edge parity
            got.add(calibration.vote(sum(ones[a:a + 2 * n_words])))
        assert got, f"set {k}: decision {i}: rx_logic voted {(e_v - e0) // 2} words after the code change"
        assert d_rtl in got, (f"set {k}: decision {i} ({latch} at {codes}): rx_logic voted "
                              f"{d_rtl}, the model's bits give {got}")
        if len(got) > 1:
            near += 1
        return d_rtl if len(got) > 1 else got.pop()
    want, trace = calibration.calibrate(decide)
    outs = harness.read_ctrl(dut)["trims"]
    reg = regmap.trims_of(await apb.read(regmap.TRIMS))
    dut._log.info("set %d: offsets %s mV -> model/calibration.py %s, rx_logic %s "
                  "(TRIMS %s); %d of %d decisions near the threshold", k,
                  {n: round(v, 2) for n, v in offsets.items()}, want, outs, reg, near, len(trace))
    assert len(votes) == len(trace), f"set {k}: rx_logic took {len(votes)} votes, not {len(trace)}"
    for n in calibration.ORDER:
        assert tuple(outs[n]) == tuple(want[n]), \
            f"set {k}: trim {n} is {outs[n]} at rx_logic's outputs, {want[n]} by the calibration"
        assert tuple(reg[n]) == tuple(want[n]), f"set {k}: TRIMS holds {n} = {reg[n]}, not {want[n]}"


# ------------------------------------------------------------------------------------------
@cocotb.test()
async def s1_vcm_wait(dut):
    """With vcm_ok low the sequencer waits in RESET (cal_en 1, band
    10000, lf_hold 1, cps_en 0, trims 0) and, after 1024 ref periods of waiting (from the
    16th period after reset release), goes to FAIL with code 1, which it holds; a restart
    through CTRL with vcm_ok high then starts the calibration. Then from a new reset with
    vcm_ok low, vcm_ok rising lets calibration start at once. Last, a retry (ACQUIRE timed
    out) waits in BAND while vcm_ok is low and counts once it rises."""
    p = params()
    lane = cdr.Lane(p, seed=11)
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "s1_vcm_wait", vcm_ok=False)
    t_rel = drv.release_ns
    await wait_until(dut, state_is(dut, regmap.FAIL), 1100 * REF_NS, "FAIL code 1 with vcm_ok low")
    t_fail = now_ns()
    periods = (t_fail - t_rel) / REF_NS
    assert uint(dut.fail_code) == 1, f"fail_code {uint(dut.fail_code)}, not 1"
    # reset release passes two synchronising flops: allow up to 3 periods more
    assert 16 + 1024 <= periods <= 16 + 1024 + 3, \
        f"FAIL {periods:.1f} ref periods after reset release; 16 + 1024 wanted"
    seen = {v for _, v in hist.changes("state")}
    assert seen == {regmap.RESET, regmap.FAIL}, f"states while vcm_ok was low: {states_text(hist)}"
    for name, want in (("cal_en", 1), ("band", 16), ("lf_hold", 1), ("cps_en", 0)):
        vals = {v for t, v in hist.changes(name) if t < t_fail}
        assert vals == {want}, f"{name} took {vals} while waiting for vcm_ok, not {want}"
    await Timer(50 * REF_NS, "ns")
    assert uint(dut.state) == regmap.FAIL and uint(dut.fail_code) == 1, "FAIL did not hold"
    c = harness.read_ctrl(dut)
    assert (c["cps_en"], c["lf_hold"], c["cal_en"]) == (False, True, False), \
        f"FAIL's controls: cps_en {c['cps_en']}, lf_hold {c['lf_hold']}, cal_en {c['cal_en']}"
    st = await apb.read(regmap.STATUS)
    assert regmap.field(st, "state") == regmap.FAIL and regmap.field(st, "fail_code") == 1, \
        f"STATUS 0x{st:08x}"
    # restart with vcm_ok high
    dut.vcm_ok.value = 1
    await apb.write(regmap.CTRL, regmap.ctrl_word(restart=1))
    t_rs = now_ns()
    await wait_until(dut, state_is(dut, regmap.CAL_CTLE), 40 * REF_NS, "calibration after restart")
    assert uint(dut.fail_code) == 0, "fail_code not cleared by the restart"
    # a new reset, vcm_ok low for 300 periods, then high
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "s1_vcm_wait_b", vcm_ok=False)
    await Timer(300 * REF_NS, "ns")
    assert uint(dut.state) == regmap.RESET, f"left RESET with vcm_ok low: {states_text(hist)}"
    dut.vcm_ok.value = 1
    t_up = now_ns()
    await wait_until(dut, state_is(dut, regmap.CAL_CTLE), 5 * REF_NS,
                     "calibration once vcm_ok rose (two synchronising flops)")
    dut._log.info("FAIL code 1 at %.1f ref periods; calibration %.1f periods after vcm_ok rose",
                  periods, (now_ns() - t_up) / REF_NS)
    # (c) a retry waits for vcm_ok too: the far end 5000 ppm
    # fast is outside the lock window's 640 +- 2, so ACQUIRE times out and retries from
    # BAND; vcm_ok falls during ACQUIRE, and the retry's count must wait for it
    lane = cdr.Lane(p, data_ppm=5000.0, seed=12)
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "s1_vcm_wait_c", vcm_ok=True)
    await wait_until(dut, state_is(dut, regmap.ACQUIRE), 30_000, "ACQUIRE at +5000 ppm")
    dut.vcm_ok.value = 0
    await wait_until(dut, state_is(dut, regmap.BAND), (2048 + 20) * REF_NS,
                     "the retry into BAND after ACQUIRE's time-out")
    t_retry = now_ns()
    await Timer(300 * REF_NS, "ns")
    assert uint(dut.state) == regmap.BAND, \
        f"the retry left BAND with vcm_ok low: {states_text(hist)}"
    dut.vcm_ok.value = 1
    await wait_until(dut, state_is(dut, regmap.ACQUIRE), (4 + 64 + 16) * REF_NS,
                     "the retry's count once vcm_ok rose")
    dut._log.info("retry held in BAND %.1f ref periods while vcm_ok was low",
                  (now_ns() - t_retry) / REF_NS)


# ------------------------------------------------------------------------------------------
@cocotb.test()
async def r10_clock_stop(dut):
    """(a) clk_word dead from reset: clk_dead
    rises, the sequencer stays in RESET (band 10000, lf_hold 1) with no FAIL for 12 us, and
    starts normally to TRACK when the clock comes; (b) clk_word stopped while locked:
    clk_dead rises within 16 ref periods of the last toggle (plus the synchroniser), the
    sequencer is held in RESET with band 10000 and lf_hold 1, and when the clock returns
    clk_dead falls and the lane locks again."""
    p = params()
    lane = cdr.Lane(p, seed=21)
    # (a) no clock from the start: the driver holds before its first chunk
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "r10_clock_stop", hold=True)
    await Timer(12_000, "ns")
    dead = hist.changes("clk_dead")
    assert dead[-1][1] == 1, "clk_dead did not rise with no word clock"
    assert {v for _, v in hist.changes("state")} == {regmap.RESET}, \
        f"left RESET with no word clock: {states_text(hist)}"
    assert uint(dut.band) == 16 and uint(dut.lf_hold) == 1 and uint(dut.cps_en) == 0
    drv.restart_clock()
    t_go = now_ns()
    # the word side's reset is released after 2 edges, its toggle comes 16 cycles later
    await wait_until(dut, lambda: uint(dut.clk_dead) == 0, 2 * (2 + 16 + 2) + 5 * REF_NS,
                     "clk_dead falls when the clock starts")
    t_up = now_ns() - t_go
    t_lock = await to_track(dut, what="(a) lock after the clock started")
    dut._log.info("(a) clk_dead fell %.1f ns after the first edge; TRACK %.2f us after it",
                  t_up, (t_lock - t_go) / 1000)
    # (b) stop while locked
    await Timer(2 * MON_NS, "ns")
    assert uint(dut.state) == regmap.TRACK
    drv.stop_clock()
    await drv.held.wait()
    t_stop = drv.last_edge_ns
    await wait_until(dut, lambda: uint(dut.clk_dead) == 1, 40 * REF_NS, "clk_dead after the stop")
    t_dead = now_ns()
    # the last toggle is at most 16 clk_word cycles (32 ns) before the stop; then 16 quiet
    # periods, and two synchronising flops and the edge flop
    assert t_dead - t_stop <= 32 + (16 + 4) * REF_NS, \
        f"clk_dead {t_dead - t_stop:.1f} ns after the last edge"
    await Timer(5 * REF_NS, "ns")
    assert uint(dut.state) == regmap.RESET, "not held in RESET while the clock is dead"
    assert uint(dut.band) == 16 and uint(dut.lf_hold) == 1 and uint(dut.cps_en) == 0 \
        and uint(dut.locked) == 0, "RESET's controls not applied while the clock is dead"
    await Timer(2000, "ns")
    assert uint(dut.state) == regmap.RESET and uint(dut.clk_dead) == 1
    drv.restart_clock()
    t_go = now_ns()
    await wait_until(dut, lambda: uint(dut.clk_dead) == 0, 2 * (16 + 2) + 5 * REF_NS,
                     "clk_dead falls when the clock returns")
    t_lock = await to_track(dut, what="(b) lock after the clock returned")
    dut._log.info("(b) clk_dead %.1f ns after the last edge; relocked %.2f us after restart",
                  t_dead - t_stop, (t_lock - t_go) / 1000)


# ------------------------------------------------------------------------------------------
def smallest_icp_params():
    """The measured corner with the smallest Icp."""
    have = [c for c in CORNERS if c in cdr.MEASURED]
    assert have, "model/cdr.py has no measured loop parameters"
    return min((cdr.corner_params(c) for c in have), key=lambda q: q.icp)


@cocotb.test()
async def r2_lock_needs_ring(dut):
    """The model's ring 3 % and 4 % off (fast and slow) at the smallest
    Icp (the measured corner with the least), band held at 10000 by the register override
    so that ACQUIRE starts that far off:
    rx_logic locks within the time-outs of the first ACQUIRE, cps_en falls only with the
    ring's mean frequency over the last lock window within 0.1 % of the data's half rate,
    and cksel (as rx_logic samples it) did not change in the two lock windows before the
    lock (the rule: no cksel change seen in either window)."""
    p = smallest_icp_params()
    dut._log.info("loop parameters of corner %s (Icp %.1f uA), run %s", p.corner, p.icp * 1e6, p.run)
    for k, off in enumerate((0.03, -0.03, 0.04, -0.04)):
        # ring_offset moves the measured curve so that band 10000 at vhold is `off` away
        # from the data's half rate (8 Gb/s here)
        lane = cdr.Lane(p, ring_offset=F_TARGET * (1 + off) / p.f(16, p.vhold) - 1.0,
                        seed=31 + k)
        meter = harness.EdgeLog()
        drv, hist, apb, _ = await harness.start_bench(dut, lane, f"r2_lock_needs_ring_{k}",
                                                      probe=meter)
        await apb.write(regmap.CTRL, regmap.ctrl_word(band_ovr_en=1))   # BAND_OVR = 10000
        falls = []
        gates = watch_windows(dut)               # rx_freq_count's windows: [rise, fall] ns

        def at_change(old, new, d):
            if old["cps_en"] and not new["cps_en"]:
                # cksel changes in the last two completed windows, as rx_logic samples it
                moves = 0
                for r, f in [g for g in gates if g[1] is not None][-2:]:
                    e0 = meter.edge_at(d.model_s(r)) + 2
                    e1 = meter.edge_at(d.model_s(f))
                    moves += meter.cksel_changes(e0, e1)
                falls.append((now_ns(), ring_err(meter, d), moves))
        drv.on_ctrl.append(at_change)
        t0 = now_ns()
        await wait_until(dut, state_is(dut, regmap.ACQUIRE), 20_000.0, "ACQUIRE")
        err0 = ring_err(meter, drv, 200)
        t_acq = now_ns()
        bands = {v for _, v in hist.changes("band")}
        assert bands == {16}, f"band took {bands} under the override at 10000"
        await wait_until(dut, state_is(dut, regmap.TRACK, regmap.FAIL), 2100 * REF_NS,
                         f"ring {off:+.0%}: lock or time-out")
        await Timer(2 * REF_NS, "ns")
        for t, e, moves in falls:
            assert abs(e) <= 1e-3, (f"ring {off:+.0%}: cps_en fell at {t / 1000:.2f} us with the "
                                    f"ring {e:+.3%} off ({states_text(hist, t0)})")
        assert uint(dut.state) == regmap.TRACK, \
            f"ring {off:+.0%}: no lock in the first ACQUIRE ({states_text(hist, t0)})"
        assert falls[-1][2] == 0, (f"ring {off:+.0%}: locked with {falls[-1][2]} cksel changes "
                                   f"in its two lock windows")
        dut._log.info("ring %+.0f %%: ACQUIRE from %+.3f %%, locked %.2f us later, ring %+.4f %%",
                      100 * off, 100 * err0, (now_ns() - t_acq) / 1000, 100 * falls[-1][1])


# ------------------------------------------------------------------------------------------
def stepped_params(p, step=0.04):
    """The measured ring with its bands re-spaced to `step` (the vco row's worst allowed
    step), centred on band 10000's measured frequency."""
    f16 = p.f_band(16)
    return dataclasses.replace(p, band_codes=tuple(range(32)),
                               band_f=tuple(f16 * (1 + step) ** (b - 16) for b in range(32)))


@cocotb.test()
async def r11_every_band(dut):
    """A ring with 4 % band steps, moved (ring_offset) so that every
    band code in turn is the one nearest the data, with the data half-way to the next band
    (2 % off the band's centre, the bisection's worst) and the far end at +-300 ppm: every
    case reaches TRACK with the nearest band and without FAIL."""
    p = stepped_params(params())
    fails = []
    for b in range(32):
        half = 0.5 * 0.04 if b < 31 else -0.5 * 0.04
        ppm = 300.0 if b % 2 == 0 else -300.0
        # ring_offset puts band b's centre (x 1 + half) on the data's half rate
        f_data = F_TARGET * (1 + ppm * 1e-6)
        off = f_data / (p.f(b, p.vhold) * (1 + half)) - 1.0
        lane = cdr.Lane(p, data_ppm=ppm, ring_offset=off, seed=200 + b)
        meter = harness.EdgeLog()
        drv, hist, apb, _ = await harness.start_bench(dut, lane, f"r11_every_band_{b}",
                                                      probe=meter)
        t0 = now_ns()
        try:
            await to_track(dut, what=f"band {b}")
            st = await apb.read(regmap.STATUS)
            got = regmap.field(st, "band")
            retries = regmap.field(st, "retries")
            # the nearer of b and its neighbour toward the data; the data sits half-way
            ok_bands = {b, b + 1} if half > 0 else {b, b - 1}
            if got not in ok_bands:
                fails.append(f"band {b}: locked on band {got}")
            e = ring_err(meter, drv)
            dut._log.info("band %2d %+5.0f ppm: TRACK after %.2f us on band %d, %d retries, "
                          "ring %+.4f %%", b, ppm, (now_ns() - t0) / 1000, got, retries, 100 * e)
        except AssertionError as x:
            fails.append(f"band {b} {ppm:+.0f} ppm: {x} ({states_text(hist, t0)})")
    assert not fails, "; ".join(fails)


# ------------------------------------------------------------------------------------------
@cocotb.test()
async def r1_s2_track_ppm(dut):
    """The far end at 0, +300 and -300 ppm against
    the reference, a random ref_clk phase each. At the entry to TRACK the PRBS7 counters
    are cleared (CTRL, clear_counters) and read back as cleared, so the acquisition's
    errors do not count. Then 200 us in TRACK: every monitor window counts 5120 +- 6 (no
    miss at all), TRACK and locked held, no retry, clk_dead never raised, and the checker
    stayed locked with zero errors over the bits of those 200 us (its bit count within
    1 % of the far end's bits since the clear)."""
    p = params()
    for k, ppm in enumerate((0.0, 300.0, -300.0)):
        lane = cdr.Lane(p, data_ppm=ppm, seed=41 + k)
        meter = harness.EdgeLog()
        # the 0 ppm case's training from reset is the datasheet's training trace (first
        # 24 us, every 8th edge; benches/plots.py training-logic draws it)
        trace = harness.TrainingTrace() if k == 0 else None
        drv, hist, apb, _ = await harness.start_bench(
            dut, lane, f"r1_s2_track_ppm_{k}",
            probe=harness.probes(meter, trace) if trace else meter)
        counts = watch_counts(dut)
        t0 = now_ns()
        t_lock = await to_track(dut, what=f"{ppm:+.0f} ppm: lock")
        err_acq = await apb.read(regmap.ERR_COUNT)
        await apb.write(regmap.CTRL, regmap.ctrl_word(clear_counters=1))
        t_clr = now_ns()
        await Timer(10 * REF_NS, "ns")     # the clear's synchroniser, the counters' handshake
        e0 = await apb.read(regmap.ERR_COUNT)
        b0 = await apb.read(regmap.BIT_COUNT)
        t_b0 = now_ns()
        assert e0 == 0 and b0 <= 8 * (t_b0 - t_clr) + 256, (
            f"{ppm:+.0f} ppm: counters not cleared at TRACK's entry: {e0} errors in {b0} bits "
            f"{(t_b0 - t_clr) / REF_NS:.0f} ref periods after the clear")
        await sleep_until(t_lock + TRACK_NS)
        if trace:
            n = trace.write_csv(TRACE_CSV, drv, hist, note=(
                f"r1_s2_track_ppm case 0: {ppm:+.0f} ppm, lane seed 41, loop parameters "
                f"{p.corner} ({p.run}); lock at {(t_lock - drv.release_ns) / 1000:.3f} us"))
            dut._log.info("training trace: %d rows in %s", n, TRACE_CSV)
        st = await apb.read(regmap.STATUS)
        freq = await apb.read(regmap.FREQ)
        errs = await apb.read(regmap.ERR_COUNT)
        nbits = await apb.read(regmap.BIT_COUNT)
        t_end = now_ns()
        mon = [c for t, s, c, _ in counts if s == regmap.TRACK]
        want_bits = (t_end - t_clr) * 8 * (1 + ppm * 1e-6)       # 8 bits a ns at 8 Gb/s
        dut._log.info("%+.0f ppm: TRACK at %.2f us (PRBS7 errors before it %d), %.0f us held, "
                      "%d monitor windows %d..%d, ring %+.4f %%; in TRACK %d errors in %d "
                      "bits (%.0f sent)", ppm, (t_lock - t0) / 1000, err_acq, TRACK_NS / 1000,
                      len(mon), min(mon), max(mon), 100 * ring_err(meter, drv, 8000), errs,
                      nbits, want_bits)
        moved = hist.changes("state", t_lock + 1e-3)
        assert not moved, f"{ppm:+.0f} ppm: left TRACK: {states_text(hist, t_lock)}"
        assert not [v for t, v in hist.changes("locked", t_lock + 1e-3) if v == 0], \
            f"{ppm:+.0f} ppm: locked fell in TRACK"
        assert not [v for t, v in hist.changes("clk_dead", t0) if v == 1], \
            f"{ppm:+.0f} ppm: clk_dead rose with the lane running"
        assert regmap.field(st, "retries") == 0, f"{ppm:+.0f} ppm: retries {regmap.field(st, 'retries')}"
        assert len(mon) >= int(TRACK_NS / MON_NS) - 1, f"{ppm:+.0f} ppm: {len(mon)} monitor windows"
        bad = [c for c in mon if abs(c - 5120) > 6]
        assert not bad, f"{ppm:+.0f} ppm: monitor windows missed in TRACK: {bad}"
        assert abs(freq - 5120) <= 6, f"{ppm:+.0f} ppm: last monitor count {freq}"
        assert regmap.field(st, "prbs_locked") == 1, f"{ppm:+.0f} ppm: the PRBS7 checker is not locked"
        assert errs == 0, f"{ppm:+.0f} ppm: {errs} PRBS7 errors in {nbits} bits in TRACK"
        assert abs(nbits - want_bits) <= 0.01 * want_bits, \
            f"{ppm:+.0f} ppm: the checker counted {nbits} bits in TRACK, {want_bits:.0f} sent"


def watch_windows(dut):
    """rx_freq_count's windows as [rise, fall] of its gate, in ns (fall None while open)."""
    gates = []
    gate = dut.dut.u_freq.gate

    async def watch():
        while True:
            await gate.value_change
            if uint(gate):
                gates.append([now_ns(), None])
            elif gates:
                gates[-1][1] = now_ns()
    harness.keep_task(cocotb.start_soon(watch()))
    return gates


@cocotb.test()
async def r1_rate_step(dut):
    """Locked at 0 ppm, the data rate steps by +0.5 % (then, from a new
    lock, by -0.5 %) at a time drawn within a monitor window: the monitor flags it
    (locked falls, a retry from BAND) at the end of the second window that counts the
    step, or of the third when the first held too little of it to miss (under a quarter:
    0.5 % of a quarter of 5120 is 6.4 counts, the window's tolerance)."""
    p = params()
    rng = harness.test_rng("r1_rate_step")
    for k, step in enumerate((5000.0, -5000.0)):
        lane = cdr.Lane(p, data_ppm=0.0, seed=51 + k)
        drv, hist, apb, _ = await harness.start_bench(dut, lane, f"r1_rate_step_{k}")
        gates = watch_windows(dut)
        await to_track(dut, what="lock at 0 ppm")
        await Timer(round((2 * MON_NS + rng.uniform(0, MON_NS)) * 1e6), "fs")
        assert uint(dut.state) == regmap.TRACK
        harness.set_data_ppm(drv, step)
        await Timer(1, "ns")
        t_step = drv.last_edge_ns                # the step lands at the next chunk
        await wait_until(dut, lambda: uint(dut.locked) == 0, 3 * MON_NS + 20 * REF_NS,
                         f"{step / 1e4:+.1f} %: loss flagged")
        t_flag = now_ns()
        await Timer(2 * REF_NS, "ns")
        st = await apb.read(regmap.STATUS)
        assert uint(dut.state) == regmap.BAND and regmap.field(st, "retries") == 1, \
            f"{step / 1e4:+.1f} %: after the loss {states_text(hist, t_step)}, STATUS 0x{st:08x}"
        counted = [g for g in gates if g[1] is not None and g[1] > t_step and g[1] < t_flag]
        first_share = (counted[0][1] - max(t_step, counted[0][0])) / MON_NS if counted else 0
        assert len(counted) <= 2 or (len(counted) == 3 and first_share < 0.25), (
            f"{step / 1e4:+.1f} %: flagged after {len(counted)} windows that count the step "
            f"(the first held {first_share:.0%} of it)")
        dut._log.info("%+.1f %% step: flagged %.2f us after the step, at the end of window %d "
                      "after it (the first held %.0f %% of it)", step / 1e4,
                      (t_flag - t_step) / 1000, len(counted), 100 * first_share)


# ------------------------------------------------------------------------------------------
# Tests that fail when their feature breaks.
def watch_counts(dut):
    """rx_freq_count's completed windows as (done time ns, state that asked, count, moved):
    the state is read as done rises, before the sequencer acts on the count."""
    counts = []
    fc = dut.dut.u_freq

    async def watch():
        while True:
            await fc.done.value_change
            await Timer(1, "fs")
            if uint(fc.done):
                counts.append((now_ns(), uint(dut.state), uint(fc.count), uint(fc.moved)))
    harness.keep_task(cocotb.start_soon(watch()))
    return counts


def state_spans(hist, state, t_end):
    """[(entry, exit)] of each stay in `state`, in ns (exit t_end while still there)."""
    spans, t_in, prev = [], None, None
    for t, v in hist.changes("state"):
        if v == state and prev != state:
            t_in = t
        elif v != state and prev == state:
            spans.append((t_in, t))
        prev = v
    if prev == state:
        spans.append((t_in, t_end))
    return spans


async def sleep_until(t_ns):
    if t_ns > now_ns():
        await Timer(round((t_ns - now_ns()) * 1e6), "fs")


async def first_window_after(gates, t_ns, limit_ns=4 * REF_NS + 1):
    """The rise time of the first rx_freq_count window that opens at or after t_ns."""
    t_end = now_ns() + limit_ns
    while now_ns() < t_end:
        for r, _ in gates:
            if r >= t_ns:
                return r
        await Timer(REF_NS, "ns")
    raise AssertionError(f"no count window opened within {limit_ns:.0f} ns of {t_ns:.1f} ns")


@cocotb.test()
async def r11_next_band(dut):
    """The neighbour comparison: a ring with 4 % band steps, the data
    3 % above band b (1 % below band b + 1) at +-300 ppm. The bisection ends on b (b + 1
    counts above the target); the two final neighbours b and b + 1 are counted and the
    nearer, b + 1, is kept. Asserted: the last two counts of the search were on b and
    b + 1, ACQUIRE ran on b + 1, the lane reached TRACK in that first ACQUIRE with no
    retry, on band b + 1, with the ring's mean over the last lock window within 0.1 % of
    the data's half rate. Cases: b = 15 (b + 1 is the bisection's first code, 10000) and
    b = 30 (b + 1 is the top band, 31)."""
    p = stepped_params(params())
    for k, (b, ppm) in enumerate(((15, 300.0), (30, -300.0))):
        f_data = F_TARGET * (1 + ppm * 1e-6)
        off = f_data / (p.f(b, p.vhold) * 1.03) - 1.0     # data 3 % above band b at vhold
        lane = cdr.Lane(p, data_ppm=ppm, ring_offset=off, seed=300 + k)
        meter = harness.EdgeLog()
        drv, hist, apb, _ = await harness.start_bench(dut, lane, f"r11_next_band_{k}",
                                                      probe=meter)
        counts = watch_counts(dut)
        t0 = now_ns()
        await wait_until(dut, state_is(dut, regmap.ACQUIRE, regmap.FAIL), 20_000.0,
                         f"band {b}: the band search")
        t_acq = now_ns()
        await Timer(2 * REF_NS, "ns")                   # the chosen band reaches its flop
        band_acq = uint(dut.band)
        # the band counted in each BAND window: the band output when its count was asked
        searched = [hist.value_at("band", t - 66 * REF_NS) for t, st, _, _ in counts
                    if st == regmap.BAND]
        await to_track(dut, what=f"3 % above band {b}, {ppm:+.0f} ppm: lock")
        st = await apb.read(regmap.STATUS)
        e = ring_err(meter, drv)
        dut._log.info("3 %% above band %d, %+.0f ppm: bands counted %s, ACQUIRE on %d, TRACK "
                      "%.2f us after ACQUIRE on band %d, retries %d, ring %+.4f %%", b, ppm,
                      searched, band_acq, (now_ns() - t_acq) / 1000, regmap.field(st, "band"),
                      regmap.field(st, "retries"), 100 * e)
        assert searched[-2:] == [b, b + 1], \
            f"band {b}: the search's last two counts were on {searched[-2:]}, not {[b, b + 1]}"
        assert band_acq == b + 1, f"band {b}: ACQUIRE on band {band_acq}, not the nearer {b + 1}"
        assert regmap.field(st, "band") == b + 1 and regmap.field(st, "retries") == 0, \
            f"band {b}: TRACK on band {regmap.field(st, 'band')} after " \
            f"{regmap.field(st, 'retries')} retries ({states_text(hist, t0)})"
        assert len(state_spans(hist, regmap.ACQUIRE, now_ns())) == 1, \
            f"band {b}: more than one ACQUIRE ({states_text(hist, t0)})"
        assert abs(e) <= 1e-3, f"band {b}: locked with the ring {e:+.3%} off the data"


@cocotb.test()
async def r11_retry_to_fail(dut):
    """Retries: the far end 5000 ppm fast, outside the lock window's
    640 +- 2 at any band, so ACQUIRE can never lock. Asserted: four ACQUIREs, each ended by
    its time-out (2048 ref periods); each retry enters BAND on the neighbour of the band
    before it, below when that ACQUIRE's last count was above 640, else above (its BAND
    count on that band, lf_hold 1); cps_en high only within ACQUIRE and low one reference
    period (10 ns) after every ACQUIRE exit; after the third retry's time-out, FAIL with
    code 2, retries 3, cps_en 0 and lf_hold 1, held."""
    p = params()
    lane = cdr.Lane(p, data_ppm=5000.0, seed=310)
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "r11_retry_to_fail")
    counts = watch_counts(dut)
    t0 = now_ns()
    await wait_until(dut, state_is(dut, regmap.FAIL, regmap.TRACK), LOCK_LIMIT_NS,
                     "FAIL after three retries")
    t_fail = now_ns()
    assert uint(dut.state) == regmap.FAIL and uint(dut.fail_code) == 2, \
        f"state {uint(dut.state)}, fail_code {uint(dut.fail_code)}: {states_text(hist, t0)}"
    await Timer(50 * REF_NS, "ns")
    t_end = now_ns()
    st = await apb.read(regmap.STATUS)
    acq = state_spans(hist, regmap.ACQUIRE, t_end)
    bands = [hist.value_at("band", t_in + 2 * REF_NS) for t_in, _ in acq]
    last = [[c for t, s, c, _ in counts if s == regmap.ACQUIRE and t_in < t < t_out]
            for t_in, t_out in acq]
    dut._log.info("ACQUIREs on bands %s, their last lock counts %s, FAIL %.2f us after reset "
                  "release; %s", bands, [c[-1] if c else None for c in last],
                  (t_fail - drv.release_ns) / 1000, states_text(hist, t0))
    assert len(acq) == 4, f"{len(acq)} ACQUIREs, not 4 (the first and three retries)"
    for i, (t_in, t_out) in enumerate(acq):
        n = (t_out - t_in) / REF_NS
        assert 2048 - 1 <= n <= 2048 + 1, f"ACQUIRE {i} lasted {n:.1f} ref periods, not 2048"
        assert last[i], f"ACQUIRE {i}: no lock window completed"
        if i < 3:
            step = -1 if last[i][-1] > 640 else 1
            want = min(31, max(0, bands[i] + step))
            assert bands[i + 1] == want, (
                f"retry {i + 1}: ACQUIRE on band {bands[i + 1]} after band {bands[i]} whose "
                f"last count was {last[i][-1]}; the neighbour {want} wanted (bands {bands})")
            # the retry's one BAND count, on that band, with the loop held
            t_b = t_out + REF_NS + 1e-3
            retry_bands = {hist.value_at("band", t_b)} | \
                {v for t, v in hist.changes("band", t_b) if t < acq[i + 1][0]}
            assert retry_bands <= {want}, f"retry {i + 1}: bands {retry_bands} in BAND"
            assert hist.value_at("lf_hold", t_out + REF_NS + 1e-3) == 1, \
                f"retry {i + 1}: lf_hold not 1 in BAND"
    # cps_en: high only from an ACQUIRE entry to one ref period after its exit
    eps = 1e-3
    for t, v in hist.changes("cps_en", t0):
        if v:
            assert any(abs(t - (t_in + REF_NS)) <= eps for t_in, _ in acq), \
                f"cps_en rose at {t / 1000:.3f} us, not one period after an ACQUIRE entry"
    for i, (_, t_out) in enumerate(acq):
        assert hist.value_at("cps_en", t_out + REF_NS + eps) == 0, (
            f"cps_en still high one reference period after the exit of ACQUIRE {i} "
            f"(at {t_out / 1000:.3f} us)")
    assert uint(dut.state) == regmap.FAIL and uint(dut.fail_code) == 2, "FAIL did not hold"
    assert regmap.field(st, "retries") == 3, f"STATUS retries {regmap.field(st, 'retries')}, not 3"
    assert {v for t, v in hist.changes("cps_en", t_fail + REF_NS + eps)} <= {0} and \
        uint(dut.cps_en) == 0, "cps_en high in FAIL"
    assert hist.value_at("lf_hold", t_fail + REF_NS + eps) == 1 and uint(dut.lf_hold) == 1 and \
        not [v for t, v in hist.changes("lf_hold", t_fail + REF_NS + eps) if v == 0], \
        "lf_hold not held at 1 in FAIL"


@cocotb.test()
async def r1_one_miss(dut):
    """Loss after two misses: locked at 0 ppm, the far end steps by
    +0.5 % for the middle half of the first monitor window in TRACK and back to 0 ppm, so
    that window counts ~13 over 5120 (outside +-6) and the next counts 5120. Asserted:
    that window missed and the next was good, and the one miss flagged nothing: TRACK and
    locked held, no retry, to the end of the next window."""
    p = params()
    lane = cdr.Lane(p, data_ppm=0.0, seed=320)
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "r1_one_miss")
    counts = watch_counts(dut)
    gates = watch_windows(dut)
    t_lock = await to_track(dut, what="lock at 0 ppm")
    t_w = await first_window_after(gates, t_lock)
    await sleep_until(t_w + 0.25 * MON_NS)
    harness.set_data_ppm(drv, 5000.0)
    await sleep_until(t_w + 0.75 * MON_NS)
    harness.set_data_ppm(drv, 0.0)
    await sleep_until(t_w + 2 * MON_NS + 10 * REF_NS)
    mon = [(t, c) for t, s, c, _ in counts if s == regmap.TRACK]
    st = await apb.read(regmap.STATUS)
    dut._log.info("monitor counts in TRACK %s", [c for _, c in mon])
    assert mon and abs(mon[0][1] - 5120) > 6, f"the stepped window counted {mon[:1]}: no miss made"
    assert not hist.changes("state", t_lock + 1e-3), \
        f"one missed window flagged a loss: {states_text(hist, t_lock)}"
    assert not [v for t, v in hist.changes("locked", t_lock + 1e-3) if v == 0], "locked fell"
    assert regmap.field(st, "retries") == 0, f"retries {regmap.field(st, 'retries')}"
    assert len(mon) >= 2, f"{len(mon)} monitor windows completed, not 2"
    assert abs(mon[1][1] - 5120) <= 6, f"the window after the step counted {mon[1][1]}"


@cocotb.test()
async def r1_retry_cleared(dut):
    """The retry count clears after a good window: locked at 0 ppm, the
    far end steps by +0.5 % early in the first monitor window and stays there until the
    loss is flagged (two misses), then returns to 0 ppm. Asserted: the retry (retries 1)
    counts on the band it was locked on (a loss in TRACK, design review P5), the lane
    locks again in that retry's ACQUIRE with retries still 1, and the first good monitor
    window of the new TRACK clears the count to 0 (read within 4 ref periods of that
    window's count)."""
    p = params()
    lane = cdr.Lane(p, data_ppm=0.0, seed=330)
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "r1_retry_cleared")
    counts = watch_counts(dut)
    gates = watch_windows(dut)
    t_lock = await to_track(dut, what="lock at 0 ppm")
    band0 = uint(dut.band)
    t_w = await first_window_after(gates, t_lock)
    await sleep_until(t_w + 0.2 * MON_NS)
    harness.set_data_ppm(drv, 5000.0)
    await wait_until(dut, lambda: uint(dut.locked) == 0, 3 * MON_NS, "the loss flagged")
    harness.set_data_ppm(drv, 0.0)
    t_loss = now_ns()
    await Timer(3 * REF_NS, "ns")
    st = await apb.read(regmap.STATUS)
    assert uint(dut.state) == regmap.BAND and regmap.field(st, "retries") == 1, \
        f"after the loss: {states_text(hist, t_lock)}, STATUS 0x{st:08x}"
    t_re = await to_track(dut, limit_ns=(72 + 2048 + 20) * REF_NS, what="lock in the retry")
    st1 = await apb.read(regmap.STATUS)
    t_w2 = await first_window_after(gates, t_re)
    # the first monitor window of the new TRACK returns; read STATUS at once after it
    await sleep_until(t_w2 + MON_NS + 4 * REF_NS)
    while not [1 for t, s, _, _ in counts if s == regmap.TRACK and t > t_w2]:
        await Timer(REF_NS, "ns")
    t_c, _, c2, _ = [x for x in counts if x[1] == regmap.TRACK and x[0] > t_w2][0]
    st2 = await apb.read(regmap.STATUS)
    t_read = now_ns()
    dut._log.info("band %d, loss at %.2f us, retry on band %d, TRACK again %.2f us later with "
                  "retries %d; first window %d, then retries %d", band0, t_loss / 1000,
                  regmap.field(st1, "band"), (t_re - t_loss) / 1000,
                  regmap.field(st1, "retries"), c2, regmap.field(st2, "retries"))
    assert regmap.field(st1, "band") == band0, \
        f"the retry locked on band {regmap.field(st1, 'band')}, not its own {band0}"
    assert regmap.field(st1, "retries") == 1, \
        f"retries {regmap.field(st1, 'retries')} on entering TRACK again, not 1"
    assert abs(c2 - 5120) <= 6, f"the first window of the new TRACK counted {c2}"
    assert uint(dut.state) == regmap.TRACK and regmap.field(st2, "retries") == 0, (
        f"retries {regmap.field(st2, 'retries')} {(t_read - t_c) / REF_NS:.0f} ref periods "
        f"after a good window, not 0 ({states_text(hist, t_re)})")


@cocotb.test()
async def s1_vcm_in_cal(dut):
    """vcm_ok falling during calibration: the sequencer abandons the
    calibration (rx_sequencer's header, states 1-3). (a) vcm_ok falls in CAL_ODD: within
    3 ref periods (two synchronising flops and the state flop) the state is RESET, and one
    period later the controls are RESET's (cal_en 1, lf_hold 1, cps_en 0, band 10000, trims
    0); RESET holds while vcm_ok stays low (100 periods); once it rises, the calibration
    starts again at CAL_CTLE (within 3 periods) and runs all three trims to BAND.
    (b) vcm_ok falls in CAL_EVEN and stays low: FAIL code 1 after RESET's 16 and 1024
    periods of waiting, counted from the abort."""
    p = params()
    lane = cdr.Lane(p, seed=340)
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "s1_vcm_in_cal")
    t0 = now_ns()
    await wait_until(dut, state_is(dut, regmap.CAL_ODD), 10_000.0, "CAL_ODD")
    await Timer(7 * REF_NS, "ns")
    dut.vcm_ok.value = 0
    t_low = now_ns()
    await wait_until(dut, state_is(dut, regmap.RESET), 3 * REF_NS + 1,
                     "RESET after vcm_ok fell in CAL_ODD")
    t_rst = now_ns()
    await Timer(round(REF_NS * 1e6) + 1000, "fs")
    c = harness.read_ctrl(dut)
    zero = {"ctle": (0, 0), "odd": (0, 0), "even": (0, 0)}
    assert (c["cal_en"], c["lf_hold"], c["cps_en"], c["band"]) == (True, True, False, 16) and \
        c["trims"] == zero, f"controls one period after the abort: {c}"
    await Timer(100 * REF_NS, "ns")
    assert not hist.changes("state", t_rst) and uint(dut.state) == regmap.RESET, \
        f"left RESET with vcm_ok low: {states_text(hist, t0)}"
    dut.vcm_ok.value = 1
    t_up = now_ns()
    await wait_until(dut, state_is(dut, regmap.CAL_CTLE), 3 * REF_NS + 1,
                     "CAL_CTLE once vcm_ok rose again")
    await wait_until(dut, state_is(dut, regmap.BAND, regmap.FAIL), 10_000.0,
                     "the calibration done again")
    assert uint(dut.state) == regmap.BAND, f"after the new calibration: {states_text(hist, t0)}"
    seq = [v for t, v in hist.changes("state", t_up)]
    assert seq == [regmap.CAL_CTLE, regmap.CAL_ODD, regmap.CAL_EVEN, regmap.BAND], \
        f"states after vcm_ok rose: {states_text(hist, t_up)}"
    dut._log.info("(a) RESET %.1f ref periods after vcm_ok fell in CAL_ODD; calibration "
                  "again from CAL_CTLE, BAND %.2f us after vcm_ok rose", (t_rst - t_low) / REF_NS,
                  (now_ns() - t_up) / 1000)
    # (b) a fall in CAL_EVEN that lasts: FAIL code 1
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "s1_vcm_in_cal_b")
    await wait_until(dut, state_is(dut, regmap.CAL_EVEN), 10_000.0, "CAL_EVEN")
    dut.vcm_ok.value = 0
    await wait_until(dut, state_is(dut, regmap.RESET), 3 * REF_NS + 1,
                     "RESET after vcm_ok fell in CAL_EVEN")
    t_rst = now_ns()
    await wait_until(dut, state_is(dut, regmap.FAIL), (16 + 1024 + 4) * REF_NS,
                     "FAIL code 1 with vcm_ok held low")
    n = (now_ns() - t_rst) / REF_NS
    assert uint(dut.fail_code) == 1, f"fail_code {uint(dut.fail_code)}, not 1"
    assert 16 + 1024 - 1 <= n <= 16 + 1024 + 1, f"FAIL {n:.1f} ref periods after the abort"
    dut._log.info("(b) FAIL code 1 %.1f ref periods after the abort in CAL_EVEN", n)


# ------------------------------------------------------------------------------------------
# Loss of signal in TRACK (design review P5). The far end's idle is the harness's stand-in
# (harness.IdleLane: no data edges, about Icp into vctrl) until model/cdr.py models it.
IDLE_NS = 2000.0                 # one idle: 2 us
IDLE_APART_NS = 100_000.0        # p5_idle_thrice: idles 100 us apart, start to start


class IdlePeak:
    """A probe for LaneDriver: the highest vctrl at the edges made while the far end is
    idle, since the last reset()."""

    def __init__(self):
        self.peak = None

    def reset(self):
        self.peak = None

    def __call__(self, edge, lane):
        if lane.idle:
            self.peak = lane.vctrl if self.peak is None else max(self.peak, lane.vctrl)


async def idle_then_relock(dut, drv, hist, apb, gates, counts, peak, band0, t_idle, what):
    """From TRACK on band0 with no retry counted: the far end idle for IDLE_NS from
    t_idle, then sending again. Asserted: vctrl ran to the pump window's top during the
    idle, the monitor flagged the loss, the loop was held (lf_hold 1) in the retry's BAND,
    the retry (retries 1) counted and acquired on band0 (the band output never left it),
    the states after the loss were BAND, ACQUIRE, TRACK (no FAIL, one ACQUIRE), and the
    first good monitor window of the new TRACK cleared the retry count to 0. Returns
    (idle start, loss, TRACK again, count cleared) in ns and vctrl's peak."""
    p = drv.lane.params
    await sleep_until(t_idle)
    st = await apb.read(regmap.STATUS)
    assert uint(dut.state) == regmap.TRACK and regmap.field(st, "retries") == 0, \
        f"{what}: not in TRACK with retries 0 before the idle ({states_text(hist)})"
    t_track0 = max(t for t, v in hist.changes("state") if v == regmap.TRACK)
    peak.reset()
    harness.set_far_end_idle(drv, True)
    t0 = now_ns()
    await sleep_until(t0 + IDLE_NS)
    harness.set_far_end_idle(drv, False)
    await Timer(1, "ns")
    v_peak = peak.peak
    assert v_peak is not None and v_peak >= p.vhi - 0.005, (
        f"{what}: vctrl peaked at {v_peak} V in the idle, not the pump window's top "
        f"{p.vhi:.3f} V: the idle stand-in did not act")
    await wait_until(dut, lambda: uint(dut.locked) == 0, 3 * MON_NS + 20 * REF_NS,
                     f"{what}: the loss flagged after the idle")
    t_loss = now_ns()
    await Timer(3 * REF_NS, "ns")
    st = await apb.read(regmap.STATUS)
    assert uint(dut.state) == regmap.BAND and regmap.field(st, "retries") == 1, \
        f"{what}: after the loss {states_text(hist, t_track0)}, STATUS 0x{st:08x}"
    t_re = await to_track(dut, limit_ns=(72 + 2048 + 20) * REF_NS,
                          what=f"{what}: lock again after the idle")
    st1 = await apb.read(regmap.STATUS)
    t_w2 = await first_window_after(gates, t_re)
    await sleep_until(t_w2 + MON_NS + 4 * REF_NS)
    while not [1 for t, s, _, _ in counts if s == regmap.TRACK and t > t_w2]:
        await Timer(REF_NS, "ns")
    c2 = [c for t, s, c, _ in counts if s == regmap.TRACK and t > t_w2][0]
    st2 = await apb.read(regmap.STATUS)
    t_clr = now_ns()
    after = [v for t, v in hist.changes("state", t_track0 + 1e-3)]
    t_band = [t for t, v in hist.changes("state", t_track0 + 1e-3) if v == regmap.BAND]
    t_acq = [t for t, v in hist.changes("state", t_track0 + 1e-3) if v == regmap.ACQUIRE]
    dut._log.info("%s: idle %.2f us after reset release (vctrl to %.3f V), loss flagged "
                  "%.2f us after it, states %s, TRACK again %.2f us after the loss on band %d "
                  "with retries %d; first window %d, then retries %d", what,
                  (t0 - drv.release_ns) / 1000, v_peak,
                  (t_loss - t0) / 1000, states_text(hist, t_track0 + 1e-3),
                  (t_re - t_loss) / 1000, regmap.field(st1, "band"),
                  regmap.field(st1, "retries"), c2, regmap.field(st2, "retries"))
    assert after == [regmap.BAND, regmap.ACQUIRE, regmap.TRACK], \
        f"{what}: states after the loss {states_text(hist, t_track0 + 1e-3)}, not BAND ACQUIRE TRACK"
    bands = {hist.value_at("band", t_track0)} | {v for t, v in hist.changes("band", t_track0)}
    assert bands == {band0}, \
        f"{what}: the band output took {sorted(bands)} from the loss to TRACK again, not {band0} alone"
    assert regmap.field(st1, "band") == band0, \
        f"{what}: TRACK again on band {regmap.field(st1, 'band')}, not {band0}"
    eps = 1e-3
    holds = {hist.value_at("lf_hold", t_band[0] + REF_NS + eps)} | \
        {v for t, v in hist.changes("lf_hold", t_band[0] + REF_NS + eps) if t < t_acq[0]}
    assert holds == {1}, f"{what}: lf_hold took {holds} in the retry's BAND, not 1"
    assert regmap.field(st1, "retries") == 1, \
        f"{what}: retries {regmap.field(st1, 'retries')} on entering TRACK again, not 1"
    assert abs(c2 - 5120) <= 6, f"{what}: the first window of the new TRACK counted {c2}"
    assert uint(dut.state) == regmap.TRACK and regmap.field(st2, "retries") == 0, (
        f"{what}: retries {regmap.field(st2, 'retries')} after a good window of the new "
        f"TRACK, not 0 ({states_text(hist, t_re)})")
    return t0, t_loss, t_re, t_clr, v_peak


@cocotb.test()
async def p5_idle_in_track(dut):
    """Loss of signal in TRACK: locked at 0 ppm, the far end idle for 2 us from the middle
    of the second monitor window of TRACK, then sending again; the idle runs vctrl to the
    pump window's top, beyond the phase-only loop's pull, so the monitor flags a loss.
    Asserted (idle_then_relock): the loop held and the retry on the band it was locked on,
    TRACK again on that band with no FAIL, the retry count back to 0 after a good window."""
    p = params()
    lane = harness.IdleLane(p, data_ppm=0.0, seed=350)
    peak = IdlePeak()
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "p5_idle_in_track", probe=peak)
    counts = watch_counts(dut)
    gates = watch_windows(dut)
    t_lock = await to_track(dut, what="lock at 0 ppm")
    band0 = uint(dut.band)
    t_w = await first_window_after(gates, t_lock)
    await idle_then_relock(dut, drv, hist, apb, gates, counts, peak, band0,
                           t_w + 1.5 * MON_NS, "2 us idle")
    assert not [v for t, v in hist.changes("fail_code") if v], "fail_code set"


@cocotb.test()
async def p5_idle_thrice(dut):
    """Losses far apart never reach FAIL: locked at 0 ppm, three 2 us idles of the far
    end, 100 us apart (the first from the middle of the second monitor window of TRACK).
    Asserted: each one as in p5_idle_in_track (a loss, the retry on the locked band, TRACK
    again there, the retry count back to 0), fail_code never set, and TRACK held to the
    end of a good window after the third."""
    p = params()
    lane = harness.IdleLane(p, data_ppm=0.0, seed=360)
    peak = IdlePeak()
    drv, hist, apb, _ = await harness.start_bench(dut, lane, "p5_idle_thrice", probe=peak)
    counts = watch_counts(dut)
    gates = watch_windows(dut)
    t_lock = await to_track(dut, what="lock at 0 ppm")
    band0 = uint(dut.band)
    t_w = await first_window_after(gates, t_lock)
    done = []
    for k in range(3):
        t_idle = t_w + 1.5 * MON_NS + k * IDLE_APART_NS
        assert now_ns() < t_idle, f"idle {k + 1}: the lane had not relocked {IDLE_APART_NS / 1000:.0f} us after the last idle"
        done.append(await idle_then_relock(dut, drv, hist, apb, gates, counts, peak, band0,
                                           t_idle, f"idle {k + 1}"))
    st = await apb.read(regmap.STATUS)
    dut._log.info("three idles at %s us after reset release: TRACK again on band %d each "
                  "time, retries %d at the end",
                  [round((d[0] - drv.release_ns) / 1000, 2) for d in done], band0,
                  regmap.field(st, "retries"))
    assert not [v for t, v in hist.changes("fail_code") if v], "fail_code set"
    assert uint(dut.state) == regmap.TRACK and regmap.field(st, "retries") == 0

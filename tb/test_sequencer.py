"""rx_sequencer, rx_freq_count, rx_cal_vote and rx_clk_alive against the model of the lane.

The lane is the model's (model/cdr.py: Lane, with the loop parameters that the blocks
bench last measured, cdr.corner_params). It makes clk_word, d[7:0] and cksel; rx_logic's
controls go back to it at the edge at which they change (tb.harness.LaneDriver). Each
test names the design-review finding it shows mended (Design review: R1, R2, R10, R11;
second review: S1, S2).
"""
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
TRACK_NS = 200_000.0             # design review R1: 200 us in TRACK
MON_NS = 1024 * REF_NS           # one monitor window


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
    """Second review S1: with vcm_ok low the sequencer waits in RESET (cal_en 1, band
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
    # (c) a retry waits for vcm_ok too (S1: "calibration and retries"): the far end 5000 ppm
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
    """Design review R10 and second review S2: (a) clk_word dead from reset: clk_dead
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
    """The measured corner with the smallest Icp (design review R2: at minimum Icp)."""
    have = [c for c in CORNERS if c in cdr.MEASURED]
    assert have, "model/cdr.py has no measured loop parameters"
    return min((cdr.corner_params(c) for c in have), key=lambda q: q.icp)


@cocotb.test()
async def r2_lock_needs_ring(dut):
    """Design review R2: the model's ring 3 % and 4 % off (fast and slow) at the smallest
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
    """The measured ring with its bands re-spaced to `step` (design review R11: the vco
    row's worst allowed step), centred on band 10000's measured frequency."""
    f16 = p.f_band(16)
    return dataclasses.replace(p, band_codes=tuple(range(32)),
                               band_f=tuple(f16 * (1 + step) ** (b - 16) for b in range(32)))


@cocotb.test()
async def r11_every_band(dut):
    """Design review R11: a ring with 4 % band steps, moved (ring_offset) so that every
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
    """Design review R1 and second review S2: the far end at 0, +300 and -300 ppm against
    the reference, a random ref_clk phase each: lock, then 200 us in TRACK with no loss
    event (TRACK and locked held, no retry) and clk_dead never raised."""
    p = params()
    for k, ppm in enumerate((0.0, 300.0, -300.0)):
        lane = cdr.Lane(p, data_ppm=ppm, seed=41 + k)
        meter = harness.EdgeLog()
        drv, hist, apb, _ = await harness.start_bench(dut, lane, f"r1_s2_track_ppm_{k}",
                                                      probe=meter)
        t0 = now_ns()
        t_lock = await to_track(dut, what=f"{ppm:+.0f} ppm: lock")
        await Timer(TRACK_NS, "ns")
        moved = hist.changes("state", t_lock + 1e-3)
        assert not moved, f"{ppm:+.0f} ppm: left TRACK: {states_text(hist, t_lock)}"
        assert not [v for t, v in hist.changes("locked", t_lock + 1e-3) if v == 0], \
            f"{ppm:+.0f} ppm: locked fell in TRACK"
        assert not [v for t, v in hist.changes("clk_dead", t0) if v == 1], \
            f"{ppm:+.0f} ppm: clk_dead rose with the lane running"
        st = await apb.read(regmap.STATUS)
        freq = await apb.read(regmap.FREQ)
        errs = await apb.read(regmap.ERR_COUNT)
        nbits = await apb.read(regmap.BIT_COUNT)
        assert regmap.field(st, "retries") == 0, f"{ppm:+.0f} ppm: retries {regmap.field(st, 'retries')}"
        assert abs(freq - 5120) <= 6, f"{ppm:+.0f} ppm: last monitor count {freq}"
        assert regmap.field(st, "prbs_locked") == 1, f"{ppm:+.0f} ppm: the PRBS7 checker is not locked"
        dut._log.info("%+.0f ppm: TRACK at %.2f us, %.0f us held, last count %d, ring %+.4f %%, "
                      "PRBS7 errors %d in %d bits", ppm, (t_lock - t0) / 1000, TRACK_NS / 1000,
                      freq, 100 * ring_err(meter, drv, 8000), errs, nbits)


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
    """Design review R1: locked at 0 ppm, the data rate steps by +0.5 % (then, from a new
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

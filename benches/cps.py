"""Bench `cps`: the clock phase selector with detector, pump, clock mux and buffers on ideal I
and Q (pull, frozen, clock and, with --quiet, quiet runs) and the loop model on them. Its
decks run side by side, at most SIDE at once, one thread each.

    python3 -m benches.cps [--quiet] [--pull-only] [--model-only] [--timing DAT]
"""
import argparse
import sys
from functools import partial

import numpy as np

from benches import loopfit, signals, spice
from model import cdr

UI = 125e-12
T0 = 2e-9                  # start-up before any measured window (operating point, bias)
PULL_NS = 100.0            # Specification, Part 2: mean over 100 ns
EDGE = 30e-12              # data edges, 0-100 % (ideal source)
AMP = 0.1                  # data, volts a side (0.2 V differential peak, as at the CTLE output)
QUIET_NS = 2560.0          # project's row cps_quiet: two lock windows of 128 reference periods
SPREAD_PS = 15.0           # the quiet run's edges, +- around the detector's lock point
SEL_RULE = "late45"        # the rule cps_sel implements (model/cdr.py, SEL_RULES)
QUIET_SEGS = 8             # the quiet run in 8 consecutive segments, one process each
SIDE = 4                   # decks run side by side, at most this many at once (one thread each)
PULLS = ((0.04, "p4"), (-0.04, "m4"))
TMAX = "2p"                # largest time step: at 4 ps ngspice stopped with "Timestep too
                           # small" at bias_gen's nb_cml
# Data edges sit 0.37 ps off the 0.5 ps grid of the time points: with every breakpoint on
# that grid ngspice stopped with "Timestep too small".
GRID_OFF = 0.37e-12
TRIG_MIN = 90e-12          # the edge that triggered a cksel change: the latest at least this
                           # far before it (the select register loads >= 121 ps after its
                           # data edge, and edges come >= 125 ps apart)
# Release zone of the rule: the last 45 degrees before the selected clock's crossing on
# the late side, (+31.25, +62.5) ps against its centre, widened by ZONE_TOL on each side
# for the boundaries' offsets (deck design/selector_timing).
ZONE_TOL = 6e-12
SWAP_BUSY = 3 * UI         # after a cksel change: clk_mux's latency (<= 155 ps) and a
                           # crossing of ckrec before the rule acts again
DATA_RC = 0.0              # (no filter on the data source: its 100 ohm adds ~0.3 ps)


def data_pwl(path, bits, t0, offsets=None):
    """Differential data source dsrc (+-AMP) with linear EDGE ramps; bit k starts at
    t0 + k UI (+ offsets[k] at an edge). Returns the edge crossing times."""
    lv = np.where(bits > 0, AMP, -AMP)
    t0 = t0 + GRID_OFF
    pts = [(0.0, lv[0])]
    edges = []
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        t = t0 + k * UI + (offsets[k] if offsets is not None else 0.0)
        pts.append((t, lv[k - 1]))
        pts.append((t + EDGE, lv[k]))
        edges.append(t + EDGE / 2 + DATA_RC)
    # a B-source's pwl() of time, not a PWL source: a PWL source puts a breakpoint on every
    # corner, and at one of them (15.875 ns, tt and ss) ngspice stopped with "Timestep too
    # small" on restarting; the expression sets none, and the largest step (TMAX) follows it
    lines = ["Bdat dsrc 0 V = pwl(time,"]
    lines += [f"+ {t:.6e}, {v:.4f}," for t, v in pts[:-1]]
    lines.append(f"+ {pts[-1][0]:.6e}, {pts[-1][1]:.4f})")
    path.write_text("\n".join(lines) + "\n")
    return np.array(edges)


def triggers(t_sel, edges):
    """Index of the data edge that triggered each cksel change: the latest edge at least
    TRIG_MIN before it (edges come >= 125 ps apart); -1 when there is none."""
    return np.array([np.searchsorted(edges, tc - TRIG_MIN) - 1 for tc in t_sel], dtype=int)


def latencies(t_sel, edges):
    """Time from the data edge that triggered each cksel change to the change."""
    k = triggers(t_sel, edges)
    return np.array([tc - edges[j] for tc, j in zip(t_sel, k) if j >= 0])


def edge_phases(t, ckd, edges):
    """Phase of each data edge against the centre of the latches' clock (midpoint of the
    crossings of ckp - ckn around it; positive = after the centre), and the centre's
    polarity (True: ckp - ckn high there). NaN outside the clock's crossings."""
    tck, _ = signals.threshold_crossings(t, ckd)
    k = np.searchsorted(tck, edges)
    ok = (k > 0) & (k < len(tck))
    ph = np.full(len(edges), np.nan)
    pos = np.zeros(len(edges), dtype=bool)
    mid = 0.5 * (tck[k[ok] - 1] + tck[k[ok]])
    ph[ok] = edges[ok] - mid
    pos[ok] = np.interp(mid, t, ckd) > 0
    return ph, pos


def swap_zone(t, w, edges, tsel):
    """For every data edge after T0: its phase against the centre of the latches' clock,
    that centre's polarity, the selection then (cksel at the edge: I before a change to Q,
    Q before a change to I), whether it triggered a cksel change, and whether it came
    within SWAP_BUSY of a change. An edge up to ZONE_TOL past the selected clock's crossing
    is read against the centre before it (its phase + 125 ps), so the release zone is
    (31.25 - ZONE_TOL, 62.5 + ZONE_TOL) ps."""
    e = edges[(edges > T0) & (edges < t[-1])]
    ph, pos = edge_phases(t, w["v(ckd)"], e)
    late = ph < -UI / 2 + ZONE_TOL
    ph = np.where(late, ph + UI, ph)
    pos = np.where(late, ~pos, pos)
    vh = 0.5 * float(np.max(w["v(cksel)"]))
    selq = np.interp(e, t, w["v(cksel)"]) > vh
    trig = triggers(tsel, e)
    sw = np.zeros(len(e), dtype=bool)
    sw[trig[trig >= 0]] = True
    # edges the selector leaves alone while a swap is on its way (cksel changed, ckrec not
    # yet moved: up to clk_mux's latency and one crossing of ckrec): not held by the rule
    k = np.searchsorted(tsel, e) - 1
    busy = (k >= 0) & (e - tsel[np.maximum(k, 0)] < SWAP_BUSY)
    return ph, pos, selq, sw, busy


def pull_deck(rd, c, foff, name, pull_ns):
    """Pull deck NAME at 4 GHz x (1 + foff) and its data: (deck, the data's edge times)."""
    nb = int(np.ceil((T0 + pull_ns * 1e-9) / UI)) + 2
    bits = signals.prbs(7, nb, 0x7F)
    inc = rd / f"{name}_data.inc"
    edges = data_pwl(inc, bits, 0.0)
    tstop = T0 + pull_ns * 1e-9
    body = spice.deck_text("cps", "pull", FOFF=foff, EN="{vdd}", DATA=inc, NAME=name,
                           TSTOP=f"{tstop * 1e9:.3f}n", T0=f"{T0 * 1e9:.3f}n", TMAX=TMAX)
    return spice.write_deck(rd, name, body, c, parents=["pd"]), edges


def frozen_deck(rd, c, pull_ns):
    """Frozen deck: +4 %, cps_en falls at 4 ns."""
    tstop = 4.5e-9 + pull_ns * 1e-9
    nb = int(np.ceil(tstop / UI)) + 2
    inc = rd / "frozen_data.inc"
    data_pwl(inc, signals.prbs(7, nb, 0x7F), 0.0)
    b = spice.deck_text("cps", "sel_only", FOFF=0.04, EN="pwl(0 {vdd} 4n {vdd} 4.02n 0)",
                        DATA=inc, NAME="frozen", TSTOP=f"{tstop * 1e9:.3f}n", TMAX=TMAX,
                        TCNT="4.5n", WR="* (no waveform)")
    return spice.write_deck(rd, "frozen", b, c)


def clock_deck(rd, c):
    """Clock deck: the latches' clock against I, selection off (cksel = I)."""
    inc = rd / "clock_data.inc"
    data_pwl(inc, signals.prbs(7, 30, 0x7F), 0.0)
    b = spice.deck_text("cps", "sel_only", FOFF=0.0, EN="0", DATA=inc, NAME="clock",
                        TSTOP="3n", TMAX=TMAX, TCNT="1n",
                        WR="linearize v(ckd) v(cksel)\nwrdata clock.dat v(ckd) v(cksel)")
    return spice.write_deck(rd, "clock", b, c)


def run_read(rd, deck):
    """Run a deck that writes DECK.dat: (figures, its columns, CPU seconds)."""
    f, _, cpu = spice.run(rd, deck)
    return f, spice.read_wrdata(rd / f"{deck.stem}.dat"), cpu


def pulses(t, v, tmin):
    tc, _ = signals.threshold_crossings(t, v)
    tc = tc[tc > tmin]
    if len(tc) < 3:
        return None
    return float(np.min(np.diff(tc)))


def pulls(res, data_edges, pull_ns, pull_only):
    """Figures of the pull runs (+-4 %) and the frozen run (res: their results by deck,
    data_edges: the pull runs' edge times by tag)."""
    gains, minp, minp_latch, lats, means, zones = [], [], [], [], [], []
    icp = None
    for foff, tag in PULLS:
        f, w, dc = res[f"pull_{tag}"]
        edges = data_edges[tag]
        spice.fig(f"cpu_pull_{tag}_s", dc)
        icp = f.get("icp_ua")
        if icp is None or not icp > 0:
            raise spice.Unmeasured(f"pull_{tag}: Icp not measured")
        ip = f.get("ipump_ua")
        if ip is None:
            raise spice.Unmeasured(f"pull_{tag}: pump current not measured")
        # +4 %: ring fast, correcting = out of vctrl (negative i(VCT)); -4 %: into vctrl
        g = (-ip if foff > 0 else ip) / icp
        spice.fig(f"fd_gain_{tag}", g)
        spice.fig(f"ipump_ua_{tag}", ip)
        # the bleed (cps_bleed, selection on) alone, out of vctrl; i(VCT) already nets it
        ib = f.get("ibleed_ua")
        if ib is None:
            raise spice.Unmeasured(f"pull_{tag}: the bleed's current not measured")
        spice.fig(f"ibleed_ua_{tag}", ib)
        spice.fig(f"ibleed_icp_{tag}", ib / icp)
        gains.append(g)
        t = w["time"]
        mp = pulses(t, w["v(mxd)"], T0)
        ml = pulses(t, w["v(ckd)"], T0)
        if mp is None or ml is None:
            raise spice.Unmeasured(f"pull_{tag}: ckrec has no edges")
        minp.append(mp)
        minp_latch.append(ml)
        vh = 0.5 * float(np.max(w["v(cksel)"]))
        tsel, _ = signals.threshold_crossings(t, w["v(cksel)"], vh)
        tsel = tsel[tsel > T0]
        spice.fig(f"toggles_{tag}", len(tsel))
        lats.extend(latencies(tsel, edges))
        zones.append(swap_zone(t, w, edges, tsel))
        # phase of each counted data edge against the centre of the latches' clock (midpoint
        # of the crossings of ckp - ckn around it): its mean, for the detector's lock point
        tck, _ = signals.threshold_crossings(t, w["v(ckd)"])
        e = edges[(edges > T0) & (edges < t[-1])]
        k = np.searchsorted(tck, e)
        ok = (k > 0) & (k < len(tck))
        ph = e[ok] - 0.5 * (tck[k[ok] - 1] + tck[k[ok]])
        spice.fig(f"mean_phase_ps_{tag}", float(np.mean(ph)) * 1e12)
        means.append((float(np.mean(ph)), ip * 1e-6))
        # the divider chain divides: clk_word (ckw) edges every 4 ckrec periods on average
        tw, _ = signals.threshold_crossings(t, w["v(ckw)"], vh)
        tw = tw[tw > T0]
        if len(tw) < 3:
            raise spice.Unmeasured(f"pull_{tag}: the div2 chain gives no clk_word")
        spice.fig(f"clk_word_mhz_{tag}", 1e-6 / (2 * np.mean(np.diff(tw))))
    spice.fig("pull_ns", pull_ns)
    spice.fig("fd_gain", min(gains))
    spice.fig("icp_ua", icp)
    spice.fig("min_pulse_ps", min(minp) * 1e12)
    spice.fig("min_pulse_latch_ps", min(minp_latch) * 1e12)
    if not lats:
        raise spice.Unmeasured("no cksel change in the pull runs: no latency")
    spice.fig("sel_latency_ps", float(np.max(lats)) * 1e12)
    spice.fig("sel_latency_mean_ps", float(np.mean(lats)) * 1e12)
    # swaps against the release zone, both pull runs
    ph, pos, selq, sw, busy = (np.concatenate(x) for x in zip(*zones))
    lo, hi = UI / 4 - ZONE_TOL, UI / 2 + ZONE_TOL
    out = sw & ~((ph > lo) & (ph < hi))
    spice.fig("zone_tol_ps", ZONE_TOL * 1e12)
    spice.fig("swaps_counted", int(np.sum(sw)))
    spice.fig("swaps_outside_zone", int(np.sum(out)))
    for j in np.nonzero(out)[0]:
        print(f"cps: swap outside the zone: {'Q' if selq[j] else 'I'} selected, edge at "
              f"{ph[j] * 1e12:+.1f} ps from a {'high' if pos[j] else 'low'} centre",
              file=sys.stderr)
    # the boundaries for each selected clock and each polarity of its centre (the crossing
    # ahead: ckrec falling after a high centre, rising after a low one): the zone's
    # lower edge lies between the latest holding edge below the earliest swap and that
    # swap; its upper edge between the latest swap and the earliest holding edge after it
    # (edges within SWAP_BUSY of a cksel change are not counted as holding)
    for q in (False, True):
        for hp in (True, False):
            m = (selq == q) & (pos == hp) & np.isfinite(ph)
            s_ph, h_ph = ph[m & sw], ph[m & ~sw & ~busy]
            tag = f"{'q' if q else 'i'}_{'high' if hp else 'low'}"
            if len(s_ph) == 0:
                continue
            a = s_ph.min()
            below = h_ph[(h_ph < a) & (h_ph > 0)]
            spice.fig(f"bnd_lo_{tag}_swap_ps", a * 1e12)
            if len(below):
                spice.fig(f"bnd_lo_{tag}_hold_ps", below.max() * 1e12)
            b = s_ph.max()
            above = h_ph[h_ph > b]
            spice.fig(f"bnd_hi_{tag}_swap_ps", b * 1e12)
            if len(above):
                spice.fig(f"bnd_hi_{tag}_hold_ps", above.min() * 1e12)
    # the detector's gain and lock point from the two runs, as the pump sees them: mean
    # current = -K (mean phase - lock), K in uA/ps (phase > 0: data edge after the centre)
    (p1, i1), (p2, i2) = means
    kpd = -(i1 - i2) / (p1 - p2)
    spice.fig("kpd_ua_per_ps", kpd * 1e-6)
    # with no positive gain there is no lock point (a broken rule can leave both runs' mean
    # phases alike), and lock_ps is not printed
    on_lock = kpd > 0
    lock = p1 + i1 / kpd if on_lock else 0.0
    if on_lock:
        spice.fig("lock_ps", lock * 1e12)
    if pull_only:
        spice.fig("pull_only", 1)
        return
    f, _, dc = res["frozen"]
    spice.fig("cpu_frozen_s", dc)
    spice.fig("toggles_disabled", f.get("toggles"))


def pull_figures(rd):
    """The transistors' fd_gain at +4 % and -4 %, from the pull runs' logs in this run
    folder (the same figures pulls() printed)."""
    out = {}
    for foff, tag in PULLS:
        log = rd / f"pull_{tag}.log"
        f = {k: float(v) for k, v in spice._FIG.findall(log.read_text())} if log.exists() else {}
        if not f.get("icp_ua") or "ipump_ua" not in f:
            raise spice.Unmeasured(f"pull_{tag}: no pump current in its log")
        out[tag] = (-f["ipump_ua"] if foff > 0 else f["ipump_ua"]) / f["icp_ua"]
    return out


def model_pull(rd, c, det, sel):
    """The loop model built on the detector and selector decks at this corner (det, sel:
    loopfit's results) and the model's pull under this bench's pull conditions: fd_gain
    by sign."""
    loopfit.detector_figures(det)
    loopfit.write_table(rd / "detector_table.txt", det)
    loopfit.selector_figures(sel)
    if not sel["ok"]:
        # the model would run on a selector that its rule does not describe: no model
        # figures, and the row cps_model fails as not measured
        print(f"cps: the selector's decisions do not follow rule '{SEL_RULE}': no model pull",
              file=sys.stderr, flush=True)
        return None
    p = cdr.pull_params(c["name"], c["vdd"], det["icp"], 2 * det["icp_up"], det, sel,
                        rule=SEL_RULE, bleed=det["ibleed"],
                        run=f"cps bench at {c['name']}, {rd}")
    # the model's time 0 is a rising crossing of the latches' clock, the clock path's
    # delay after I's; bit k of the pull runs crosses at k UI + GRID_OFF + EDGE / 2
    t_first = GRID_OFF + EDGE / 2 + DATA_RC - sel["lead"]
    g = {}
    for foff, tag in PULLS:
        g[tag] = cdr.pull(p, foff, t_first, t_start=T0, t_meas=PULL_NS * 1e-9)
        spice.fig(f"model_fd_gain_{tag}", g[tag])
    spice.fig("model_fd_gain", min(g.values()))
    return g


def body(rd, c, pull_ns=PULL_NS, quiet_ns=QUIET_NS, pull_only=False, quiet=False, quiet_only=False,
         model_only=False):
    # every deck of the run but the quiet one is independent of the others: all of them
    # run side by side (SIDE at once, the longest first); their figures are then printed
    # in the order of the decks one after another
    jobs, data_edges = {}, {}
    if not (quiet_only or model_only):
        for foff, tag in PULLS:
            d, data_edges[tag] = pull_deck(rd, c, foff, f"pull_{tag}", pull_ns)
            jobs[f"pull_{tag}"] = partial(run_read, rd, d)
        if not pull_only:
            jobs["frozen"] = partial(spice.run, rd, frozen_deck(rd, c, pull_ns))
    if not pull_only:
        ncp = int(signals.rx_lane_params()["cp_n"])
        jobs["selector_fit"] = partial(loopfit.selector_fit, rd, c, SEL_RULE)
        jobs["detector"] = partial(loopfit.detector, rd, c, ncp)
        if not model_only:
            jobs["clock"] = partial(run_read, rd, clock_deck(rd, c))
    res, cpu = spice.side_by_side(rd, jobs, SIDE)
    if not (quiet_only or model_only):
        pulls(res, data_edges, pull_ns, pull_only)
    if pull_only:
        return cpu
    det = res["detector"]
    g = model_pull(rd, c, det, res["selector_fit"])
    if model_only:
        spice.fig("model_only", 1)
        return cpu
    if not quiet_only and g is not None:
        tr = pull_figures(rd)
        spice.fig("fd_gain_model_diff", max(abs(g[k] - tr[k]) for k in g))
    vh = c["vdd"] / 2      # cksel's CMOS threshold
    # clock: the latches' clock against I at this corner, selection off (cksel = I)
    _, w, _ = res["clock"]
    t = w["time"]
    tck, up = signals.threshold_crossings(t, w["v(ckd)"])
    m = tck > 1e-9
    # I = sin: its zero crossings at n x 125 ps; the latches' clock follows I or Q
    dl = (tck[m] - UI * np.round(tck[m] / UI))
    sel_q = float(np.mean(w["v(cksel)"][t > 1e-9])) > vh
    # I's crossings sit at n x 125 ps, Q's at 62.5 ps + n x 125 ps
    dly = float(np.mean(dl)) + (UI / 2 if sel_q else 0.0)
    if not 0 < dly < UI / 2:
        raise spice.Unmeasured(f"clock: the latches' clock delay {dly * 1e12:.1f} ps is out of range")
    spice.fig("clock_delay_ps", dly * 1e12)

    # quiet: 0 %, selection on, the data edges where the lane's loop holds them. Made only
    # on request (--quiet): about 3 CPU-hours a corner, so signoff does not measure row
    # cps_quiet.
    if not quiet:
        print("cps: the quiet run (row cps_quiet, 2.56 us) was not made: about 3 CPU-hours "
              "a corner; run with --quiet", file=sys.stderr, flush=True)
        return cpu
    # the centre of the latches' clock (I peaks at 62.5 ps + n x 125 ps; half-rate, so its
    # peaks and troughs are both eye edges) plus the clock path's delay, plus the detector's
    # lock point against that centre (this bench's detector deck)
    centre = UI / 2 + dly + det["lock"]
    spice.fig("quiet_centre_ps", det["lock"] * 1e12)
    # the stimulus: PRBS7, each edge moved by a triangle of +-SPREAD_PS over 61 bits; it
    # repeats after lcm(127, 61) = 7747 bits, and bit g of the run is bit g mod 7747
    per = 127 * 61
    k = np.arange(per)
    pattern = signals.prbs(7, per, 0x7F)
    tri = 2 * np.abs(((k / 61.0) % 1.0) - 0.5) * 2 - 1       # -1 .. 1, period 61 bits
    spread = centre - EDGE / 2 - GRID_OFF - DATA_RC + SPREAD_PS * 1e-12 * tri
    # QUIET_SEGS consecutive segments of quiet_ns / QUIET_SEGS, one process each; a segment
    # starts T0 (16 bits) before its first counted bit, with the selector at rest (I
    # selected), which is its state in one long run as long as it never toggles; so the
    # sum over segments is 0 exactly when one run over quiet_ns would count 0
    seg_ns = quiet_ns / QUIET_SEGS
    n0 = int(round(T0 / UI))
    nseg = int(round(seg_ns * 1e-9 / UI))
    tq = T0 + seg_ns * 1e-9
    decks = []
    for j in range(QUIET_SEGS):
        g = (j * nseg - n0 + np.arange(int(np.ceil(tq / UI)) + 2)) % per
        inc = rd / f"quiet_{j}_data.inc"
        data_pwl(inc, pattern[g], 0.0, offsets=spread[g])
        b = spice.deck_text("cps", "sel_only", FOFF=0.0, EN="{vdd}", DATA=inc,
                            NAME=f"quiet_{j}", TSTOP=f"{tq * 1e9:.3f}n", TMAX=TMAX,
                            TCNT=f"{T0 * 1e9:.3f}n", WR="* (no waveform)")
        decks.append(spice.write_deck(rd, f"quiet_{j}", b, c))
    qres, cq = spice.side_by_side(
        rd, {f"quiet_{j}": partial(spice.run, rd, d, timeout_s=8 * 3600)
             for j, d in enumerate(decks)}, SIDE)
    tog = 0.0
    for j in range(QUIET_SEGS):
        f = qres[f"quiet_{j}"][0]
        if f.get("toggles") is None:
            raise spice.Unmeasured(f"quiet_{j}: toggles not printed")
        tog += f["toggles"]
        spice.fig(f"quiet_toggles_{j}", f["toggles"])
    cpu += cq
    spice.fig("cpu_quiet_s", cq)
    spice.fig("quiet_ns", quiet_ns)
    spice.fig("quiet_segments", QUIET_SEGS)
    spice.fig("quiet_spread_ps", SPREAD_PS)
    spice.fig("quiet_toggles", tog)
    return cpu


def timing(path):
    """Swaps of the designer's deck selector_timing (benches/decks/design): for each cksel
    change, the phase of the data edge that triggered it against the centre of the
    latches' clock (the midpoint of the clock crossings around the edge)."""
    w = spice.read_wrdata(path)
    t, ph, ck, cs = w["time"], w["v(ph)"] * 1e-12, w["v(ckd)"], w["v(cksel)"]
    tck, _ = signals.threshold_crossings(t, ck)
    tcs, up = signals.threshold_crossings(t, cs, 0.5 * float(np.max(cs)))
    te = []
    for n in range(int(t[-1] / UI) + 2):
        x = n * UI + np.interp(n * UI, t, ph)
        for _ in range(5):
            x = n * UI + np.interp(x, t, ph)
        if t[0] < x < t[-1]:
            te.append(x)
    te = np.array(te)

    def phase(x):
        k = np.searchsorted(tck, x)
        return np.nan if k == 0 or k >= len(tck) else x - 0.5 * (tck[k - 1] + tck[k])

    for tc, u in zip(tcs, up):
        k = np.searchsorted(te, tc - TRIG_MIN) - 1
        if k < 1:
            continue
        b = 0.5 * (phase(te[k]) + phase(te[k - 1]))
        print(f"t = {tc * 1e9:8.3f} ns  to {'Q' if u else 'I'}  latency {(tc - te[k]) * 1e12:6.1f} ps"
              f"  boundary {b * 1e12:7.2f} ps")


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--pull-ns", type=float, default=PULL_NS,
                    help="measured window of the pull and frozen runs (the rows ask 100 ns; "
                         "pull_ns is printed)")
    ap.add_argument("--quiet-ns", type=float, default=QUIET_NS,
                    help="length of the quiet run (the row asks >= 2560 ns; quiet_ns is printed)")
    ap.add_argument("--quiet", action="store_true",
                    help="also make the quiet run (row cps_quiet; about 3 CPU-hours a corner)")
    ap.add_argument("--quiet-only", action="store_true",
                    help="designer's run: the clock run and the quiet run only")
    ap.add_argument("--pull-only", action="store_true",
                    help="designer's run: the pull runs only (prints pull_only = 1)")
    ap.add_argument("--model-only", action="store_true",
                    help="designer's run: the detector and selector decks and the model's pull "
                         "only (prints model_only = 1)")
    ap.add_argument("--timing", default=None,
                    help="print the swaps of a selector_timing run (its sel_timing.dat) and stop")
    a = ap.parse_args()
    if a.timing:
        timing(a.timing)
        return 0
    return spice.bench_main("cps", lambda rd, c: body(rd, c, a.pull_ns, a.quiet_ns, a.pull_only,
                                                       a.quiet or a.quiet_only, a.quiet_only,
                                                       a.model_only))


if __name__ == "__main__":
    sys.exit(main())

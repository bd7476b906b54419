"""The loop model's detector (detector()) and selector (selector_fit()), measured on transistors."""
import numpy as np

from benches import signals, spice
from model import cdr

UI = cdr.UI
# detector sweep: edges from DET_X0 to DET_X1 against the clock's half-period centre,
# DET_STEP a bit; the clock path's delay is taken as DET_LEAD_GUESS to place them (the
# bench then measures where each edge fell)
DET_X0, DET_X1, DET_STEP = -92e-12, +68e-12, 2e-12
DET_LEAD_GUESS = 25e-12
DET_T0 = 1.0e-9            # bias_gen and the clock path settle
DET_GUARD = 1.0            # points within this many steps of a wrap are blurred by the window
DET_PIN_SKIP = 6e-12       # the plateau after the lower wrap: from this far past it
DET_PIN_DROP = 0.03        # and its end where the current falls this far (x Icp) below it
EDGE = 30e-12
TMAX = "2p"                # as the pull runs
# selector fit: I and Q at 4 GHz x (1 + foff), clk_mux driven by cps_sel (the closed clock
# loop); alternating data at 8 Gb/s, whose slide against the clock (foff: 1/50 of a cycle a
# bit at 4 %) carries the edges through the rule's regions, a swap about every 12 bits
SEL_FOFFS = (0.04, -0.04)
SEL_BITS = 72              # a bit is one data edge, one decision; 5..6 swaps a sign
SEL_IDLE = 1.5e-9          # from power-up: bias_gen and the clock path settle
SEL_START = 4              # decisions fitted from this many bits after SEL_IDLE
SEL_TRIG = 90e-12          # a cksel change's edge: the latest at least this far before it
                           # (edges 125 ps apart: latencies of 90..215 ps are read right)
SEL_MIN_DEC = 20           # fewer decisions a sign: no fit
SEL_SPREAD = 4.8e-12       # edges spread over this (a bit's drift at 4 %, 0.02 cycles) off
                           # the 125 ps grid by a golden-ratio sequence: on the grid the edges
                           # meet each boundary on a lattice and the read times spread wider
SEL_GRID = np.arange(-0.125, 0.125, 1 / 800)   # read times searched (cycles)
SEL_MAX_MISS = 0.12        # the fit is ok when at most this share of the decisions is
                           # unexplained (row sel_fit)


# ---------------------------------------------------------------- detector
def detector(rd, c, ncp):
    """The detector's characteristic at this corner (see the module's text)."""
    bit = UI + DET_STEP
    nbits = int(np.ceil((DET_X1 - DET_X0) / DET_STEP)) + 1
    k0 = int(np.ceil(DET_T0 / UI)) + 1
    # edge k crosses at TD + EDGE/2 + k bit; edge k0 at DET_X0 from the centre of half
    # period k0 (guessed lead + UI/2 + k0 UI)
    e0 = DET_LEAD_GUESS + UI / 2 + k0 * UI + DET_X0
    td = e0 - EDGE / 2 - k0 * bit
    while td < 0:
        td += 2 * bit
        k0 -= 2
    tstop = td + EDGE / 2 + (k0 + nbits + 2) * bit
    body = spice.deck_text("cps", "detector", NCP=int(ncp), TD=f"{td:.5e}",
                           PW=f"{bit - EDGE:.5e}", PER=f"{2 * bit:.5e}",
                           SLIP=f"{DET_STEP * 1e12:g} ps", STEP=f"{DET_STEP * 1e12:g} ps",
                           XSTART=f"{DET_X0 * 1e12:+.0f} ps", XEND=f"{DET_X1 * 1e12:+.0f} ps",
                           TSTOP=f"{tstop * 1e9:.4f}n", T0=f"{DET_T0 * 1e9:.3f}n",
                           TMAX=TMAX, NAME="detector")
    d = spice.write_deck(rd, "detector", body, c, parents=["pd"])
    f, _, cpu = spice.run(rd, d)
    return detector_analyse(rd, f, nbits, cpu)


def detector_analyse(rd, f, nbits, cpu):
    """The detector's figures from its run in rd (f: the figures its log printed)."""
    icp = f.get("icp_ua")
    if icp is None or not icp > 0:
        raise spice.Unmeasured("detector: Icp not measured")
    icp *= 1e-6
    w = spice.read_wrdata(rd / "detector.dat")
    t, ck, dd, ip = w["time"], w["v(ckd)"], w["v(dd)"], w["ipump"]
    tck, _ = signals.crossings(t, ck, with_direction=True)
    tck = tck[tck > DET_T0 / 2]
    ted, _ = signals.crossings(t, dd, with_direction=True)
    ted = ted[(ted > DET_T0) & (ted < tck[-1])]
    if len(ted) < nbits // 2:
        raise spice.Unmeasured(f"detector: {len(ted)} data edges, planned {nbits}")
    # phase of each edge against the centre of the half period it falls in, unwrapped
    k = np.searchsorted(tck, ted)
    ok = (k > 0) & (k < len(tck))
    ted, k = ted[ok], k[ok]
    x = ted - 0.5 * (tck[k - 1] + tck[k])
    x = np.unwrap(x, period=UI)
    x -= UI * np.round((x[0] - DET_X0) / UI)
    # mean current at one transition a UI: the charge between the edges either side of
    # each edge, over two transitions, over a UI
    q = np.concatenate(([0.0], np.cumsum(0.5 * (ip[1:] + ip[:-1]) * np.diff(t))))
    qe = np.interp(ted, t, q)
    i = (qe[2:] - qe[:-2]) / 2 / UI
    x = x[1:-1]
    lock = signals.crossings(x, i, 0.0, -1, zero_above=True)
    if not len(lock):
        raise spice.Unmeasured("detector: the pump current never falls through zero")
    lock = float(lock[np.argmin(np.abs(lock))])
    wraps = signals.crossings(x, i, 0.0, +1)
    lo = wraps[wraps < lock]
    hi = wraps[wraps > lock]
    if not len(lo) or not len(hi):
        raise spice.Unmeasured(f"detector: the sweep {x[0] * 1e12:+.1f}..{x[-1] * 1e12:+.1f} ps "
                               f"does not show both wraps around the lock point {lock * 1e12:+.1f} ps")
    w_lo, w_hi = float(lo[-1]), float(hi[0])
    if abs((w_hi - w_lo) - UI) > 5e-12:
        raise spice.Unmeasured(f"detector: wraps at {w_lo * 1e12:+.1f} and {w_hi * 1e12:+.1f} ps "
                               f"are not a UI apart")
    near = np.abs(x - lock) < 20e-12
    if near.sum() < 8:
        raise spice.Unmeasured("detector: too few points near lock")
    slope = -float(np.polyfit(x[near], i[near], 1)[0])
    if not slope > 0:
        raise spice.Unmeasured("detector: no positive gain at its lock point")
    # the characteristic over one period, without the points the window blurs at a wrap
    g = DET_GUARD * DET_STEP
    per = (x > w_lo + g) & (x < w_hi - g)
    # the pinned ERR: after the wrap the current holds its plateau (ERR starts at the
    # previous clock edge, not at the data edge) until it falls DET_PIN_DROP x Icp below
    pl = (x > w_lo + DET_PIN_SKIP) & (x < w_lo + DET_PIN_SKIP + 10e-12)
    if pl.sum() < 3:
        raise spice.Unmeasured("detector: too few points on the plateau after the wrap")
    i_pl = float(np.median(i[pl]))
    below = np.nonzero((x > w_lo + DET_PIN_SKIP) & (i < i_pl - DET_PIN_DROP * icp))[0]
    if not len(below) or x[below[0]] > lock:
        raise spice.Unmeasured("detector: the plateau after the wrap has no end before lock")
    j = below[0]
    y0 = i_pl - DET_PIN_DROP * icp
    pin = float(x[j - 1] + (y0 - i[j - 1]) * (x[j] - x[j - 1]) / (i[j] - i[j - 1]))
    ib = f.get("ibleed_ua")
    if ib is None or not np.isfinite(ib):
        raise spice.Unmeasured("detector: the bleed's current not measured")
    return dict(icp=icp, icp_up=f.get("icp_up_ua", np.nan) * 1e-6, pin=pin, i_plateau=i_pl,
                ibleed=ib * 1e-6,
                lock=lock, slope=slope, wrap_lo=w_lo, wrap_hi=w_hi,
                lead=UI / 2 - w_hi, x=x, i=i, x_per=x[per], i_per=i[per],
                imax=float(np.max(i)), imin=float(np.min(i)), cpu=cpu)


def detector_figures(det):
    """Print the detector's figures (lock point, gain, wraps, the latches' lead)."""
    spice.fig("det_icp_ua", det["icp"] * 1e6)
    spice.fig("det_lock_ps", det["lock"] * 1e12)
    spice.fig("det_kpd_alt_ua_per_ps", det["slope"] * 1e-6)
    spice.fig("det_wrap_lo_ps", det["wrap_lo"] * 1e12)
    spice.fig("det_wrap_hi_ps", det["wrap_hi"] * 1e12)
    spice.fig("det_span_lo_ps", (det["wrap_lo"] - det["lock"]) * 1e12)
    spice.fig("det_span_hi_ps", (det["wrap_hi"] - det["lock"]) * 1e12)
    spice.fig("det_latch_lead_ps", det["lead"] * 1e12)
    spice.fig("det_pin_ps", det["pin"] * 1e12)
    spice.fig("det_plateau_icp", det["i_plateau"] / det["icp"])
    spice.fig("det_imax_icp", det["imax"] / det["icp"])
    spice.fig("det_imin_icp", det["imin"] / det["icp"])
    spice.fig("det_ibleed_ua", det["ibleed"] * 1e6)
    spice.fig("det_ibleed_icp", det["ibleed"] / det["icp"])
    spice.fig("cpu_detector_s", det["cpu"])


def write_table(path, det):
    """The measured characteristic as text: phase (ps), mean current (uA)."""
    lines = ["# x_ps i_ua  (detector deck: mean pump current at one transition a UI)"]
    lines += [f"{a * 1e12:9.3f} {b * 1e6:9.4f}" for a, b in zip(det["x"], det["i"])]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- selector
def _selector_run(rd, c, foff):
    """One selector_fit deck at 4 GHz x (1 + foff), the selector in its clock loop: for each
    data edge fitted, the clock ckrec followed then (sel) and the next selection (got: sel,
    changed when the edge triggered a cksel change); the latencies, clock frequency and the
    latches' clock delay behind I (lead); cpu."""
    fck = 4e9 * (1 + foff)
    tstop = SEL_IDLE + SEL_BITS * UI + 2 * UI
    tag = f"selector_{'p' if foff > 0 else 'm'}{abs(round(foff * 100))}"
    # alternating data +-0.1 V from SEL_IDLE, edge k (crossing) at SEL_IDLE + k UI + its
    # spread; a B-source's pwl() of time, as the pull deck's data (no breakpoints)
    nb = SEL_BITS + 2
    kk = np.arange(nb)
    te = SEL_IDLE + UI * kk + SEL_SPREAD * (np.mod(kk * 0.6180339887, 1) - 0.5)
    lv = 0.1 * np.where(np.arange(nb + 1) % 2 == 0, -1, 1)         # volts a side
    pts = [(0.0, lv[0])]
    for k, x in enumerate(te):
        pts += [(x - EDGE / 2, lv[k]), (x + EDGE / 2, lv[k + 1])]
    inc = rd / f"{tag}_data.inc"
    inc.write_text("Bdat dsrc 0 V = pwl(time,\n" + ",\n".join(f"+ {a:.6e}, {v:.4f}" for a, v in pts)
                   + ")\n")
    body = spice.deck_text("cps", "selector_fit", FOFF=f"{foff:g}", DATA=inc,
                           SPREAD=f"{SEL_SPREAD / 2 * 1e12:g} ps", TSTOP=f"{tstop:.5e}",
                           TMAX=TMAX, NAME=tag)
    d = spice.write_deck(rd, tag, body, c)
    try:
        _, _, cpu = spice.run(rd, d)
        w = spice.read_wrdata(rd / f"{tag}.dat")
    except (spice.SimError, OSError) as ex:
        raise spice.Unmeasured(f"{tag}: the deck failed: {ex}") from ex
    t, ck, dd, ks = w["time"], w["v(ckd)"], w["v(dd)"], w["v(cksel)"]
    vh = 0.5 * c["vdd"]
    ted, _ = signals.crossings(t, dd, with_direction=True)
    ted = ted[ted > SEL_IDLE - UI / 2]
    tsel, _ = signals.crossings(t, ks, vh, with_direction=True)
    tsel = tsel[tsel > SEL_IDLE]
    if len(tsel) == 0:
        raise spice.Unmeasured(f"{tag}: no cksel change after {SEL_IDLE * 1e9:g} ns")
    # the latches' clock: its crossings, in cycles modulo a half cycle, sit the clock path's
    # delay (lead) after I's crossings (I followed) or after Q's (Q followed)
    def cmean(x):                                   # mean of phases modulo a half cycle
        return float(np.mod(np.angle(np.mean(np.exp(4j * np.pi * x))) / (4 * np.pi), 0.5))

    def dist(x):                                    # distance from 0 modulo a half cycle
        return np.abs(np.mod(x + 0.25, 0.5) - 0.25)

    p_i = cmean(fck * signals.crossings(t, w["v(vi)"], with_direction=True)[0])
    p_q = cmean(fck * signals.crossings(t, w["v(vq)"], with_direction=True)[0])
    tl, _ = signals.crossings(t, ck, with_direction=True)
    tl = tl[tl > SEL_IDLE / 2]
    ph = fck * tl
    # lead: first from the crossings before the data starts (no decision, cksel still), then
    # from every crossing within 1/16 cycle of it (not those of a swap in flight)
    n0 = int(np.sum(tl < min(tsel[0], SEL_IDLE)))
    if n0 < 4:
        raise spice.Unmeasured(f"{tag}: the latches' clock did not run before the data started")
    q0 = np.interp(tl[:n0], t, ks) > vh
    lead = cmean(ph[:n0] - np.where(q0, p_q, p_i))                 # cycles
    for _ in range(2):
        lq = dist(ph - p_q - lead) < dist(ph - p_i - lead)          # Q followed
        res = ph - np.where(lq, p_q, p_i)
        lead = cmean(res[dist(res - lead) < 1 / 16])
    lq = dist(ph - p_q - lead) < dist(ph - p_i - lead)
    # each edge: the clock followed at its latest crossing of the latches' clock
    k = np.searchsorted(tl, ted) - 1
    ok = k >= 0
    # each cksel change's edge (the latest at least SEL_TRIG before it) and its latency
    trig = np.searchsorted(ted, tsel - SEL_TRIG) - 1
    lat = np.array([tc - ted[j] for tc, j in zip(tsel, trig) if j >= 0])
    # swaps in flight: after a change's edge until the latches' clock follows the new clock
    busy = np.zeros(len(ted), bool)
    for tc, j in zip(tsel, trig):
        new = np.interp(tc + 5e-12, t, ks) > vh
        after = np.nonzero((tl > tc) & (lq == new))[0]
        t_done = tl[after[0]] if len(after) else t[-1]
        busy |= (ted > (ted[j] if j >= 0 else tc - UI)) & (ted <= t_done)
    sel = np.where(ok, lq[np.maximum(k, 0)], False).astype(int)
    changed = np.zeros(len(ted), bool)
    changed[trig[trig >= 0]] = True
    # the register's state at the edge agrees with the clock followed (else in flight)
    agree = (np.interp(ted, t, ks) > vh) == (sel == 1)
    keep = ok & ~busy & agree & (ted > SEL_IDLE + SEL_START * UI) & \
        (ted + SEL_TRIG + UI < t[-1])
    if int(keep.sum()) < SEL_MIN_DEC:
        raise spice.Unmeasured(f"{tag}: {int(keep.sum())} decisions, need >= {SEL_MIN_DEC}")
    e = ted[keep]
    s_ = sel[keep]
    got = (s_ == 1) != changed[keep]
    return dict(e=e, sel=s_, got=got, lat=lat, fck=fck, lead=lead / fck, tag=tag,
                swaps=len(tsel), busy=int(np.sum(busy | ~agree))), cpu


def _rule_table(runs, rule, adv):
    """The rule's decision for every edge of every run at each read advance of a grid
    (cycles before the edge): dict of comparisons -> [runs] of arrays (grid x edges)."""
    out = {"a": [], "c": [], "k": []}
    for r in runs:
        th = r["fck"] * (r["e"] - r["lead"])            # cycles of I' at the edge
        ph = 2 * np.pi * (th[None, :] - adv[:, None])
        i_, q_ = np.sin(ph), -np.cos(ph)
        out["a"].append(i_ > q_)
        out["c"].append(i_ + q_ > 0)
        out["k"].append(np.where(r["sel"][None, :] == 0, i_, q_) > 0)
    return out


def _centre(miss, grid):
    """The centre of the read advances that leave the fewest decisions unexplained."""
    idx = np.nonzero(miss == miss.min())
    return [float(np.mean(grid[i])) for i in idx], [float(np.ptp(grid[i])) for i in idx]


def selector_fit(rd, c, rule):
    """cps_sel's read times and latency at +4 % and -4 % for the rule named (see the
    module's text). A poor fit does not fail: ok is False when the fitted read times leave
    more than SEL_MAX_MISS of the decisions unexplained."""
    if rule not in cdr.SEL_RULES:
        raise spice.SimError(f"selector_fit: unknown rule '{rule}' (have {cdr.SEL_RULES})")
    runs, cpu = [], 0.0
    for foff in SEL_FOFFS:
        r, dc = _selector_run(rd, c, foff)
        runs.append(r)
        cpu += dc
    g = SEL_GRID
    tab = _rule_table(runs, rule, g)
    got = [r["got"] for r in runs]
    sel = [r["sel"] for r in runs]
    n_all = sum(len(x) for x in got)
    # a and k: every decision under "old"; those with I selected under "late45" (with Q
    # selected it reads c, not a)
    use = [np.ones_like(s, bool) if rule == "old" else s == 0 for s in sel]
    miss_ak = np.zeros((len(g), len(g)), int)
    for A, K, G, U in zip(tab["a"], tab["k"], got, use):
        x = A[:, None, U] != K[None, :, U]                   # (a, k, edges)
        miss_ak += np.sum(x != G[None, None, U], axis=2)
    (ga, gk), (sa, sk) = _centre(miss_ak, g)
    out = dict(rule=rule, adv_a=ga, adv_k=gk, span_a=sa, span_k=sk, adv_c=None, span_c=None)
    misses = int(miss_ak.min())
    if rule == "late45":
        ik = int(np.argmin(np.abs(g - gk)))
        miss_c = np.zeros(len(g), int)
        n_c = 0
        for C, K, G, S in zip(tab["c"], tab["k"], got, sel):
            U = S == 1
            x = ~(C[:, U] != K[ik, U][None, :])
            miss_c += np.sum(x != G[None, U], axis=1)
            n_c += int(U.sum())
        if n_c == 0:
            raise spice.Unmeasured("selector_fit: no decision with Q followed, (I' + Q' > 0) "
                                   "cannot be fitted")
        j = np.nonzero(miss_c == miss_c.min())[0]
        out.update(adv_c=float(np.mean(g[j])), span_c=float(np.ptp(g[j])))
        misses += int(miss_c.min())
    # each sign alone (a and k): how far the reads move with the drift's direction
    for r, A, K, U in zip(runs, tab["a"], tab["k"], use):
        m = np.sum((A[:, None, U] != K[None, :, U]) != r["got"][None, None, U], axis=2)
        (a1, k1), _ = _centre(m, g)
        out[f"adv_a_{r['tag']}"] = float(a1 / r["fck"])
        out[f"adv_k_{r['tag']}"] = float(k1 / r["fck"])
    lat = np.concatenate([r["lat"] for r in runs])
    # read advances in seconds, on each run's clock; the model takes their mean
    fck = np.array([r["fck"] for r in runs])
    for k in ("adv_a", "adv_c", "adv_k", "span_a", "span_c", "span_k"):
        if out[k] is not None:
            out[k] = float(out[k] * np.mean(1 / fck))
    out.update(latency=float(np.mean(lat)), latency_max=float(np.max(lat)),
               latency_min=float(np.min(lat)), misses=misses, decisions=n_all,
               ok=bool(misses <= SEL_MAX_MISS * n_all),
               lead=float(np.mean([r["lead"] for r in runs])), cpu=cpu)
    # each run's misses at the fitted read times, on the model's own rule
    for r in runs:
        th = r["fck"] * (r["e"] - r["lead"])
        pred = np.array([cdr.select_next(rule, s_, *cdr.comparisons(
            th_ - out["adv_a"] * r["fck"], th_ - (out["adv_c"] or 0.0) * r["fck"],
            th_ - out["adv_k"] * r["fck"], s_)) for th_, s_ in zip(th, r["sel"])])
        out[f"misses_{r['tag']}"] = int(np.sum(pred != r["got"]))
    return out


def selector_figures(s):
    """Print the selector fit's figures."""
    spice.fig("sel_adv_a_ps", s["adv_a"] * 1e12)
    spice.fig("sel_adv_k_ps", s["adv_k"] * 1e12)
    if s["adv_c"] is not None:
        spice.fig("sel_adv_c_ps", s["adv_c"] * 1e12)
    spice.fig("sel_adv_span_ps", max(v for k, v in s.items()
                                     if k.startswith("span_") and v is not None) * 1e12)
    spice.fig("sel_fit_misses", s["misses"])
    spice.fig("sel_fit_miss_pct", 100.0 * s["misses"] / s["decisions"])
    for k, v in s.items():
        if k.startswith("misses_"):
            spice.fig(f"sel_fit_{k}", v)
    spice.fig("sel_fit_decisions", s["decisions"])
    for k, v in s.items():
        if k.startswith(("adv_a_", "adv_k_")):
            spice.fig(f"sel_{k}_ps", v * 1e12)
    spice.fig("sel_fit_latency_ps", s["latency"] * 1e12)
    spice.fig("sel_fit_latency_max_ps", s["latency_max"] * 1e12)
    spice.fig("sel_fit_latency_min_ps", s["latency_min"] * 1e12)
    spice.fig("sel_fit_clk_path_ps", s["lead"] * 1e12)
    spice.fig("cpu_selector_fit_s", s["cpu"])

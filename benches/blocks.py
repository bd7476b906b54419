"""Bench `blocks`: the channel, far-end source, rx_term's start-up, vcm_det's window, and the
loop model's inputs (pump, detector, selector, ring curve) and figures at signoff's corner.

    python3 -m benches.blocks
"""
import os
import sys

import numpy as np

from benches import loopfit, signals, sources, spice
from model import cdr
from model import channel as chmodel

CHANNEL = spice.ROOT / "channel" / "stripline.sp"


# ---------------------------------------------------------------- blocks
def blocks(rd, c):
    cpu = 0.0
    # channel: loss and far-end crosstalk at 4 GHz
    d = spice.write_deck(rd, "channel_ac", spice.deck_text("blocks", "channel_ac", CHANNEL=CHANNEL), c, cells=False)
    f, _, dc = spice.run(rd, d)
    cpu += dc
    spice.fig("channel_loss_db", f.get("channel_loss_db"))
    spice.fig("fext_db", f.get("fext_db"))

    # channel pulse against the model's S21 (inverse FFT), same source waveform
    d = spice.write_deck(rd, "channel_pulse", spice.deck_text("blocks", "channel_pulse", CHANNEL=CHANNEL), c, cells=False)
    _, _, dc = spice.run(rd, d)
    cpu += dc
    w = spice.read_wrdata(rd / "pulse.dat")
    t, vrx, vsrc = w["time"], w["vrx"], w["vsrc"]
    dt = t[1] - t[0]
    n = len(t)
    nfft = 1 << int(np.ceil(np.log2(1.3 * n)))
    vs = np.zeros(nfft)
    vs[:n] = vsrc
    vm = chmodel.pulse(vs, dt)[:n]
    peak = np.max(np.abs(vm))
    err = np.max(np.abs(vrx - vm)) / peak * 100
    spice.fig("pulse_peak_mv", peak * 1e3)
    spice.fig("pulse_error_pct", err)

    # far-end source into a matched load
    nb = 160
    src = rd / "tx_source.inc"
    src.write_text(sources.spice_source("victim", "svp", "svn", nb))
    tstop = sources.IDLE + (nb + 2) * sources.UI
    d = spice.write_deck(rd, "tx", spice.deck_text("blocks", "tx", SOURCE=src, TSTOP=f"{tstop:.4e}"), c, cells=False)
    _, _, dc = spice.run(rd, d)
    cpu += dc
    w = spice.read_wrdata(rd / "tx.dat")
    swing, rise = tx_figures(w["time"], w["vtx"], sources.bits_for("victim", nb))
    spice.fig("tx_swing_mvppd", swing * 1e3)
    spice.fig("tx_rise_ps", rise * 1e12)

    # second review, case 1: power-up with discharged coupling capacitors; rx_term's
    # driver must hold vcm while cal_en = 1 (deck rx_term_startup)
    d = spice.write_deck(rd, "rx_term_startup", spice.deck_text("blocks", "rx_term_startup"), c)
    f, _, dc = spice.run(rd, d)
    cpu += dc
    spice.fig("vcm_err_mv", f.get("vcm_err_mv"))
    spice.fig("vcm_at_1us_v", f.get("vcm_at_1us_v"))

    # second review, case 1: vcm_det, the in-range flag that holds calibration and
    # retries (deck vcm_window: vcm swept across the window, both ways)
    d = spice.write_deck(rd, "vcm_window", spice.deck_text("blocks", "vcm_window"), c)
    f, _, dc = spice.run(rd, d)
    cpu += dc
    for k in ("vcm_ok_lo_mv", "vcm_ok_hi_mv", "vcm_ok_lo_down_mv", "vcm_ok_hi_down_mv",
              "vcm_window_mv"):
        spice.fig(k, f.get(k))

    # the loop model: its inputs measured here, then capture range and lock time
    cpu += loop_model(rd, c)
    return cpu


def tx_figures(t, v, bits):
    """Settled levels at the ends of runs of four or more equal bits; 20-80 % time of
    every edge that has two settled bits on each side."""
    ui, t0 = sources.UI, sources.IDLE
    hi, lo = [], []
    run = 1
    for i in range(1, len(bits)):
        run = run + 1 if bits[i] == bits[i - 1] else 1
        end_next = i + 1 == len(bits) or bits[i + 1] != bits[i]
        if run >= 4 and end_next:
            te = t0 + (i + 1) * ui
            sel = (t > te - 45e-12) & (t < te - 30e-12)   # before the next ramp starts
            (hi if bits[i] else lo).append(np.mean(v[sel]))
    if not hi or not lo:
        raise spice.Unmeasured("tx: no settled runs")
    vh, vl = np.mean(hi), np.mean(lo)
    swing = vh - vl
    rises = []
    for i in range(2, len(bits) - 2):
        if bits[i - 2] == bits[i - 1] == 0 and bits[i] == bits[i + 1] == 1:
            te = t0 + i * ui
            sel = (t > te - 60e-12) & (t < te + 60e-12)
            ts, vs = t[sel], v[sel]
            x20 = vl + 0.2 * swing
            x80 = vl + 0.8 * swing
            t20 = np.interp(x20, vs, ts)
            t80 = np.interp(x80, vs, ts)
            rises.append(t80 - t20)
    if not rises:
        raise spice.Unmeasured("tx: no clean rising edge")
    return swing, float(np.mean(rises))



# ---------------------------------------------------------------- loop model
# The loop model's inputs, measured at this corner (Architecture, "Model"), biased from
# bias_gen with rx_lane's own values. Each deck is short; the ring's points share one
# transient (band and vctrl stepped by PWL, each held just long enough).
RING_HOLD0 = 1.0e-9         # first point: the ring starts from its .ic
RING_SKIP = 0.15e-9         # after each step (the ring settles within a half period: tt,
                            # 20 ps ramps, half periods equal from the first one on)
RING_HALVES = 3.5           # then ~3.5 half periods of the point's expected frequency
RING_DV = (-0.03, 0.0, 0.03)      # vctrl - vhold on band 10000 (Kvco), and the window's
                                  # ends vlo and vhi (from the pump's deck)
RING_BANDS = (17, 24, 31, 15, 8, 0)               # at vctrl = vhold
RING_SWING = 0.30
# The holds are planned for 4 GHz at band 10000 less 10 %, 3 % a code (ring_plan_f). A
# short first run (ring_plan) measures the two points that run slowest against that plan,
# band 10000 at vlo and band 00000 at vhold, with holds sized for RING_PLAN_FLOOR; where
# either runs below RING_PLAN_MARGIN x its plan, the whole plan is lowered by that ratio
# (the crossed corners, where the ring runs slower).
RING_PLAN_FLOOR = 1.0e9     # the plan run's holds: 3.5 half periods at 1 GHz
RING_PLAN_TMAX = 4e-12      # the plan run's largest step (4 ps reads up to ~1 % low; the
                            # curve itself is read at 1 ps)
RING_PLAN_MARGIN = 0.9      # 3.5 x 0.9 = 3.15 half periods: >= 3 crossings in a hold
SEL_RULE = "late45"         # the rule cps_sel implements (model/cdr.py, SEL_RULES)
UI = 125e-12


def ring_points(vdd, vlo, vhi):
    pts = [(16, vlo)] + [(16, vdd / 2 + dv) for dv in RING_DV] + [(16, vhi)]
    pts += [(b, vdd / 2) for b in RING_BANDS]
    return pts


def ring_plan_f(b, k=1.0):
    """The frequency that sizes band b's hold: 3 % a band code from 4 GHz at band 10000,
    less 10 %, times k (ring_plan)."""
    return k * 4e9 * 1.03 ** (b - 16) / 1.1


def ring_schedule(pts, plan):
    """Start of each point's hold and its end: long enough for 3.5 half periods after
    RING_SKIP at plan(band), a frequency below the point's; the first hold at least
    RING_HOLD0 (the ring starts from its .ic)."""
    starts = [0.0]
    t = max(RING_HOLD0, RING_SKIP + RING_HALVES / (2 * plan(pts[0][0])))
    ends = []
    for i, (b, v) in enumerate(pts):
        if i:
            starts.append(t)
            t += RING_SKIP + RING_HALVES / (2 * plan(b))
        ends.append(t)
    return starts, ends


def _pwl(name, node, values, starts):
    """PWL source holding values[i] from starts[i] (20 ps ramps)."""
    words = [f"0 {values[0]:.4f}"]
    for i in range(1, len(values)):
        words.append(f"{starts[i]:.4e} {values[i - 1]:.4f} {starts[i] + 20e-12:.4e} {values[i]:.4f}")
    lines = [f"{name} {node} 0 pwl("]
    for i in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def measure_ring(rd, c, pump):
    """f(band, vctrl) with the lane's loads: {(band, vctrl): Hz}. The plan run first
    (RING_PLAN_MARGIN), then the 11 points on the plan it leaves."""
    vdd = c["vdd"]
    pre = [(16, pump["vlo"]), (0, vdd / 2)]
    f, _, cpu = ring_run(rd, c, pre, lambda b: RING_PLAN_FLOOR, "ring_plan", RING_PLAN_TMAX)
    k = min(1.0, min(f[p] / (RING_PLAN_MARGIN * ring_plan_f(p[0])) for p in pre))
    print(f"blocks: ring_plan {cpu:.1f} CPU-s; band 10000 at vlo {f[pre[0]] / 1e9:.3f} GHz, "
          f"band 00000 at vhold {f[pre[1]] / 1e9:.3f} GHz: plan x {k:.3f}",
          file=sys.stderr, flush=True)
    out, settle, dc = ring_run(rd, c, ring_points(vdd, pump["vlo"], pump["vhi"]),
                               lambda b: ring_plan_f(b, k), "ring_curve")
    spice.fig("ring_settle_pct", settle)
    return out, cpu + dc


def ring_run(rd, c, pts, plan, name, tmax=1e-12):
    """One transient of deck common/ring_curve over pts (gear), holds sized by plan(band),
    largest step tmax: ({(band, vctrl): Hz}, largest settling in %, CPU-s)."""
    vdd = c["vdd"]
    starts, ends = ring_schedule(pts, plan)
    pwl = [_pwl("Vvc", "vctrl", [p[1] for p in pts], starts)]
    for k in range(5):
        pwl.append(_pwl(f"Vb{k}", f"b{k}", [vdd if (p[0] >> k) & 1 else 0.0 for p in pts], starts))
    ic = []
    for k, s in enumerate(["s1", "s2", "s3", "s4"]):
        a = RING_SWING * np.cos(np.pi / 4 * k)
        ic.append(f"v(xring.{s}p)={vdd - RING_SWING / 2 + a / 2:.3f} "
                  f"v(xring.{s}n)={vdd - RING_SWING / 2 - a / 2:.3f}")
    body = spice.deck_text("common", "ring_curve", STIMULUS="\n".join(pwl), IC=" ".join(ic),
                           SOLVER="method=gear", TSTOP=f"{ends[-1]:.4e}",
                           TMAX=f"{tmax * 1e12:g}p", DAT=f"{name}.dat", SAVE="vi v(vctrl)")
    d = spice.write_deck(rd, name, body, c, parents=["ring"])
    w, cpu = spice.run_wave(rd, d, f"{name}.dat")
    t, vi = w["time"], w["vi"]
    tc = signals.crossings(t, vi)
    out, settle = {}, 0.0
    for p, t0, t1 in zip(pts, starts, ends):
        x = tc[(tc > t0 + RING_SKIP) & (tc < t1)]
        if len(x) < 3:
            raise spice.Unmeasured(f"{name}: band {p[0]} vctrl {p[1]:.3f}: {len(x)} "
                                   f"crossings in its hold (stalled, or slower than planned)")
        f = (len(x) - 1) / (x[-1] - x[0]) / 2
        # settling: the window's first half period against its last
        hp = np.diff(x)
        settle = max(settle, abs(hp[0] / hp[-1] - 1) * 100)
        out[p] = f
    return out, settle, cpu


def measure_pump(rd, c, lp):
    """Icp, up/down balance and the compliance window around vhold = vdd/2."""
    win, cpu = signals.pump_window(rd, c, lp["cp_n"])
    return dict(icp=win["icp"], iup=win["iup"], vlo=win["vlo"], vhi=win["vhi"],
                updn_pct=(win["iup"] / (2 * win["icp"]) - 1) * 100), cpu


EYE_HALF_UI = 0.225         # the model's eye: half the Specification's eye_width limit
                            # (0.45 UI), the narrowest eye the lane may have
LOCK_SEEDS = ((1, 0.0), (2, +300.0), (3, -300.0))   # (seed, far end in ppm): lock_time


def loop_model(rd, c):
    """Measure the loop's inputs at this corner, then the model's figures."""
    lp = signals.rx_lane_params()
    cpu = 0.0
    pump, dc = measure_pump(rd, c, lp)
    cpu += dc
    det = loopfit.detector(rd, c, int(lp["cp_n"]))
    cpu += det["cpu"]
    loopfit.detector_figures(det)
    loopfit.write_table(rd / "detector_table.txt", det)
    sel = loopfit.selector_fit(rd, c, SEL_RULE)
    cpu += sel["cpu"]
    loopfit.selector_figures(sel)
    if not sel["ok"]:
        # the model would run on a selector that its rule does not describe: its figures
        # (capture range, lock time) are not made, and their rows fail as not measured
        print(f"blocks: the selector's decisions do not follow rule '{SEL_RULE}' "
              f"(sel_fit_miss_pct above the row sel_fit's 12 %): no model figures",
              file=sys.stderr, flush=True)
        return cpu
    ring, dc = measure_ring(rd, c, pump)
    cpu += dc
    run = f"blocks bench at {c['name']}, {os.environ.get('SIGNOFF_DIR', rd)}"
    p = cdr.from_measurements(c["name"], ring, c["vdd"], pump, det, sel, lp, c["rscale"],
                              c["cscale"], EYE_HALF_UI, run, rule=SEL_RULE, bleed=det["ibleed"])
    b0 = cdr.start_band(p)
    spice.fig("ring_f_b10000_ghz", p.f(16, p.vhold) / 1e9)
    spice.fig("ring_step_pct", (p.f(17, p.vhold) / p.f(16, p.vhold) - 1) * 100)
    spice.fig("ring_fine_lo_pct", (p.f(16, p.vlo) / p.f(16, p.vhold) - 1) * 100)
    spice.fig("ring_fine_hi_pct", (p.f(16, p.vhi) / p.f(16, p.vhold) - 1) * 100)
    spice.fig("start_band", b0)
    spice.fig("kvco_ghz_per_v", p.kvco / 1e9)
    spice.fig("icp_ua", p.icp * 1e6)
    spice.fig("pump_updn_pct", pump["updn_pct"])
    spice.fig("vctrl_lo_v", p.vlo)
    spice.fig("vctrl_hi_v", p.vhi)
    spice.fig("vhold_v", p.vhold)
    spice.fig("kpd_ua_per_ps", p.kpd * 1e-12 * 1e6)
    spice.fig("pd_lock_ps", p.pd_offset * 1e12)
    spice.fig("pd_wrap_lo_ps", (det["wrap_lo"] + 0.0) * 1e12)
    spice.fig("pd_wrap_hi_ps", p.pd_wrap * 1e12)
    spice.fig("pd_latch_lead_ps", p.pd_lead * 1e12)
    spice.fig("sel_latency_ps", p.sel_latency * 1e12)
    spice.fig("sel_latency_max_ps", sel["latency_max"] * 1e12)
    spice.fig("clk_path_ps", sel["lead"] * 1e12)
    fn, zeta = p.loop()
    spice.fig("loop_fn_mhz", fn / 1e6)
    spice.fig("loop_damping", zeta)
    # the values measured here, for model/params_gen.py (the cocotb tests' table)
    (rd / "loop_params.txt").write_text(repr(p) + "\n")
    # capture range (Specification, Part 2): both signs, the smaller
    cap = cdr.capture_detail(p)
    spice.fig("capture_pos_pct", cap["+"][0] * 100)
    spice.fig("capture_neg_pct", cap["-"][0] * 100)
    spice.fig("capture_range_pct", 100 * min(cap["+"][0], cap["-"][0]))
    # lock time: reset release to the first error-free word, worst of the seeds
    worst = 0.0
    for seed, ppm in LOCK_SEEDS:
        tl = cdr.lock_time(p, seed=seed, data_ppm=ppm)
        if not np.isfinite(tl):
            raise spice.Unmeasured(f"lock_time: seed {seed} at {ppm:+.0f} ppm never reached TRACK")
        spice.fig(f"lock_time_us_seed{seed}", tl * 1e6)
        worst = max(worst, tl)
    spice.fig("lock_time_us", worst * 1e6)
    # A stale ring-jitter measurement leaves the jitter rows without a figure (they fail),
    # while the loop's own figures above stand.
    try:
        cpu += jitter_tolerance(rd, c, p)
    except RingJitterStale as e:
        print(f"blocks: jitter tolerance not measured: {e}", file=sys.stderr, flush=True)
    return cpu


class RingJitterStale(spice.Unmeasured):
    """model/ring_jitter.py's run for this corner is not of this lock's band or vctrl."""


# ---------------------------------------------------------------- jitter tolerance
# model/jtol.py on this corner's LoopParams, its random jitter measured here (Specification,
# Part 2, rows jtol_hf, rj_stated, ber_bits): the front end's noise and AC response (deck
# front_noise), the ring at lock (deck ring_noise), the pulse at the latch inputs from the
# channel model and that response.
JTOL_AMPS = tuple(round(0.10 + 0.05 * i, 2) for i in range(15))   # SJ, UIpp: 0.10 .. 0.80
# at the Specification's narrowest eye (0.45 UI; row jtol_narrow): up to
# 0.45 UIpp, so that a decision at the eye's centre (~0.35 UIpp) is still bracketed
JTOL_LIMIT_AMPS = tuple(round(0.05 + 0.025 * i, 3) for i in range(17))   # 0.05 .. 0.45
JTOL_CHAINS = 1000          # chains a point, each counting JTOL_BITS after jtol.WARM
JTOL_BITS = 1000            # so 1e6 counted bits a point (row ber_bits)
HOLD_AMP = 0.55             # UIpp: the scalar loop against the chains, errors counted
                            # and no cycle slip at any corner (ff slips from 0.6)
HOLD_PHASES = 10            # runs of 2000 counted bits each (2e4 bits)
PULSE_DT = 1e-12
RING_MEAS_DV = 0.01         # V: the ring's jitter run within this of the lock's vctrl
                            # (~2 % of frequency at Kvco ~8 GHz/V)
RING_TSTOP = 3e-9           # the ring's transient; read over its last RING_READ
RING_READ = 1.5e-9


def front_end(rd, c):
    """Deck front_noise: output noise (V rms) and H(f), source to latch inputs."""
    d = spice.write_deck(rd, "front_noise", spice.deck_text("blocks", "front_noise"), c,
                         parents=["ctle"])
    f, _, cpu = spice.run(rd, d)
    if "front_onoise_v" not in f:
        raise spice.Unmeasured("front_noise: no output noise")
    w = spice.read_wrdata(rd / "front_ac.dat")
    return f["front_onoise_v"], f.get("front_inoise_v"), w["frequency"], w["hre"] + 1j * w["him"], cpu


def latch_pulses(fa, ha):
    """One bit of the far-end source (open circuit 0.9 Vppd, the sources' linear ramps) at
    the latch inputs: the channel model's far end into 100 ohm, as a Thevenin source of
    twice that behind the line, times H; victim and far-end crosstalk."""
    n = 8192
    t = np.arange(n) * PULSE_DT
    a, r = 2 * sources.SWING_PPD, sources.RAMP
    vs = np.interp(t, [0, 1e-9, 1e-9 + r, 1e-9 + UI, 1e-9 + UI + r], [0, 0, a, a, 0])
    fr = np.fft.rfftfreq(n, PULSE_DT)
    h = np.interp(fr, fa, ha.real) + 1j * np.interp(fr, fa, ha.imag)
    h[fr > fa[-1]] = 0
    out = []
    for which in ((1, 0), (1, 2)):
        p = chmodel.pulse(vs, PULSE_DT, which=which)
        out.append(np.fft.irfft(np.fft.rfft(p) * 2 * h, n))
    return out


def eye_half(pv, px):
    """The eye's half width at 0 V (UI) from the pulses: PRBS7's crossings about their mean
    (ISI), each moved by the crosstalk's peak distortion over its slope (FEXT)."""
    from model import jtol
    dev, slope = jtol.crossings(pv, PULSE_DT)
    n_ui = int(round(UI / PULSE_DT))
    xt = 0.5 * max(np.sum(np.abs(px[j::n_ui])) for j in range(n_ui))
    zone = float(np.max(np.abs(dev) + xt / slope))
    return 0.5 - zone / UI, float(dev.max() - dev.min()), xt


def ring_at_lock(rd, c, p, band, vctrl):
    """Deck ring_noise: the cells' current a stage, the differential slew at stage 1's
    crossings and its largest, and the frequency."""
    vdd = c["vdd"]
    ic = []
    for k, s in enumerate(["s1", "s2", "s3", "s4"]):
        a = RING_SWING * np.cos(np.pi / 4 * k)
        ic.append(f"v({s}p)={vdd - RING_SWING / 2 + a / 2:.3f} v({s}n)={vdd - RING_SWING / 2 - a / 2:.3f}")
    bands = "\n".join(f"Vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0.0:.4f}" for k in range(5))
    body = spice.deck_text("blocks", "ring_noise", VCTRL=f"{vctrl:.5f}", BANDS=bands,
                           IC=" ".join(ic), TSTOP=f"{RING_TSTOP:.4e}")
    d = spice.write_deck(rd, "ring_noise", body, c)
    _, _, cpu = spice.run(rd, d)
    w = spice.read_wrdata(rd / "ring_noise.dat")
    t, v, i = w["time"], w["vs1"], w["icell"]
    tc = signals.crossings(t, v)
    tc = tc[tc > RING_TSTOP - RING_READ]
    if len(tc) < 5:
        raise spice.Unmeasured(f"ring_noise: {len(tc)} crossings (stalled)")
    f0 = (len(tc) - 1) / (tc[-1] - tc[0]) / 2
    sel = (t >= tc[0]) & (t <= tc[-1])
    dv = np.gradient(v, t)
    sr = np.abs(np.interp(tc, t, dv))
    return dict(f0=f0, i_stage=float(np.mean(np.abs(i[sel]))) / 4, sr_cross=float(np.mean(sr)),
                sr_max=float(np.max(np.abs(dv[sel])))), cpu


def jitter_tolerance(rd, c, p):
    from dataclasses import replace
    from model import jtol
    cpu = 0.0
    band, vlock, xs = jtol.lock_point(p)
    fbw = jtol.loop_bandwidth(p)
    fsj = jtol.SJ_PER_BW * fbw
    spice.fig("loop_bw_mhz", fbw / 1e6)
    spice.fig("sj_freq_mhz", fsj / 1e6)
    # the stepped loop's jitter transfer at f_bw (the linear loop's 0.707) and at the SJ
    spice.fig("loop_h_at_bw", jtol.transfer(p, fbw))
    spice.fig("loop_h_at_sj", jtol.transfer(p, fsj))
    spice.fig("jtol_vctrl_lock_v", vlock)
    # random jitter: source, ring, input noise over the eye's slope
    von, vin, fa, ha, dc = front_end(rd, c)
    cpu += dc
    pv, px = latch_pulses(fa, ha)
    dev, slope = jtol.crossings(pv, PULSE_DT)
    rj_noise = jtol.noise_rj(von, slope)
    ring, dc = ring_at_lock(rd, c, p, band, vlock)
    cpu += dc
    # the ring's term from its measured jitter (model/ring_jitter.py): the
    # corner must be there, measured at this lock's band, or the estimate stops
    try:
        kappa2, meas = jtol.ring_kappa2(c["name"])
    except KeyError as e:
        raise spice.Unmeasured(f"rj_ring: {e}") from e
    if meas["band"] != band:
        raise RingJitterStale(f"rj_ring: model/ring_jitter.py's {c['name']} run is of band "
                               f"{meas['band']}, the loop locks on band {band}: measure it again")
    if abs(meas["vctrl"] - vlock) > RING_MEAS_DV:
        raise RingJitterStale(f"rj_ring: model/ring_jitter.py's {c['name']} run is at vctrl "
                               f"{meas['vctrl']:.4f} V, the lock at {vlock:.4f} V: measure it again")
    print(f"blocks: ring jitter from {meas['run']}", flush=True)
    rj_ring = jtol.ring_rj(p, kappa2)
    rj = float(np.sqrt(jtol.SOURCE_RJ ** 2 + rj_ring ** 2 + rj_noise ** 2))
    spice.fig("front_noise_mv", von * 1e3)
    spice.fig("latch_pulse_peak_mv", 0.5 * np.max(pv) * 1e3)
    spice.fig("eye_slope_mv_per_ps", float(np.mean(slope)) * 1e-9)
    spice.fig("ring_lock_ghz", ring["f0"] / 1e9)
    spice.fig("ring_stage_ma", ring["i_stage"] * 1e3)
    spice.fig("ring_slew_mv_per_ps", ring["sr_cross"] * 1e-9)
    spice.fig("ring_meas_vctrl_v", meas["vctrl"])
    spice.fig("ring_meas_f0_ghz", meas["f0_ghz"])
    spice.fig("ring_period_jitter_fs", meas["period_rms_fs"])
    spice.fig("ring_kappa_fs_per_rtns", np.sqrt(kappa2 * 1e-9) * 1e15)
    # the free-running ring's accumulated jitter over the loop's time constant 1 / (zeta wn),
    # read from the run's sigma(N) and from kappa
    fn, zeta = p.loop()
    tau = 1.0 / (zeta * 2 * np.pi * fn)
    ns = np.array(sorted(meas["sigma_fs"]), float)
    sg = np.array([meas["sigma_fs"][int(n)] for n in ns])
    n_tau = tau * meas["f0_ghz"] * 1e9
    spice.fig("ring_loop_tau_ns", tau * 1e9)
    spice.fig("ring_sigma_tau_fs", float(np.exp(np.interp(np.log(n_tau), np.log(ns), np.log(sg)))))
    spice.fig("ring_kappa_sigma_tau_fs", np.sqrt(kappa2 * tau) * 1e15)
    spice.fig("rj_source_ps", jtol.SOURCE_RJ * 1e12)
    spice.fig("rj_ring_ps", rj_ring * 1e12)
    spice.fig("rj_noise_ps", rj_noise * 1e12)
    spice.fig("rj_rms_ps", rj * 1e12)
    # the eye at the latch inputs (ISI and the far-end aggressor's peak distortion)
    eh, isi_pp, xt = eye_half(pv, px)
    spice.fig("jtol_isi_pp_ps", isi_pp * 1e12)
    spice.fig("jtol_fext_mv", xt * 1e3)
    spice.fig("jtol_eye_ui", 2 * eh)
    pe = replace(p, eye_half_ui=eh)
    # the chains held to cdr.py's scalar loop at one point (2e4 bits)
    ph = np.linspace(0, 2 * np.pi, HOLD_PHASES, endpoint=False)
    s = jtol.scalar_point(pe, HOLD_AMP, fsj, ph)
    v = jtol.vector_point(pe, HOLD_AMP, fsj, ph)
    spice.fig("hold_scalar_errors", s["errors"])
    spice.fig("hold_vector_errors", v["errors"])
    spice.fig("hold_scalar_track_rms_ps", s["track_rms"] * 1e12)
    spice.fig("hold_vector_track_rms_ps", v["track_rms"] * 1e12)
    spice.fig("hold_bits", min(s["bits"], v["bits"]))
    spice.fig("hold_vector_slipped", v["slipped"])
    # the sweep: 1e6 counted bits a point, BER extrapolated with rj
    pts = jtol.sweep(pe, JTOL_AMPS, fsj, rj, n_chain=JTOL_CHAINS, n_count=JTOL_BITS)
    lim = jtol.sweep(p, JTOL_LIMIT_AMPS, fsj, rj, n_chain=JTOL_CHAINS, n_count=JTOL_BITS, seed=2)
    jtol.write_points(rd / "jtol_points.txt", pts, dict(
        corner=c["name"], run=p.run, rj_ps=rj * 1e12, sj_mhz=fsj / 1e6, eye_ui=2 * eh,
        limit_eye_ui=2 * p.eye_half_ui), lim)
    for d in pts:
        print(f"jtol point: {d['amp']:.2f} UIpp, {d['bits']} bits, {d['errors']} errors "
              f"(predicted {d['pred_errors']:.1f}), {d['slipped']} chains slipped, BER at rj "
              f"{d['ber']:.3e}, smallest margin "
              f"{d['margin_min'] * 1e12:.2f} ps, tracking {d['track_mean'] * 1e12:.2f} "
              f"+- {d['track_rms'] * 1e12:.2f} ps", flush=True)
    # the extrapolation's check: at the largest amplitude with counted errors and no slip,
    # the counted errors against those the same sum predicts at the chains' own RJ
    chk = [d for d in pts if d["errors"] > 0 and d["slipped"] == 0]
    if not chk:
        raise spice.Unmeasured("jtol: no point with counted errors and no slip")
    spice.fig("jtol_check_amp_uipp", chk[-1]["amp"])
    spice.fig("jtol_check_errors", chk[-1]["errors"])
    spice.fig("jtol_check_predicted_errors", chk[-1]["pred_errors"])
    spice.fig("jtol_track_mean_ps", pts[0]["track_mean"] * 1e12)
    spice.fig("bits_counted", min(d["bits"] for d in pts + lim))
    # jitter tolerance at the Specification's narrowest eye (row jtol_narrow;
    # jtol_limit_eye_uipp is its earlier name, printed beside it): no figure unless the
    # sweep brackets 1e-12, so the row fails rather than reads a guess
    a_lim = jtol.tolerance(lim)
    if a_lim is None:
        print("blocks: the narrow eye's sweep does not bracket 1e-12 (no jtol_narrow_uipp)",
              file=sys.stderr, flush=True)
    else:
        spice.fig("jtol_narrow_uipp", a_lim)
        spice.fig("jtol_limit_eye_uipp", a_lim)
    spice.fig("jtol_hf_uipp", jtol.tolerance(pts))
    return cpu


if __name__ == "__main__":
    sys.exit(spice.bench_main("blocks", blocks))

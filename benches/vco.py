"""Bench `vco`: the ring's frequency over band codes and the pump's compliance window, and its
start-up from rest, at signoff's corner.

    python3 -m benches.vco
"""
import re
import sys

import numpy as np

from benches import signals, spice

# ---------------------------------------------------------------- integration
# Largest step 4 ps, trapezoidal rule (decks' comments: the comparison against 1 ps).
TMAX = 4e-12

# ---------------------------------------------------------------- sweep schedule
# Each point is held for a settling time, then a window of WINDOW_HALVES half periods at
# the planned frequency (f_plan, below every corner's), in which the zero crossings of the
# four stages' differential outputs give the half period.
# After a band code step the ring settles slowly: each switched band cell kicks nb_vco,
# whose decoupling in bias_gen recovers in ~0.5 ns, and at the top codes the swing settles
# at the pace of the ring's small excess gain; the skips below leave each point settled.
RAMP = 20e-12               # band and vctrl edges
SWEEP_FIRST = 0.8e-9        # the first point: the ring starts from its .ic at full swing
SKIP_BAND0 = 0.4e-9         # after a band code step (and vctrl from vhi down to vlo):
SKIP_BAND_BIT = 0.1e-9      #   0.4 ns + 0.1 ns for each bit that changes (more band cells
                            #   switched, a larger kick on nb_vco)
SKIP_VCTRL = 0.25e-9        # after a vctrl step (the tune pair and the swing settle),
SKIP_VCTRL_TOP = 0.35e-9    #   plus this from band code 11100 up (the smallest excess gain)
TOP_CODE = 0b11100
WINDOW_HALVES = 1.5         # the window: 1.5 planned half periods, in which the four
SWEEP_MIN_HALVES = 2        #   stages' zero crossings (45 degrees apart) give at least
                            #   this many whole half periods (same stage, crossing to
                            #   crossing; all four stages have the ring's half period)
F_PLAN0 = {0: 1.8e9, 1: 2.1e9, 2: 2.35e9}   # band 00000 at vlo, vdd/2, vhi
F_PLAN_CODE = 1.025                          # a band code step
RING_IC_SWING = 0.25        # .ic of the first point: each side's swing, 45 degrees a stage
# The plan is checked against the ring first: band 00000 at vlo, vdd/2 and vhi in a short
# transient whose windows are sized for PLAN_FLOOR. A level whose measured frequency is
# below PLAN_MARGIN x its F_PLAN0 gets the measured frequency / PLAN_MARGIN as its plan
# (every band code of that level scales with it); otherwise its plan stays F_PLAN0. The
# locked corners' slowest (ff at 0 C: 2.00 / 2.38 / 2.71 GHz) lie 11-15 % above F_PLAN0,
# so there the schedule is the one above. At X3 (ff transistors, R and C +15 %) band 00000
# ran at 1.35 GHz at vlo, 25 % below F_PLAN0, and the fixed plan stopped the bench.
PLAN_FLOOR = 0.8e9          # the plan run's windows: 1.5 half periods at 0.8 GHz
PLAN_MARGIN = 1.05


# ---------------------------------------------------------------- start-up
KICK = 1e-3                 # Specification: a 1 mV kick
FRACTION = 0.8              # Specification: 80 % of the final swing
START_BANDS = (0b00000, 0b10000, 0b11111)
START_VCTRL = ("0", "vhold", "vdd")
START_CHUNK = 0.3e-9        # settledness is judged on chunks of this length (each
                            #   holds a peak of |v(s1p) - v(s1n)|: half periods <= 0.26 ns)
START_FIRST = 2 * START_CHUNK
START_WINDOW = 15e-9        # the longest a case may run (>= 12 ns)
START_SETTLED = 0.01        # last chunk's peak within 1 % of the chunk before
START_FLOOR = 0.02          # and above 20 mV


# ---------------------------------------------------------------- ring sweep
def sweep_points():
    """(band, level) in sweep order, level 0 = vlo, 1 = vdd/2, 2 = vhi: each band code at
    vlo, vdd/2, vhi, then the next code at vlo. The slow settling after a band step (bias
    line and band cells) is paid once a band, at its vlo point; the vdd/2 and vhi points
    follow vctrl steps upward, always in the same direction, so what remains of a step's
    settling has the same sign at every band and cancels in the ratios of neighbouring
    bands (band_step_pct, overlap_pct)."""
    return [(b, lv) for b in range(32) for lv in (0, 1, 2)]


def f_plan(b, lv, scale=(1.0, 1.0, 1.0)):
    """A frequency below every corner's at this point: it sizes the windows only. A window of WINDOW_HALVES planned half periods holds at least two whole
    half periods while the point runs at f_plan or faster; a point slower than that may
    fail the bench (too few half periods), and stderr names the slowest point against
    the plan."""
    return F_PLAN0[lv] * scale[lv] * F_PLAN_CODE ** b


def plan_scale(pre):
    """Each level's factor on F_PLAN0 from the plan run's band 00000 (see PLAN_MARGIN)."""
    return tuple(min(1.0, pre[(0, lv)][0] / (PLAN_MARGIN * F_PLAN0[lv])) for lv in (0, 1, 2))


def skip_after(prev, b, lv):
    if prev is None:
        return SWEEP_FIRST
    if prev[0] != b:
        return SKIP_BAND0 + SKIP_BAND_BIT * bin(prev[0] ^ b).count("1")
    return SKIP_VCTRL + (SKIP_VCTRL_TOP if b >= TOP_CODE else 0.0)


def schedule(pts, plan):
    """Start of each point's hold, start of its measured window, end of its hold; plan(b, lv)
    is the frequency that sizes a point's window."""
    starts, reads, ends, t, prev = [], [], [], 0.0, None
    for b, lv in pts:
        skip = skip_after(prev, b, lv)
        prev = (b, lv)
        starts.append(t)
        reads.append(t + skip)
        t += skip + WINDOW_HALVES / (2 * plan(b, lv))
        ends.append(t)
    return starts, reads, ends


def _pwl(name, node, values, starts, tend):
    """A B source: a piecewise-linear function of time that holds values[i] from
    starts[i] with RAMP edges. A function and not a PWL source, so that the edges set no
    breakpoints: with PWL sources the sweep stopped at the same band step (45.2 ns) at tt
    and at ss, 'Timestep too small' at a step of 5e-24 s, and with xmu = 0.49 or 100 ohm in
    series too. The function extrapolates its last segment, so it ends on a flat one past
    the run (without it the band lines ran away after their last edge)."""
    words = [f"0, {values[0]:.4f}"]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            words.append(f"{starts[i]:.5e}, {values[i - 1]:.4f}, "
                         f"{starts[i] + RAMP:.5e}, {values[i]:.4f}")
    words.append(f"{tend:.5e}, {values[-1]:.4f}")
    lines = [f"{name} {node} 0 V = pwl(time,"]
    for i in range(0, len(words), 4):
        lines.append("+ " + ", ".join(words[i:i + 4]) + ("," if i + 4 < len(words) else ")"))
    return "\n".join(lines)


def measure_sweep(rd, c, vlo, vhi, pts, plan, name="ring_sweep"):
    """{(band, level): (Hz, differential peak V, drift, f / plan)} over the points pts, each
    window sized by plan(b, lv); deck vco/ring_sweep, run as NAME."""
    vdd = c["vdd"]
    level = {0: vlo, 1: vdd / 2, 2: vhi}
    starts, reads, ends = schedule(pts, plan)
    tend = ends[-1] + 1e-9
    src = [_pwl("Bvc", "vctrl", [level[p[1]] for p in pts], starts, tend)]
    for k in range(5):
        src.append(_pwl(f"Bb{k}", f"b{k}", [vdd if (p[0] >> k) & 1 else 0.0 for p in pts],
                        starts, tend))
    ic = []
    for k in range(4):
        a = RING_IC_SWING * np.cos(np.pi / 4 * k)
        cm = vdd - RING_IC_SWING / 2
        ic.append(f"v(xring.s{k + 1}p)={cm + a / 2:.4f} v(xring.s{k + 1}n)={cm - a / 2:.4f}")
    body = spice.deck_text("vco", "ring_sweep", SRC="\n".join(src), IC=" ".join(ic),
                           TSTOP=f"{ends[-1]:.5e}", TMAX=f"{TMAX * 1e12:g}p", NPTS=len(pts),
                           DAT=f"{name}.dat")
    d = spice.write_deck(rd, name, body, c, parents=["ring"])
    w, cpu = spice.run_wave(rd, d, f"{name}.dat")
    t = w["time"]
    if t[-1] < ends[-1] * (1 - 1e-6):
        raise spice.SimError(f"{name} stopped at {t[-1]:.4e} s of {ends[-1]:.4e} s")
    vd = [w[f"v{k}"] for k in range(1, 5)]
    tc = [signals.crossings(t, v) for v in vd]
    out = {}
    for p, t0, t1 in zip(pts, reads, ends):
        halves = []          # (midpoint, length) of every whole half period in the window
        for x in tc:
            x = x[(x > t0) & (x < t1)]
            halves += [((a + b) / 2, b - a) for a, b in zip(x[:-1], x[1:])]
        if len(halves) < SWEEP_MIN_HALVES:
            raise spice.Unmeasured(f"{name}: band {p[0]:05b} at vctrl {level[p[1]]:.3f} V: "
                                   f"{len(halves)} half periods in its window (stalled, or "
                                   f"slower than planned)")
        halves.sort()
        hp = np.array([h[1] for h in halves])
        m = (t >= t0) & (t <= t1)
        out[p] = (1 / (2 * float(np.mean(hp))),
                  float(np.max(np.abs(vd[0][m]))),
                  abs(hp[-1] / hp[0] - 1),
                  1 / (2 * float(np.mean(hp))) / plan(*p))
    return out, cpu


# ---------------------------------------------------------------- start-up
def start_cases(vdd):
    lv = {"0": 0.0, "vhold": vdd / 2, "vdd": vdd}
    return [(b, name, lv[name]) for b in START_BANDS for name in START_VCTRL]


def start_control(cases):
    """The control text. For each band code its operating point at vctrl = vhold (the
    balanced state: every stage's two sides equal) gives each stage's common level; then
    for each of its cases a transient from that level on both sides of every stage, stage
    1's sides KICK apart, run in chunks until the swing has settled (at vctrl = 0 and vdd
    the balanced level is within a few mV of vhold's, so one operating point a band serves
    its three cases)."""
    out = []
    bands = sorted({b for b, _, _ in cases})
    vhold = [vc for _, name, vc in cases if name == "vhold"][0]
    for b in bands:
        bits = "\n".join(f"alterparam b{i}={(b >> i) & 1}" for i in range(5))
        out.append(f"""* ==== band {b:05b}: its balanced state at vctrl = vhold
{bits}
alterparam vc={vhold:.4f}
reset
op
let cm1 = (v(xring.s1p)+v(xring.s1n))/2
let cm2 = (v(xring.s2p)+v(xring.s2n))/2
let cm3 = (v(xring.s3p)+v(xring.s3n))/2
let cm4 = (v(xring.s4p)+v(xring.s4n))/2
let asym = abs(v(xring.s1p)-v(xring.s1n))
let asym = asym + abs(v(xring.s2p)-v(xring.s2n))
let asym = asym + abs(v(xring.s3p)-v(xring.s3n))
let asym = asym + abs(v(xring.s4p)-v(xring.s4n))
echo "rest{b}: $&cm1 $&cm2 $&cm3 $&cm4 $&asym"
alterparam v1=$&cm1
alterparam v2=$&cm2
alterparam v3=$&cm3
alterparam v4=$&cm4
""")
        for k, (bb, name, vc) in enumerate(cases):
            if bb != b:
                continue
            out.append(f"""* ---- case {k}: band {b:05b}, vctrl = {name}
alterparam vc={vc:.4f}
reset
let tn = {START_FIRST:.4e}
stop when time > $&tn
tran 1p {START_WINDOW:.4e} 0 {TMAX * 1e12:g}p
let done = 0
while done = 0
  let n = length(time)
  let tl = time[n-1]
  if tl > {START_WINDOW - 2 * TMAX:.4e}
    let done = 1
  else
    let avd = abs(v(xring.s1p)-v(xring.s1n))
    let ta = tl - {START_CHUNK:.4e}
    let tb = tl - {2 * START_CHUNK:.4e}
    meas tran pa max avd from=$&ta to=$&tl
    meas tran pb max avd from=$&tb to=$&ta
    if pa > {START_FLOOR} & abs(pa-pb) < {START_SETTLED}*pa
      let done = 1
    else
      let tn = tl + {START_CHUNK:.4e}
      delete all
      stop when time > $&tn
      resume
    end
  end
end
delete all
let vd = v(xring.s1p)-v(xring.s1n)
wrdata start_{k}.dat vd
""")
    return "\n".join(out)


def measure_start(rd, c):
    """[(band, vctrl name, seconds to 80 %, final peak V, settled)] for the nine cases."""
    cases = start_cases(c["vdd"])
    for k in range(len(cases)):
        (rd / f"start_{k}.dat").unlink(missing_ok=True)
    body = spice.deck_text("vco", "ring_start", KICK=f"{KICK * 1e3:g}m", CASES=start_control(cases),
                           CHUNK=f"{START_CHUNK * 1e9:g} ns", SETTLED=f"{START_SETTLED:.0%}",
                           FLOOR=START_FLOOR, WINDOW=f"{START_WINDOW * 1e9:g} ns")
    d = spice.write_deck(rd, "ring_start", body, c, parents=["ring"])
    _, log, cpu = spice.run(rd, d)
    rest = dict(re.findall(r"^rest(\d+):\s*(.*)$", log, re.M))
    res = []
    for k, (b, name, vc) in enumerate(cases):
        if str(b) not in rest:
            raise spice.Unmeasured(f"ring_start band {b:05b}: no operating point reported")
        asym = float(rest[str(b)].split()[-1])
        if not asym < 1e-6:
            raise spice.Unmeasured(f"ring_start: band {b:05b}: the operating point at vhold is "
                                   f"not balanced (sum of |p - n| = {asym:.3g} V)")
        f = rd / f"start_{k}.dat"
        if not f.exists():
            raise spice.Unmeasured(f"ring_start: band {b:05b}, vctrl {name}: no waveform written")
        w = spice.read_wrdata(f)
        t, vd = w["time"], w["vd"]
        if abs(vd[0] - KICK) > 0.05 * KICK:
            raise spice.Unmeasured(f"ring_start: band {b:05b}, vctrl {name}: started from "
                                   f"{vd[0] * 1e3:.3f} mV, not the kick")
        settled = t[-1] < START_WINDOW - 2 * TMAX
        a = np.abs(vd)
        peak = float(np.max(a[t >= t[-1] - START_CHUNK]))
        j = np.nonzero(a >= FRACTION * peak)[0]
        if peak < START_FLOOR or len(j) == 0 or j[0] == 0:
            res.append((b, name, None, peak, False))
            continue
        i = j[0]
        lvl = FRACTION * peak
        t80 = t[i - 1] + (lvl - a[i - 1]) * (t[i] - t[i - 1]) / (a[i] - a[i - 1])
        res.append((b, name, float(t80), peak, settled))
    return res, cpu


# ---------------------------------------------------------------- bench
def body(rd, c):
    cpu = 0.0
    ncp = int(signals.rx_lane_params()["cp_n"])
    win, cp = signals.pump_window(rd, c, ncp, inside=True)
    vlo, vhi = win["vlo"], win["vhi"]
    cpu += cp
    print(f"vco: pump window {vlo:.3f} .. {vhi:.3f} V at cp_n = {ncp} ({cp:.1f} CPU-s)",
          file=sys.stderr)

    pre, cp = measure_sweep(rd, c, vlo, vhi, [(0, lv) for lv in (0, 1, 2)],
                            lambda b, lv: PLAN_FLOOR, name="ring_plan")
    cpu += cp
    scale = plan_scale(pre)
    print(f"vco: ring_plan {cp:.1f} CPU-s; band 00000 at "
          f"{' / '.join(f'{pre[(0, lv)][0] / 1e9:.3f}' for lv in (0, 1, 2))} GHz, plan x "
          f"{' / '.join(f'{k:.3f}' for k in scale)} (vlo / vdd/2 / vhi)", file=sys.stderr)

    pts, cp = measure_sweep(rd, c, vlo, vhi, sweep_points(),
                            lambda b, lv: f_plan(b, lv, scale))
    cpu += cp
    slow = min(pts, key=lambda p: pts[p][3])
    print(f"vco: ring_sweep {cp:.1f} CPU-s; slowest point against the schedule's plan: band "
          f"{slow[0]:05b} level {slow[1]} at {pts[slow][3]:.3f} x f_plan", file=sys.stderr)
    print("vco: band    f(vlo)   f(vdd/2)  f(vhi)  GHz   smallest swing V", file=sys.stderr)
    for b in range(32):
        f = [pts[(b, lv)][0] / 1e9 for lv in (0, 1, 2)]
        sw = min(pts[(b, lv)][1] for lv in (0, 1, 2))
        print(f"vco: {b:05b}  {f[0]:7.4f}  {f[1]:7.4f}  {f[2]:7.4f}        {sw:.4f}", file=sys.stderr)
    fs = np.array([v[0] for v in pts.values()])
    steps = [pts[(b + 1, 1)][0] / pts[(b, 1)][0] - 1 for b in range(31)]
    overlaps = [pts[(b, 2)][0] / pts[(b + 1, 0)][0] - 1 for b in range(31)]
    if min(steps) <= 0:
        k = int(np.argmin(steps))
        print(f"vco: band {k + 1:05b} is not faster than {k:05b} at vdd/2", file=sys.stderr)

    res, cp = measure_start(rd, c)
    cpu += cp
    print(f"vco: ring_start {cp:.1f} CPU-s", file=sys.stderr)
    worst, bound = 0.0, False
    for b, name, t80, peak, settled in res:
        if t80 is None or not settled:
            bound = True
            print(f"vco: start band {b:05b} vctrl {name}: not settled within "
                  f"{START_WINDOW * 1e9:g} ns (last peak {peak * 1e3:.1f} mV); start_ns below "
                  f"is the window's length, a lower bound only", file=sys.stderr)
            worst = max(worst, START_WINDOW)
        else:
            print(f"vco: start band {b:05b} vctrl {name}: {t80 * 1e9:.3f} ns to 80 % of "
                  f"{peak * 1e3:.1f} mV", file=sys.stderr)
            worst = max(worst, t80)

    spice.fig("vlo_v", vlo, "{:.4f}")
    spice.fig("vhi_v", vhi, "{:.4f}")
    spice.fig("fmin_ghz", float(fs.min()) / 1e9)
    spice.fig("fmax_ghz", float(fs.max()) / 1e9)
    spice.fig("band_step_pct", max(steps) * 100)
    spice.fig("overlap_pct", min(overlaps) * 100)
    spice.fig("ring_swing_v", min(v[1] for v in pts.values()), "{:.4f}")
    spice.fig("ring_settle_pct", max(v[2] for v in pts.values()) * 100, "{:.3f}")
    spice.fig("start_ns", worst * 1e9)
    if bound:
        print("vco: start_ns is a lower bound (a case did not settle in its window)",
              file=sys.stderr)
    return cpu


if __name__ == "__main__":
    sys.exit(spice.bench_main("vco", body))

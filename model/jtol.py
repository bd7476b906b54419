"""Jitter tolerance of ara-lock's clock recovery: cdr.py's loop stepped for many chains at once.

Errors are counted at SJ of ten times the loop bandwidth and extrapolated to 1e-12 with the
stated random jitter (source, ring, front-end noise over the eye's slope).
"""
import math

import numpy as np
from scipy.special import erfc, erfcinv, log_ndtr

from model import cdr

UI = cdr.UI
Q_1E12 = math.sqrt(2) * erfcinv(2e-12)      # 7.03
SJ_PER_BW = 10                # SJ at ten times the loop bandwidth (Specification, Part 2)
WARM = 400                    # ckrec edges before counting (50 ns)
NB = 16                       # data edges held per chain (ring buffer)
SOURCE_RJ = 0.5e-12           # far end (benches/sources.py, RJ_RMS)


def qfunc(x):
    return 0.5 * erfc(x / math.sqrt(2))


# ---------------------------------------------------------------- loop
def jitter_transfer(p, f):
    """|H(j 2 pi f)| of the linearised loop (C2 included)."""
    s = 2j * np.pi * np.asarray(f, float)
    ct = p.c1 + p.c2
    tau = p.r * p.c1 * p.c2 / ct
    z = (1 + s * p.r * p.c1) / (s * ct * (1 + s * tau))
    g = p.kpd * (p.kvco / cdr.F_TARGET) * z / s
    return np.abs(g / (1 + g))


def loop_bandwidth(p):
    """-3 dB frequency of the jitter transfer, Hz (the highest crossing of 1/sqrt 2)."""
    f = np.logspace(5, 10, 5001)
    h = jitter_transfer(p, f)
    above = np.nonzero(h >= 1 / math.sqrt(2))[0]
    if not len(above) or above[-1] == len(f) - 1:
        raise ValueError(f"{p.corner}: no -3 dB point of the jitter transfer below 10 GHz")
    i = above[-1]
    lf = np.interp(1 / math.sqrt(2), [h[i + 1], h[i]], [np.log(f[i + 1]), np.log(f[i])])
    return float(np.exp(lf))


def lock_point(p):
    """(band, vctrl, x*): the band the search picks, vctrl at which it runs at 4 GHz, and
    the data edge's phase at which the detector's table nets zero."""
    from scipy.optimize import brentq
    band = cdr.start_band(p)
    fn = lambda v: p.f(band, v) - cdr.F_TARGET
    if fn(p.vlo) * fn(p.vhi) > 0:
        raise ValueError(f"{p.corner}: band {band} does not reach 4 GHz within the window")
    vc = brentq(fn, p.vlo, p.vhi, xtol=1e-7)
    x, i = np.array(p.pd_x), np.array(p.pd_i)
    s = np.nonzero((i[:-1] > 0) & (i[1:] <= 0))[0]
    if not len(s):
        raise ValueError(f"{p.corner}: the detector's table has no zero")
    j = s[np.argmin(np.abs(x[s]))]
    xs = x[j] + (x[j + 1] - x[j]) * i[j] / (i[j] - i[j + 1])
    return band, float(vc), float(xs)


# ---------------------------------------------------------------- random jitter
def ring_kappa2(corner):
    """The ring's measured kappa^2 (s) at this corner (model/ring_jitter.py) and the run it
    comes from; a corner the file lacks stops the estimate (no stated fallback)."""
    from model import ring_jitter
    if corner not in ring_jitter.MEASURED:
        raise KeyError(f"model/ring_jitter.py has no measured ring jitter at corner '{corner}'")
    m = ring_jitter.MEASURED[corner]
    if m["corner"] != corner:
        raise KeyError(f"model/ring_jitter.py's entry '{corner}' is of corner '{m['corner']}'")
    return m["kappa2"], m


def ring_rj(p, kappa2):
    """The ring's jitter after the loop, s rms: sigma^2 = kappa^2 / (4 zeta wn)."""
    fn, zeta = p.loop()
    wn = 2 * math.pi * fn
    return math.sqrt(kappa2 / (4 * zeta * wn))


def prbs7(n, state=0x7F):
    """PRBS7 bits as cdr.Lane draws them (x^7 + x^6 + 1)."""
    out = np.empty(n, np.int8)
    s = state
    for k in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 127
        out[k] = b
    return out


def crossings(pulse, dt, ui=UI):
    """PRBS7's zero crossings in the periodic waveform built from one bit's pulse (NRZ,
    +-1/2 of the pulse's source level), one 127-bit period after a settled one: each
    crossing's time about their mean, modulo UI, and |dv/dt| there."""
    n_ui = int(round(ui / dt))
    bits = prbs7(127 * 3)
    sym = 2.0 * bits - 1.0
    v = np.zeros(len(sym) * n_ui + len(pulse))
    for k, s in enumerate(sym):
        v[k * n_ui:k * n_ui + len(pulse)] += 0.5 * s * pulse
    w = v[127 * n_ui:254 * n_ui]
    d = np.gradient(w, dt)
    i = np.nonzero(np.sign(w[:-1]) != np.sign(w[1:]))[0]
    if len(i) < 20:
        raise ValueError("the pulse at the latch inputs gives no PRBS7 crossings")
    fr = w[i] / (w[i] - w[i + 1])
    tc = np.mod((i + fr) * dt, ui)
    tc = np.where(tc - np.median(tc) > ui / 2, tc - ui, tc)
    tc = np.where(np.median(tc) - tc > ui / 2, tc + ui, tc)
    return tc - tc.mean(), np.abs(d[i] + fr * (d[i + 1] - d[i]))


def noise_rj(sigma_v, slopes):
    """Output noise over the eye's slope, rms over the crossings, s."""
    return float(math.sqrt(np.mean((sigma_v / slopes) ** 2)))


# ---------------------------------------------------------------- the stepper
class Chains:
    """Many copies of the loop (cdr.Lane with selection off, the filter free, lock start),
    one a row. amp: SJ peak-to-peak in UI a chain; phase: SJ phase; state: PRBS7 seeds."""

    def __init__(self, p, amp, f_sj, phase, state, seed, rj=None):
        self.p = p
        n = self.n = len(amp)
        self.rng = np.random.default_rng(seed)
        self.rj = p.rj if rj is None else rj
        band, vc, xs = lock_point(p)
        self.band, self.v_lock, self.x_lock = band, vc, xs
        self.ct = p.c1 + p.c2
        self.tau = p.r * p.c1 * p.c2 / self.ct
        self.lead = p.pd_lead
        self.zone = (0.5 - p.eye_half_ui) * UI
        self.pd_x = np.array(p.pd_x)
        self.pd_q = UI * np.array(p.pd_i)
        # fine-tune table as cdr.Lane keeps it (256 steps over the window)
        gn = 256
        self.gv = np.array([p.vlo + i * (p.vhi - p.vlo) / gn for i in range(gn + 1)])
        self.g = np.array([p.tune_ratio(v) for v in self.gv])
        self.fb = p.f_band(band)
        # loop state at lock
        self.t = np.zeros(n)
        self.m = 0
        self.vavg = np.full(n, vc)
        self.u = np.zeros(n)
        self.vctrl = np.full(n, vc)
        self.t_ck = np.full(n, np.nan)
        self.ref_open = np.zeros(n, bool)
        # data: edge k starts bit k; the ring buffer holds edges G - NB .. G - 1
        self.a = np.asarray(amp, float) / 2 * UI
        self.w = 2 * math.pi * f_sj * UI
        self.phi = np.asarray(phase, float)
        self.t0 = xs - UI / 2
        self.lfsr = np.asarray(state, np.int64) & 127
        self.E = np.zeros((n, NB))
        self.D = np.zeros((n, NB))
        self.B = np.zeros((n, NB), np.int8)
        self.G = np.zeros(n, np.int64)
        self.rows = np.arange(n)
        all_ = np.ones(n, bool)
        for _ in range(3):                       # bits 0, 1, 2
            self._gen(all_)
        self.L = np.ones(n, np.int64)            # first edge at or after t (e_next)
        self.J = np.ones(n, np.int64)            # next edge not yet decided
        self.kk = None                           # the bit each sample is meant for
        self.slip = np.zeros(n, bool)

    def _gen(self, mask):
        r = self.rows[mask]
        s = self.lfsr[r]
        b = ((s >> 6) ^ (s >> 5)) & 1
        self.lfsr[r] = ((s << 1) | b) & 127
        k = self.G[r]
        d = self.t0 + k * UI + self.a[r] * np.sin(self.w * k + self.phi[r])
        j = k % NB
        self.D[r, j] = d
        self.E[r, j] = d + self.rj * self.rng.standard_normal(len(r))
        self.B[r, j] = b
        self.G[r] += 1

    def _at(self, arr, k):
        return arr[self.rows, k % NB]

    def _charge(self, q, mask=None):
        """cdr.Lane's loop filter, for all chains at once."""
        if mask is not None:
            q = np.where(mask, q, 0.0)
        self.vavg += q / self.ct
        self.u += q / self.p.c2
        self._clamp()

    def _clamp(self):
        p = self.p
        vc = self.vavg + self.u * p.c1 / self.ct
        out = (vc > p.vhi) | (vc < p.vlo)
        if out.any():
            v1 = self.vavg - self.u * p.c2 / self.ct
            vcc = np.clip(vc, p.vlo, p.vhi)
            v1c = np.clip(v1, p.vlo, p.vhi)
            self.vavg = np.where(out, (p.c1 * v1c + p.c2 * vcc) / self.ct, self.vavg)
            self.u = np.where(out, vcc - v1c, self.u)
            vc = np.where(out, vcc, vc)
        self.vctrl = vc

    def _quarter(self):
        """One quarter period of the ring; at an I edge, the detector and the latches."""
        f = self.fb * np.interp(self.vctrl, self.gv, self.g)
        dt = 0.25 / f
        t_end = self.t + dt
        for _ in range(8):                       # data edges before the quarter's end
            mv = self._at(self.E, self.L) < t_end
            if not mv.any():
                break
            self.L += mv
            need = self.G < self.L + 2
            if need.any():
                self._gen(need)
        else:
            raise RuntimeError("jtol: more data edges in a quarter than the ring buffer follows")
        self.u *= np.exp(-dt / self.tau)
        self._clamp()
        self.t = t_end
        self.m += 1
        if self.m & 1:
            return None
        return self._ck_edge()

    def _ck_edge(self):
        p, t = self.p, self.t
        # detector: REF since the last edge, then the transitions decided now
        has_ck = ~np.isnan(self.t_ck)
        self._charge(-p.icp * (t - self.t_ck - UI), self.ref_open & has_ck)
        pend = np.zeros(self.n, bool)
        e_p = np.zeros(self.n)
        for _ in range(NB // 2):
            dec = (self.J < self.L) & (self._at(self.E, self.J) < t - self.lead)
            if not dec.any():
                break
            e = self._at(self.E, self.J)
            tr = dec & (self._at(self.B, self.J) != self._at(self.B, self.J - 1))
            pair = tr & pend
            self._charge(p.iup * (e - e_p), pair)
            e_p = np.where(tr & ~pend, e, e_p)
            pend = pend ^ tr
            self.J += dec
        else:
            raise RuntimeError("jtol: more transitions at one edge than the ring buffer follows")
        x = e_p - (t - UI / 2)
        q = np.interp(x, self.pd_x, self.pd_q)
        q += np.where((x < p.pd_pin) & has_ck, p.iup * (t - self.t_ck - UI), 0.0)
        self._charge(q, pend)
        self.ref_open = pend
        self.t_ck = t.copy()
        # the latches, deciding at ts (cdr.Lane._ck_edge)
        ts = t - self.lead
        c = self.L - 1
        e_cur, e_nxt = self._at(self.E, c), self._at(self.E, self.L)
        b_prv, b_cur, b_nxt = self._at(self.B, c - 1), self._at(self.B, c), self._at(self.B, self.L)
        after = e_cur > ts
        d1, d2 = ts - e_cur, e_nxt - ts
        coin_zone = np.where(after, (b_cur != b_prv) & (e_cur - ts < self.zone),
                             np.where(d1 <= d2, (b_prv != b_cur) & (d1 < self.zone),
                                      (b_nxt != b_cur) & (d2 < self.zone)))
        s = np.where(after, b_prv, b_cur)
        out = np.where(coin_zone, self.rng.integers(0, 2, self.n), s)
        if self.kk is None:
            if np.any(after):
                raise RuntimeError("jtol: a chain did not start at lock")
            self.kk = c.copy()
        else:
            self.kk += 1
        # a chain whose sample left its bit (a cycle slip) counts an error at every
        # sample from then on (its bits no longer line up with the meant ones)
        k = np.clip(self.kk, self.G - NB + 1, self.G - 2)
        b = self._at(self.B, k)
        dl, dr = self._at(self.D, k), self._at(self.D, k + 1)
        te = ts - (dl + dr) / 2
        self.slip |= (k != self.kk) | (np.abs(te) > UI / 2)
        trl = self._at(self.B, k - 1) != b
        trr = self._at(self.B, k + 1) != b
        ml = np.where(trl, ts - dl - self.zone, np.inf)
        mr = np.where(trr, dr - ts - self.zone, np.inf)
        ml = np.where(self.slip, -np.inf, ml)
        mr = np.where(self.slip, np.inf, mr)
        self.ts = ts
        return (out != b) | self.slip, ml, mr, te

    def run(self, n_warm, n_count, sigmas):
        """Step n_warm + n_count ckrec edges; over the counted ones a chain's errors, its
        BER sums for each sigma, its smallest margin and its tracking error's sums."""
        n = self.n
        err = np.zeros(n, np.int64)
        ber = np.zeros((len(sigmas), n))
        mmin = np.full(n, np.inf)
        s0 = np.zeros(n)
        s1 = np.zeros(n)
        s2 = np.zeros(n)
        done = 0
        while done < n_warm + n_count:
            r = self._quarter()
            if r is None:
                continue
            done += 1
            if done <= n_warm:
                continue
            e, ml, mr, te = r
            err += e
            for i, sg in enumerate(sigmas):
                ber[i] += qfunc(ml / sg) + qfunc(mr / sg)
            mmin = np.minimum(mmin, np.minimum(ml, mr))
            ok = ~self.slip
            s0 += ok
            s1 += np.where(ok, te, 0.0)
            s2 += np.where(ok, te * te, 0.0)
        return dict(err=err, ber=ber, mmin=mmin, s0=s0, s1=s1, s2=s2, n=n_count,
                    slip=self.slip.copy())


def sweep(p, amps, f_sj, sigma, n_chain=1000, n_count=1000, seed=1, n_warm=WARM):
    """The loop at each SJ amplitude (UIpp), n_chain x n_count counted bits a point, all
    points as one array of chains. Returns per amplitude: counted errors, the extrapolated
    BER at sigma and at the chains' own RJ (with the coin's 1/2: the counted errors'
    prediction), the smallest margin, the tracking error's mean and rms."""
    amps = np.asarray(amps, float)
    rng = np.random.default_rng(seed)
    amp = np.repeat(amps, n_chain)
    ph = rng.uniform(0, 2 * math.pi, len(amp))
    st = rng.integers(1, 128, len(amp))
    ch = Chains(p, amp, f_sj, ph, st, seed=seed + 1)
    r = ch.run(n_warm, n_count, (sigma, max(p.rj, 1e-15)))
    out = []
    for i, a in enumerate(amps):
        sl = slice(i * n_chain, (i + 1) * n_chain)
        nb = n_chain * n_count
        n_ok = max(r["s0"][sl].sum(), 1)
        mean = r["s1"][sl].sum() / n_ok
        out.append(dict(amp=float(a), bits=nb, errors=int(r["err"][sl].sum()),
                        ber=float(min(r["ber"][0][sl].sum() / nb, 1.0)),
                        pred_errors=float(0.5 * r["ber"][1][sl].sum()),
                        margin_min=float(r["mmin"][sl].min()),
                        slipped=int(r["slip"][sl].sum()),
                        track_mean=float(mean),
                        track_rms=float(math.sqrt(max(r["s2"][sl].sum() / n_ok - mean ** 2, 0)))))
    return out


def transfer(p, f, amp=0.02, n_chain=8, n_count=4000, seed=5):
    """|H| of the stepped loop at f: small SJ (amp UIpp), no RJ; each chain's sampling
    instants, less a straight line, fitted to the SJ's sine and cosine at the meant bits."""
    ph = np.linspace(0, 2 * math.pi, n_chain, endpoint=False)
    ch = Chains(p, np.full(n_chain, amp), f, ph, np.full(n_chain, 0x7F), seed, rj=0.0)
    ts, kk = [], []
    done = 0
    while done < WARM + n_count:
        if ch._quarter() is None:
            continue
        done += 1
        if done > WARM:
            ts.append(ch.ts.copy())
            kk.append(ch.kk.copy())
    if ch.slip.any():
        raise RuntimeError("jtol: a chain slipped while its transfer was measured")
    ts, kk = np.array(ts), np.array(kk)
    h = []
    for j in range(n_chain):
        arg = 2 * math.pi * f * kk[:, j] * UI + ph[j]
        a = np.column_stack([np.ones(len(arg)), kk[:, j], np.sin(arg), np.cos(arg)])
        c = np.linalg.lstsq(a, ts[:, j], rcond=None)[0]
        h.append(math.hypot(c[2], c[3]) / (amp / 2 * UI))
    return float(np.mean(h))


def tolerance(points, target=1e-12):
    """Amplitude at which the extrapolated BER reaches target: interpolation in Q^-1(BER)
    between the two amplitudes that bracket it (None if no point brackets it)."""
    qt = math.sqrt(2) * erfcinv(2 * target)
    pts = sorted(points, key=lambda d: d["amp"])
    qs = [math.sqrt(2) * erfcinv(2 * min(max(d["ber"], 1e-300), 0.5)) if d["ber"] > 0 else 40.0
          for d in pts]
    for (d0, q0), (d1, q1) in zip(zip(pts, qs), zip(pts[1:], qs[1:])):
        if q0 >= qt >= q1 and q0 > q1:
            return d0["amp"] + (d1["amp"] - d0["amp"]) * (q0 - qt) / (q0 - q1)
    return None


# ---------------------------------------------------------------- the scalar loop
def scalar_point(p, amp, f_sj, phases, n_warm=WARM, n_count=2000, seed=11):
    """cdr.Lane (scalar) at one SJ point, the same start at lock as Chains, one run a
    phase: counted errors against the meant bits and the tracking error's rms."""
    band, vc, xs = lock_point(p)
    t0 = xs - UI / 2
    lead = p.pd_lead
    bits = prbs7(n_warm + n_count + 64)
    err, n, s1, s2 = 0, 0, 0.0, 0.0
    for j, ph in enumerate(phases):
        lane = cdr.Lane(p, seed=seed + j, t_first=t0, sj=(amp / 2 * UI, f_sj, ph))
        lane.set_controls(band=band, cps_en=False, lf_hold=False, cal_en=False)
        lane.vavg, lane.u, lane.vctrl = vc, 0.0, vc
        d = lambda k: t0 + k * UI + amp / 2 * UI * math.sin(2 * math.pi * f_sj * k * UI + ph)
        k, done = None, 0
        while done < n_warm + n_count:
            r = lane._quarter()
            if r is None:
                continue
            ts = lane.t - lead
            if k is None:
                k = lane._k if lane.e_cur <= ts else lane._k - 1
            else:
                k += 1
            done += 1
            if done <= n_warm:
                continue
            err += int(r[1] != bits[k])
            te = ts - (d(k) + d(k + 1)) / 2
            s1 += te
            s2 += te * te
            n += 1
    mean = s1 / n
    return dict(bits=n, errors=err, track_rms=math.sqrt(s2 / n - mean * mean), track_mean=mean)


def vector_point(p, amp, f_sj, phases, n_warm=WARM, n_count=2000, seed=11):
    """Chains at the same point and phases as scalar_point (PRBS7 from cdr.Lane's state)."""
    ch = Chains(p, np.full(len(phases), amp), f_sj, phases, np.full(len(phases), 0x7F), seed)
    r = ch.run(n_warm, n_count, (max(p.rj, 1e-15),))
    nb = len(phases) * n_count
    n_ok = max(r["s0"].sum(), 1)
    mean = r["s1"].sum() / n_ok
    return dict(bits=nb, errors=int(r["err"].sum()), slipped=int(r["slip"].sum()),
                track_rms=math.sqrt(max(r["s2"].sum() / n_ok - mean * mean, 0)), track_mean=mean)


# ---------------------------------------------------------------- bathtub
def transition_density():
    """The fraction of PRBS7's bits that differ from the bit before: 64 / 127."""
    b = prbs7(127)
    return float(np.mean(b != np.roll(b, 1)))


def bathtub(x, sigma, eye_half_ui, ui=UI):
    """BER with no SJ at sampling instants x (s after the mean data crossing, 0 to UI):
    the sweep's extrapolation with the sampling instant held. The eye's closed zone
    z = (1/2 - eye_half_ui) UI about each crossing (ISI and crosstalk: the DJ), and an
    edge moved into it by the stated RJ counts an error, at either side of the UI:

        BER(x) = rho [ Q((x - z) / sigma) + Q((UI - x - z) / sigma) ],   rho = 64 / 127

    Returned as ln BER (the tails reach far below a double's range)."""
    z = (0.5 - eye_half_ui) * ui
    x = np.asarray(x, float)
    ln_q = lambda m: log_ndtr(-m / sigma)          # ln Q(m / sigma)
    return math.log(transition_density()) + np.logaddexp(ln_q(x - z), ln_q(ui - x - z))


def bathtub_opening(sigma, eye_half_ui, target=1e-12, ui=UI):
    """(x_left, x_right): the sampling instants where the bathtub crosses target; None if
    the centre does not reach it."""
    from scipy.optimize import brentq
    z = (0.5 - eye_half_ui) * ui
    f = lambda x: float(bathtub(x, sigma, eye_half_ui, ui)) - math.log(target)
    if f(ui / 2) >= 0:
        return None
    return brentq(f, z, ui / 2, xtol=1e-17), brentq(f, ui / 2, ui - z, xtol=1e-17)


def lock_instant(p):
    """Where the loop samples at lock, s after the data crossing: the detector nets zero
    with the crossing x* after the clock's UI/2 mark, and the latches decide pd_lead
    before the clock crosses, so x = UI/2 - x* - pd_lead (Chains' start at lock)."""
    _, _, xs = lock_point(p)
    return UI / 2 - xs - p.pd_lead


# ---------------------------------------------------------------- record and plot
def write_points(path, pts, head, limit_pts=()):
    """The sweep's points as text (the bench's run folder), for the plot."""
    lines = ["# " + " ".join(f"{k}={v}" for k, v in head.items()),
             "# eye amp_uipp bits errors pred_errors ber margin_min_ps track_mean_ps track_rms_ps"]
    for tag, rows in (("measured", pts), ("limit", limit_pts)):
        for d in rows:
            lines.append(f"{tag} {d['amp']:.4f} {d['bits']} {d['errors']} {d['pred_errors']:.4g} "
                         f"{d['ber']:.4e} {d['margin_min'] * 1e12:.3f} {d['track_mean'] * 1e12:.3f} "
                         f"{d['track_rms'] * 1e12:.3f}")
    path.write_text("\n".join(lines) + "\n")


def plot(points_file, png, run=""):
    """BER against SJ amplitude: the extrapolation at the stated RJ and the counted errors;
    run names the run that made the points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from pathlib import Path
    text = Path(points_file).read_text().splitlines()
    head = dict(w.split("=", 1) for w in text[0][2:].split(" ") if "=" in w)
    rows = [l.split() for l in text if l and not l.startswith("#")]
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    for tag, col, lab in (("measured", "tab:blue", f"eye {float(head['eye_ui']):.2f} UI (measured)"),
                          ("limit", "tab:orange", f"eye {float(head['limit_eye_ui']):.2f} UI (limit)")):
        r = [x for x in rows if x[0] == tag]
        if not r:
            continue
        a = np.array([float(x[1]) for x in r])
        b = np.array([float(x[5]) for x in r])
        e = np.array([float(x[3]) / float(x[2]) for x in r])
        ax.semilogy(a, np.clip(b, 1e-30, 1), "-o", ms=3, color=col, label=f"{lab}, RJ {float(head['rj_ps']):.2f} ps")
        ax.semilogy(a[e > 0], e[e > 0], "x", color=col, ms=5, label="counted (source RJ)")
    ax.axhline(1e-12, color="k", lw=0.6, ls=":")
    ax.axvline(0.25, color="r", lw=0.6, ls="--", label="limit 0.25 UIpp")
    ax.set_ylim(1e-30, 1)
    ax.set_xlabel(f"SJ amplitude (UIpp) at {float(head['sj_mhz']):.0f} MHz")
    ax.set_ylabel("BER")
    ax.legend(fontsize=6, loc="lower right")
    ax.set_title(f"{head['corner']}: jitter tolerance, 1e6 bits a point (model)", fontsize=9)
    if run:
        fig.text(0.01, 0.01, run, fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(png)


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="Plot a blocks run's jitter-tolerance points.")
    ap.add_argument("points", help="jtol_points.txt in a blocks bench's run folder")
    ap.add_argument("png")
    ap.add_argument("--run", default="", help="the run that made the points, printed on the plot")
    a = ap.parse_args()
    plot(a.points, a.png, a.run)

"""Phase-domain model of ara-lock's clock recovery (Architecture, "Model": cdr.py).

The loop is stepped at every quarter period of the ring, that is at each edge of I or Q,
with the quantities that the blocks bench measures at a corner (LoopParams):

ring      theta (cycles of I) grows at f(band, vctrl) (1 + ring_offset). Q is I a quarter
          period later. ckrec is I (sel = 0) or Q (sel = 1); its edges, at theta = k/2 (I)
          or k/2 + 1/4 (Q), are the sampling instants: rising -> L2 (odd bit), falling ->
          L1 (even bit). f(band, vctrl) = F(band) g(vctrl): F from the bands measured at
          vhold (log-linear between them: the bands are ratio-weighted), g the measured
          fine-tune curve of band 10000 over its value at vhold.
detector  the half-rate linear detector (Savoj-Razavi) with ideal latches:
              ERR(t) = data(t) xor s_last      from a data edge to the next ckrec edge
              REF(t) = s_last xor s_prev       one half period after each transition
          and the pump i = i_up ERR - i_dn REF, scaled to the measured detector:
              i_up = 2 Icp a,  a = kpd UI / (2 Icp rho)      rho = 64/127 (PRBS7)
              i_dn = Icp b,    b = a (1 + 4 x0 / T0)         T0 = 250 ps
          so that the mean current is kpd (t_err - T/4 - x0) for a transition t_err before
          the sampling edge: kpd at PRBS7's density, lock x0 behind the eye centre.
filter    R + C1 in series and C2 shunt on vctrl (rx_lane's values x rscale / cscale),
          exact for a constant current over each interval:
              Ct = C1 + C2,  tau = R C1 C2 / Ct,  u = vctrl - v(C1)
              d vavg / dt = i / Ct,   du / dt = i / C2 - u / tau
              vctrl = vavg + u C1 / Ct,   v(C1) = vavg - u C2 / Ct
          vctrl and C1 clamp to the pump's compliance window [vlo, vhi] (the pump gives no
          current beyond it); lf_hold ties both to vhold.
selector  with cps_en, at each data edge (either direction):
              x = (I > Q) xor (ckrec > 0)        (sinusoidal I and Q at that instant)
          the clock phase selection rule (Jalali et al., "An 8mW frequency detector for
          10Gb/s half-rate CDR using clock phase selection", CICC 2013, Section III), as
          cps_sel reads it: ckrec's sign sel_adv_ck and I and Q's order sel_adv_iq before
          the data edge, both against the latches' clock (the model's clock): cps_sel's
          comparators are slower than its data path, and it takes I and Q from the ring,
          ahead of the latches' clock by clk_mux and clk_buf.
          cksel takes x sel_latency later (cps_sel's measured delay); clk_mux takes cksel
          at each Q edge and swaps in the quarter period after it, in which I and Q agree,
          so a swap moves ckrec by a quarter period and never adds or drops an edge. From
          data edge to swap: sel_latency plus up to half a period.
data      PRBS7 (or PRBS31) at 8 Gb/s (1 + data_ppm 1e-6), random jitter rj on every edge.
          A latch gives the sent bit when its sampling instant lies more than
          (1/2 - eye_half_ui) UI from a transition; nearer, either bit at random. With
          cal_en the input is isolated and each latch decides the sign of its offsets
          less its trims, plus noise (model/calibration.py's convention: s = 1 moves the
          output negative). The ring's own jitter is not modelled.

Capture range (Specification, Part 2): the ring at its band's centre (the band the search
picks for 4 GHz, vctrl = vhold), selection on, data at 2 f_centre (1 + offset); locked is
the sequencer's rule, two consecutive 128-period windows each with a count of 640 +- 2 and
no cksel change, with the reference taken at the data rate / 80 (so that 640 means the
ring locked to the data), within 20 us, for each of three seeds. An offset beyond the
band's reach over the pump's window cannot lock; a run whose vctrl sits at a rail for
3 us has run away and stops. Lock time: reset release to the first word of the
error-free run that lasts to the end (TRACK + 2.56 us), the sequencer of
model/sequencer.py driving the lane.
"""
import math
import random
from collections import deque
from dataclasses import dataclass

import numpy as np

from model import calibration, sequencer

UI = 125e-12                 # 8 Gb/s
T0 = 2 * UI                  # the ring's period at 4 GHz
F_TARGET = 4.0e9
PRBS7_DENSITY = 64 / 127     # transitions a bit
PRBS_TAPS = {7: (7, 6), 31: (31, 28)}
CAPTURE_TIME = 20e-6         # Specification, Part 2, row capture_range
CAPTURE_MAX = 0.12           # the search's upper end of the offset
CAPTURE_RES = 0.001          # and its resolution
CAPTURE_SEEDS = (1, 2, 3)    # an offset counts as locked when it locks with every seed
RAIL_STOP = 3e-6             # a run whose vctrl stays at a rail this long has failed
# calibration's view of the latches (mV at the latch inputs): trim LSBs of the block
# table (Architecture: CTLE <= 3 mV at the pads, x ~0.85 of CTLE gain; latch <= 1.5 mV)
# and the noise that makes the 64-word vote a majority
TRIM_LSB_MV = {"ctle": 2.5, "odd": 1.5, "even": 1.5}
CAL_NOISE_MV = 1.0


@dataclass(frozen=True)
class LoopParams:
    """One corner's loop, as the blocks bench measured it (SI units)."""
    corner: str
    band_codes: tuple        # bands measured at vhold
    band_f: tuple            # their frequencies, Hz
    tune_band: int           # the band whose fine-tune curve was measured
    tune_v: tuple            # vctrl points, V
    tune_f: tuple            # frequencies, Hz
    vlo: float               # pump's compliance window, V
    vhi: float
    vhold: float             # where lf_hold parks vctrl (vco_tune's reference, vdd/2)
    kvco: float              # Hz/V at vhold on tune_band
    kpd: float               # A per s of timing error, PRBS7's transition density
    icp: float               # A
    r: float                 # ohm (x rscale)
    c1: float                # F (x cscale)
    c2: float                # F (x cscale)
    sel_latency: float       # s, data edge to cksel (cps_sel, worst measured)
    eye_half_ui: float       # UI
    pd_offset: float = 0.0   # s: the clock's lateness at which the pump nets zero
    sel_adv_ck: float = 0.0  # s: the rule reads ckrec's sign this long before the data edge
    sel_adv_iq: float = 0.0  # s: and I and Q's order this long before it
    rj: float = 0.5e-12      # s rms on every data edge (far end, Specification Part 2)
    run: str = ""            # the run that measured these values

    def f_band(self, band):
        """Frequency of a band at vhold: log-linear between the measured bands."""
        b = np.array(self.band_codes, float)
        o = np.argsort(b)
        lf = np.log(np.array(self.band_f)[o])
        b = b[o]
        if band <= b[0]:
            i = 0
        elif band >= b[-1]:
            i = len(b) - 2
        else:
            i = int(np.searchsorted(b, band) - 1)
        x = (band - b[i]) / (b[i + 1] - b[i])
        return float(np.exp(lf[i] + x * (lf[i + 1] - lf[i])))

    def tune_ratio(self, vctrl):
        """g(vctrl): the fine-tune curve over its value at vhold (flat beyond the points)."""
        return float(np.interp(vctrl, self.tune_v, self.tune_f) /
                     np.interp(self.vhold, self.tune_v, self.tune_f))

    def f(self, band, vctrl):
        """The ring's frequency at a band code and vctrl, Hz."""
        return self.f_band(band) * self.tune_ratio(vctrl)

    def loop(self):
        """Natural frequency (Hz) and damping of the linear type-2 loop at vhold."""
        kv = self.kvco / F_TARGET
        wn = math.sqrt(self.kpd * kv / self.c1)
        return wn / (2 * math.pi), self.r * self.c1 * wn / 2


def from_measurements(corner, ring, vdd, pump, pd, sel, lane, rscale, cscale,
                      eye_half_ui, run):
    """LoopParams from the blocks bench's measurements at one corner.
    ring {(band, vctrl): Hz}; pump {icp, vlo, vhi}; pd {kpd_alt (alternating data), x0};
    sel {worst, adv_ck, adv_iq}; lane: rx_lane's defaults {lf_r, lf_c1, lf_c2}."""
    vhold = vdd / 2
    mid = {b: f for (b, v), f in ring.items() if abs(v - vhold) < 1e-6}
    tune = sorted((v, f) for (b, v), f in ring.items() if b == 16)
    tv = np.array([p[0] for p in tune])
    tf = np.array([p[1] for p in tune])
    if np.any(np.diff(tf) <= 0):
        raise ValueError(f"{corner}: the ring's frequency does not rise with vctrl")
    # Kvco at vhold: the slope between the nearest points either side
    i = int(np.searchsorted(tv, vhold + 1e-6))
    kvco = (tf[i] - tf[i - 2]) / (tv[i] - tv[i - 2]) if i >= 2 and i < len(tv) else \
        float(np.gradient(tf, tv)[np.argmin(np.abs(tv - vhold))])
    return LoopParams(
        corner=corner, band_codes=tuple(int(b) for b in sorted(mid)),
        band_f=tuple(float(mid[b]) for b in sorted(mid)),
        tune_band=16, tune_v=tuple(float(v) for v in tv), tune_f=tuple(float(f) for f in tf),
        vlo=float(pump["vlo"]), vhi=float(pump["vhi"]), vhold=float(vhold), kvco=float(kvco),
        kpd=float(pd["kpd_alt"] * PRBS7_DENSITY), icp=float(pump["icp"]),
        r=float(lane["lf_r"] * rscale), c1=float(lane["lf_c1"] * cscale),
        c2=float(lane["lf_c2"] * cscale), sel_latency=float(sel["worst"]),
        eye_half_ui=float(eye_half_ui), pd_offset=float(pd["x0"]),
        sel_adv_ck=float(sel["adv_ck"]), sel_adv_iq=float(sel["adv_iq"]), run=run)


# The values the blocks bench measured at each corner, for the cocotb tests only (never
# for a signoff figure: the bench measures its own corner each run). Each row names the
# run that made it. r, c1 and c2 are rx_lane's defaults times the corner's rscale and
# cscale, not measurements: c1 is 13.5 pF since 2026-12-21 (27 pF in the named runs).
MEASURED = {
    # SIGNOFF_CORNER=<corner> python3 -m benches.blocks, by hand (its figures: capture range
    # 9.3 / 7.5 / 9.4 %, lock time 7.79 / 7.81 / 7.86 us at tt / ss / ff); cps_sel changed
    # between the runs (design review L2, in progress): ss read a later one than tt and ff
    "tt": LoopParams(
        corner="tt", band_codes=(0, 8, 15, 16, 17, 24, 31),
        band_f=(2.55978e+09, 3.22868e+09, 3.89731e+09, 4.00395e+09, 4.11274e+09, 4.90513e+09, 5.87086e+09),
        tune_band=16, tune_v=(0.2100, 0.3200, 0.3500, 0.3800, 0.4650),
        tune_f=(3.62851e+09, 3.76861e+09, 4.00395e+09, 4.26221e+09, 4.41235e+09),
        vlo=0.2100, vhi=0.4650, vhold=0.3500, kvco=8.22668e+09, kpd=196708,
        icp=2.38613e-05, r=700, c1=1.35e-11, c2=1e-12, sel_latency=9.5386e-11,
        eye_half_ui=0.225, pd_offset=-1.27904e-12, sel_adv_ck=6.46034e-12,
        sel_adv_iq=7.66226e-12,
        run="h6_model: python3 -m benches.blocks at tt, 2026-12-20 12:34, rx/ of the work tree then"),
    "ss": LoopParams(
        corner="ss", band_codes=(0, 8, 15, 16, 17, 24, 31),
        band_f=(2.75663e+09, 3.32155e+09, 3.8994e+09, 3.98647e+09, 4.07831e+09, 4.76844e+09, 5.62085e+09),
        tune_band=16, tune_v=(0.2150, 0.3025, 0.3325, 0.3625, 0.4250),
        tune_f=(3.68436e+09, 3.83378e+09, 3.98647e+09, 4.15672e+09, 4.32818e+09),
        vlo=0.2150, vhi=0.4250, vhold=0.3325, kvco=5.3824e+09, kpd=156945,
        icp=1.81792e-05, r=805, c1=1.5525e-11, c2=1.15e-12, sel_latency=1.38312e-10,
        eye_half_ui=0.225, pd_offset=-6.46304e-13, sel_adv_ck=1.51743e-11,
        sel_adv_iq=6.76082e-12,
        run="h6_model: python3 -m benches.blocks at ss, 2026-12-20 12:40, rx/ of the work tree then"),
    "ff": LoopParams(
        corner="ff", band_codes=(0, 8, 15, 16, 17, 24, 31),
        band_f=(2.38339e+09, 3.09479e+09, 3.80846e+09, 3.91551e+09, 4.02858e+09, 4.87204e+09, 5.87202e+09),
        tune_band=16, tune_v=(0.2200, 0.3375, 0.3675, 0.3975, 0.4900),
        tune_f=(3.51331e+09, 3.63693e+09, 3.91551e+09, 4.21287e+09, 4.33931e+09),
        vlo=0.2200, vhi=0.4900, vhold=0.3675, kvco=9.59898e+09, kpd=261300,
        icp=3.15588e-05, r=595, c1=1.1475e-11, c2=8.5e-13, sel_latency=7.51539e-11,
        eye_half_ui=0.225, pd_offset=-1.85169e-12, sel_adv_ck=7.36178e-12,
        sel_adv_iq=1.35216e-12,
        run="h6_model: python3 -m benches.blocks at ff, 2026-12-20 12:33, rx/ of the work tree then"),
}


def corner_params(name):
    """The corner's LoopParams as last measured (see MEASURED)."""
    if name not in MEASURED:
        raise KeyError(f"no measured loop parameters for corner '{name}' (have {sorted(MEASURED)})")
    return MEASURED[name]


class Lane:
    """The lane's loop, sampled at each clk_word edge (see the module's text).

    params: LoopParams. data_ppm: far end against 8 Gb/s (the reference's rate).
    ring_offset: the ring's frequency off its measured curve (0.02 = 2 % fast).
    seed: data phase, jitter, decisions near transitions, calibration noise.
    prbs: 7 or 31. offsets_mv: {"ctle", "odd", "even"}: offsets at the latch inputs in mV
    (CTLE's seen by both latches), for the calibration.
    """

    def __init__(self, params, data_ppm=0.0, ring_offset=None, seed=1, prbs=7, offsets_mv=None):
        p = self.params = params
        self.rng = random.Random(seed)
        self.ui_d = UI / (1 + data_ppm * 1e-6)
        self.ring_k = 1.0 + (ring_offset or 0.0)
        self.ct = p.c1 + p.c2
        self.tau = p.r * p.c1 * p.c2 / self.ct
        a = p.kpd * UI / (2 * p.icp * PRBS7_DENSITY)
        self.i_up = 2 * p.icp * a
        self.i_dn = p.icp * a * (1 + 4 * p.pd_offset / T0)
        # fine-tune table over the window (linear between 256 steps) and band frequencies
        n = 256
        self._gv0, self._gdv, self._gn = p.vlo, (p.vhi - p.vlo) / n, n
        self._g = [p.tune_ratio(p.vlo + i * self._gdv) for i in range(n + 1)]
        self._fb = [p.f_band(b) for b in range(32)]
        # controls (RESET's values until the logic says otherwise, cal_en off)
        self.band = 16
        self.cps_en = False
        self.lf_hold = True
        self.cal_en = False
        self.trims = {k: (0, 0) for k in calibration.ORDER}
        self.offsets = {"ctle": 0.0, "odd": 0.0, "even": 0.0}
        self.offsets.update(offsets_mv or {})
        # loop state: time at the last quarter boundary, quarter index m (theta = m/4)
        self.t = 0.0
        self.m = 0
        self.vavg = p.vhold
        self.u = 0.0
        self.vctrl = p.vhold
        self.sel = 0                 # the mux: 0 = I, 1 = Q
        self.cksel = 0               # cps_sel's output
        self.cksel_toggles = 0
        self.swaps = 0
        self._pend = deque()         # (time, value) of cksel changes on their way
        self.s_last = 0
        self.s_prev = 0
        self.err = 0
        self.ref = 0
        # data: bits k-1, k (current, from edge e_cur), k+1 (from e_next)
        self.prbs = prbs
        n_, m_ = PRBS_TAPS[prbs]
        self._lfsr = (0x7F if prbs == 7 else self.rng.getrandbits(31)) or 1
        self._taps = (n_ - 1, m_ - 1, (1 << n_) - 1)
        self.t0 = -self.rng.uniform(0.1, 0.9) * self.ui_d
        self._k = 0
        self.b_cur = self._gen_bit()
        self.b_prev = self.b_cur
        self.e_cur = self.t0
        self.b_next = self._gen_bit()
        self.e_next = self.t0 + self.ui_d + p.rj * self.rng.gauss(0, 1)
        self.sent = 0                # bits sent so far (index of b_cur)
        # clk_word
        self.t_word = 0.0
        self._aligned = False
        self.word_edges = 0

    # ------------------------------------------------------------ controls
    def set_controls(self, band=None, cps_en=None, lf_hold=None, cal_en=None, trims=None):
        if band is not None:
            self.band = int(band) & 31
        if cps_en is not None:
            if self.cps_en and not cps_en:
                self._pend.clear()   # the samplers stop; cksel holds its value
            self.cps_en = bool(cps_en)
        if lf_hold is not None:
            self.lf_hold = bool(lf_hold)
            if self.lf_hold:
                self.vavg, self.u, self.vctrl = self.params.vhold, 0.0, self.params.vhold
        if cal_en is not None:
            self.cal_en = bool(cal_en)
        if trims is not None:
            for k, v in trims.items():
                self.trims[k] = (int(v[0]) & 1, int(v[1]) & 31)

    def f_ring(self):
        return self._fb[self.band] * self._g_of(self.vctrl) * self.ring_k

    @property
    def phase_ui(self):
        """Recovered clock against the data's eye centres, in UI, unwrapped (0 at the
        centre; a swap moves it by half a UI)."""
        theta_r = self.m / 4 - self.sel / 4
        return 2 * theta_r - (self.t - self.t0) / self.ui_d + 0.5

    # ------------------------------------------------------------ internals
    def _gen_bit(self):
        a, b, mask = self._taps if hasattr(self, "_taps") else (6, 5, 127)
        s = self._lfsr
        bit = ((s >> a) ^ (s >> b)) & 1
        self._lfsr = ((s << 1) | bit) & mask
        return bit

    def _g_of(self, v):
        x = (v - self._gv0) / self._gdv
        if x <= 0:
            return self._g[0]
        if x >= self._gn:
            return self._g[self._gn]
        i = int(x)
        return self._g[i] + (x - i) * (self._g[i + 1] - self._g[i])

    def _integrate(self, i, dt):
        """The loop filter under a constant pump current i for dt."""
        if self.lf_hold or dt <= 0:
            return
        p = self.params
        ex = math.exp(-dt / self.tau)
        self.vavg += i * dt / self.ct
        self.u = self.u * ex + i * self.tau / p.c2 * (1 - ex)
        vc = self.vavg + self.u * p.c1 / self.ct
        if vc > p.vhi or vc < p.vlo:
            v1 = self.vavg - self.u * p.c2 / self.ct
            vc = min(max(vc, p.vlo), p.vhi)
            v1 = min(max(v1, p.vlo), p.vhi)
            self.vavg = (p.c1 * v1 + p.c2 * vc) / self.ct
            self.u = vc - v1
        self.vctrl = vc

    def _latch_cal(self, latch):
        """A latch's decision with the input isolated: its offsets less its trims."""
        o, tr = self.offsets, self.trims
        v = (o["ctle"] - TRIM_LSB_MV["ctle"] * calibration.signed(*tr["ctle"]) +
             o[latch] - TRIM_LSB_MV[latch] * calibration.signed(*tr[latch]) +
             self.rng.gauss(0, CAL_NOISE_MV))
        return 1 if v > 0 else 0

    def _ck_edge(self, rising):
        """A sampling edge of ckrec at self.t: the detector's latches and the bit given."""
        t = self.t
        s = self.b_cur
        self.ref = s ^ self.s_last
        self.s_prev = self.s_last
        self.s_last = s
        self.err = 0
        if self.cal_en:
            return self._latch_cal("odd" if rising else "even")
        zone = (0.5 - self.params.eye_half_ui) * self.ui_d
        d1 = t - self.e_cur
        d2 = self.e_next - t
        if d1 <= d2:
            if self.b_prev != s and d1 < zone:
                return self.rng.getrandbits(1)
        elif self.b_next != s and d2 < zone:
            return self.rng.getrandbits(1)
        return s

    def _quarter(self):
        """Step one quarter period; return None, or (rising, bit) at a ckrec edge."""
        p = self.params
        f = self._fb[self.band] * self._g_of(self.vctrl) * self.ring_k
        dt = 0.25 / f
        t = self.t
        t_end = t + dt
        ts = t
        while self.e_next < t_end:
            e = self.e_next
            nb = self.b_next
            if nb != self.b_cur:
                self._integrate(self.i_up * self.err - self.i_dn * self.ref, e - ts)
                ts = e
                self.err = nb ^ self.s_last
                if self.cps_en:
                    ph = 2 * math.pi * (self.m / 4 + (e - t - p.sel_adv_ck) * f)
                    ck = math.sin(ph) if self.sel == 0 else -math.cos(ph)
                    ph += 2 * math.pi * (p.sel_adv_ck - p.sel_adv_iq) * f
                    iv = math.sin(ph)
                    qv = -math.cos(ph)
                    self._pend.append((e + p.sel_latency, 1 if (iv > qv) != (ck > 0) else 0))
            self.b_prev, self.b_cur, self.e_cur = self.b_cur, nb, e
            self.sent += 1
            self._k += 1
            self.b_next = self._gen_bit()
            self.e_next = self.t0 + (self._k + 1) * self.ui_d + p.rj * self.rng.gauss(0, 1)
        self._integrate(self.i_up * self.err - self.i_dn * self.ref, t_end - ts)
        self.t = t_end
        self.m += 1
        pend = self._pend
        while pend and pend[0][0] <= t_end:
            v = pend.popleft()[1]
            if v != self.cksel:
                self.cksel = v
                self.cksel_toggles += 1
        q = self.m & 3
        if q & 1:                    # a Q edge: the mux takes cksel after it
            out = (q == 1, self._ck_edge(q == 1)) if self.sel == 1 else None
            if self.cksel != self.sel:
                self.sel = self.cksel
                self.swaps += 1
            return out
        if self.sel == 0:            # an I edge of the selected clock
            return (q == 0, self._ck_edge(q == 0))
        return None

    # ------------------------------------------------------------ the contract's API
    def next_edge(self):
        """Advance to the next clk_word edge: (dt_s since the last one, bits8 with bit i =
        d[i], d[0] earliest and an odd-latch bit, cksel)."""
        bits, n = 0, 0
        while n < 8:
            r = self._quarter()
            if r is None:
                continue
            rising, bit = r
            if not self._aligned:
                if not rising:
                    continue
                self._aligned = True
            bits |= bit << n
            n += 1
        dt = self.t - self.t_word
        self.t_word = self.t
        self.word_edges += 1
        return dt, bits, self.cksel


# ---------------------------------------------------------------- figures
def start_band(params):
    """The band the search would pick for 4 GHz at vhold (bisection, nearer neighbour)."""
    from model import vco
    return vco.pick_band(lambda b: params.f(b, params.vhold), F_TARGET)


def run_to_lock(params, offset, seed=1, t_max=CAPTURE_TIME, band=None):
    """Ring at its band's centre (vhold), data at 2 f_centre (1 + offset), selection on,
    loop free. Returns the time at which the sequencer's lock rule holds, or None."""
    band = start_band(params) if band is None else band
    fc = params.f(band, params.vhold)
    rate = 2 * fc * (1 + offset)
    # no lock is possible when the data rate is outside the band's reach over the window
    if not (2 * params.f(band, params.vlo) < rate < 2 * params.f(band, params.vhi)):
        return None
    lane = Lane(params, data_ppm=(rate / 8e9 - 1) * 1e6, seed=seed)
    lane.set_controls(band=band, cps_en=True, lf_hold=False, cal_en=False)
    win = sequencer.LOCK_REF * 80 * lane.ui_d       # reference at the data rate / 80
    t_next, count, tog0, good, rising = win, 0, 0, 0, True
    t_rail = None
    while lane.t < t_max:
        lane.next_edge()
        # a loop held at an end of the pump's window for RAIL_STOP has run away (the
        # selector, too late for the data's phase rotation, pushes the wrong way there)
        if min(lane.vctrl - params.vlo, params.vhi - lane.vctrl) < 1e-3:
            t_rail = lane.t if t_rail is None else t_rail
            if lane.t - t_rail > RAIL_STOP:
                return None
        else:
            t_rail = None
        if lane.t >= t_next:
            ok = abs(count - sequencer.LOCK_TARGET) <= sequencer.LOCK_TOL and \
                lane.cksel_toggles == tog0
            good = good + 1 if ok else 0
            if good >= 2:
                return t_next
            t_next += win
            count, tog0 = 0, lane.cksel_toggles
        if rising:
            count += 1
        rising = not rising
    return None


def locks(params, offset, seeds=CAPTURE_SEEDS):
    """The latest lock time over the seeds (data phase, jitter), or None if one fails."""
    worst = 0.0
    for sd in seeds:
        t = run_to_lock(params, offset, sd)
        if t is None:
            return None
        worst = max(worst, t)
    return worst


def capture_detail(params, seeds=CAPTURE_SEEDS):
    """Largest offset of each sign that locks within 20 us with every seed (bisection to
    0.1 %, the lock taken as monotonic in the offset), with the lock time there."""
    if locks(params, 0.0, seeds) is None:
        raise RuntimeError(f"{params.corner}: the loop does not lock at zero offset")
    out = {}
    for sign in (+1, -1):
        lo, hi = 0.0, CAPTURE_MAX
        t_lo = None
        if locks(params, sign * hi, seeds) is not None:
            lo = hi
        while hi - lo > CAPTURE_RES + 1e-12:
            mid = round((lo + hi) / 2 / CAPTURE_RES) * CAPTURE_RES
            if mid <= lo or mid >= hi:
                break
            t = locks(params, sign * mid, seeds)
            if t is not None:
                lo, t_lo = mid, t
            else:
                hi = mid
        out["+" if sign > 0 else "-"] = (lo, t_lo)
    return out


def capture_range(params, seeds=CAPTURE_SEEDS):
    """Capture range in %: the smaller of the largest offsets of each sign (Specification,
    Part 2, row capture_range)."""
    d = capture_detail(params, seeds)
    return 100 * min(d["+"][0], d["-"][0])


class PrbsChecker:
    """Self-seeding checker as rx_prbs_check: each bit against the ones 7 and 6 (31 and 28)
    bits before it."""

    def __init__(self, prbs=7):
        self.a, self.b = PRBS_TAPS[prbs]
        self.hist = deque(maxlen=self.a)

    def errors(self, bits):
        e = 0
        h = self.hist
        for x in bits:
            if len(h) == self.a and x != (h[0] ^ h[self.a - self.b]):
                e += 1
            h.append(x)
        return e


def lock_trace(params, seed=1, data_ppm=0.0, ring_offset=None, t_max=60e-6, after_track=2.56e-6):
    """Reset release to TRACK (and after_track beyond) with the sequencer of
    model/sequencer.py driving the lane. Returns a dict: word times, error flags, the
    sequencer's log, lane traces (t, vctrl, phase_ui, f_ring) every 20 ns."""
    lane = Lane(params, data_ppm=data_ppm, ring_offset=ring_offset, seed=seed)
    seq = sequencer.Sequencer()
    lane.set_controls(**seq.controls())
    chk = PrbsChecker(7)
    t_ref = sequencer.REF_PERIOD
    words_t, words_err, trace = [], [], []
    rising = True
    pair = []
    t_track = None
    ctrl = seq.controls()
    while lane.t < t_max:
        _, bits8, ck = lane.next_edge()
        while t_ref <= lane.t:
            seq.ref_tick(cksel=lane.cksel, t=t_ref)
            t_ref += sequencer.REF_PERIOD
        seq.word_edge(bits8, rising)
        rising = not rising
        c = seq.controls()
        if c != ctrl:
            lane.set_controls(**c)
            ctrl = c
        pair.append(bits8)
        if len(pair) == 2:
            bits = [(w >> i) & 1 for w in pair for i in range(8)]
            words_t.append(lane.t)
            # a constant word is no PRBS (the checker's all-zero history passes): an error
            words_err.append(chk.errors(bits) + (1 if sum(bits) in (0, 16) else 0))
            pair = []
        if len(words_t) % 10 == 0 and (not trace or lane.t - trace[-1][0] >= 20e-9):
            trace.append((lane.t, lane.vctrl, lane.phase_ui, lane.f_ring(), seq.state))
        if seq.state == sequencer.TRACK and t_track is None:
            t_track = lane.t
        if t_track is not None and lane.t - t_track >= after_track:
            break
        if seq.state == sequencer.FAIL:
            break
    return dict(words_t=np.array(words_t), words_err=np.array(words_err), log=seq.log,
                trace=trace, t_track=t_track, state=seq.state, fail_code=seq.fail_code,
                band=seq.band, trims=dict(seq.trims), retries=seq.retries)


def lock_time(params, seed=1, data_ppm=0.0):
    """Reset release to the first error-free word (Specification, Part 2, row lock_time):
    the start of the run of error-free words that lasts to the end (TRACK plus 2.56 us),
    with the sequencer's steps and time-outs. inf when TRACK is never reached."""
    r = lock_trace(params, seed=seed, data_ppm=data_ppm)
    if r["t_track"] is None:
        return math.inf
    err = r["words_err"]
    bad = np.nonzero(err > 0)[0]
    first = 0 if not len(bad) else bad[-1] + 1
    if first >= len(err):
        return math.inf
    # the word's start: one word (2 clk_word edges) before its last edge
    return float(r["words_t"][first] - 16 * UI)


def plot_training(params, path, seed=1, data_ppm=0.0):
    """Training trace (reset release to TRACK): the ring's frequency, vctrl and the
    sequencer's state against time, and where words had errors."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = lock_trace(params, seed=seed, data_ppm=data_ppm)
    tr = np.array([x[:4] for x in r["trace"]])
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    ax[0].plot(tr[:, 0] * 1e6, tr[:, 3] / 1e9, lw=0.8)
    ax[0].axhline(F_TARGET / 1e9 * (1 + data_ppm * 1e-6), color="k", lw=0.5, ls=":")
    ax[0].set_ylabel("ring (GHz)")
    ax[1].plot(tr[:, 0] * 1e6, tr[:, 1], lw=0.8)
    ax[1].set_ylabel("vctrl (V)")
    ax[1].set_xlabel("time from reset release (us)")
    log = r["log"] + [(tr[-1, 0], None)]
    for (t0, s), (t1, _) in zip(log[:-1], log[1:]):
        for a in ax:
            a.axvline(t0 * 1e6, color="0.7", lw=0.5)
        ax[0].text(t0 * 1e6, ax[0].get_ylim()[1], sequencer.STATE_NAMES[s].replace("CAL_", "C"),
                   fontsize=6, va="top", rotation=90)
    bad = r["words_t"][r["words_err"] > 0]
    ax[1].plot(bad * 1e6, np.full(len(bad), params.vlo), "|", color="r", ms=4, label="word with errors")
    ax[1].legend(fontsize=7, loc="lower right")
    tl = lock_time(params, seed=seed, data_ppm=data_ppm)
    ax[0].set_title(f"{params.corner}: lock time {tl*1e6:.2f} us (model, seed {seed})", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="The loop model at a corner's measured values.")
    ap.add_argument("corner")
    ap.add_argument("--plot", help="write the training trace to this PNG")
    a = ap.parse_args()
    prm = corner_params(a.corner)
    fn_, z_ = prm.loop()
    print(f"loop_fn_mhz = {fn_/1e6:.2f}\nloop_damping = {z_:.3f}")
    print(f"lock_time_us = {lock_time(prm)*1e6:.3f}")
    if a.plot:
        plot_training(prm, a.plot)

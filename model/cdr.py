"""Phase-domain model of ara-lock's clock recovery, stepped at every quarter period of the ring.

The ring, the half-rate linear detector, the pump with its bleed, the loop filter, the
phase selector and the data's edges are each stated from what the blocks bench measures at
a corner (LoopParams). The lane driven by model/sequencer.py gives the lock time; the module
also gives the open-loop pull of the cps bench and the capture range.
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
# The detector with the far end idle (0 V differential at the latches; design review "Review
# of the lane that pulls both ways", P5): the pump's net current, over Iup - Icp, when the two
# sampling latches' idle decisions differ (ERR and REF stand high) and agree (both low).
# Measured on the transistor lane at tt in TRACK, far end idle 200 ns after 60 ns of data
# (benches/idle.py, 2026-12-23): slope of vctrl 2-32 ns into the idle on C1 + C2.
#   agree: trims 0, no offsets (`.venv/bin/python3 -m benches.idle --corner tt --dir
#     /work/runs/i23/idle/tt`, commit 6b57574): ERR high 0.08 % of the idle, 0.003 uA
#   differ: etrim +1, otrim -1 LSB (the same with `--latch-trims 1,-1`, commit 99bce21): ERR
#     and REF high 99.8 %, 1.814 mV/ns = 19.32 uA against Iup - Icp = 19.81 uA at vhold
# Measured at tt only: other corners take the same ratio of their own currents. The model's
# vctrl follows the run's within 4 mV to the pump window's top (`python3 -m benches.idle
# --compare RUNDIR --corner tt --latch-trims 1,-1`); there the model's holds at vhi while the
# transistor's goes on to 0.586 V, and the ring ends +11.2 % fast against the run's +10.5 % (the
# model's fine-tune curve, not the detector).
IDLE_PUMP = {"agree": 0.0, "differ": 0.975}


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
    icp: float               # A: the down current, which REF sinks
    iup: float               # A: the up current, which ERR sources (2 Icp by design)
    r: float                 # ohm (x rscale)
    c1: float                # F (x cscale)
    c2: float                # F (x cscale)
    sel_latency: float       # s, data edge to cksel (cps_sel, mean over both signs)
    eye_half_ui: float       # UI
    pd_x: tuple              # s: the detector's table, data edge phase (one period)
    pd_i: tuple              # A: mean pump current at one transition a UI
    pd_wrap: float           # s: phase at which the charge wraps (the table's upper end)
    pd_pin: float            # s: ERR pinned to the previous clock edge below this phase
    pd_offset: float = 0.0   # s: the clock's lateness at which the pump nets zero
    sel_rule: str = "old"    # the selector's rule (SEL_RULES)
    sel_adv_a: float = 0.0   # s: the rule reads (I' > Q') this long before the data edge
    sel_adv_c: float = 0.0   # s: (I' + Q' > 0) (rule "late45")
    sel_adv_k: float = 0.0   # s: (ckrec > 0)
    bleed: float = 0.0       # A sunk from vctrl while cps_en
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

    @property
    def pd_lead(self):
        """How long before its clock crosses a latch decides."""
        return UI / 2 - self.pd_wrap

    def loop(self):
        """Natural frequency (Hz) and damping of the linear type-2 loop at vhold."""
        kv = self.kvco / F_TARGET
        wn = math.sqrt(self.kpd * kv / self.c1)
        return wn / (2 * math.pi), self.r * self.c1 * wn / 2


def from_measurements(corner, ring, vdd, pump, det, sel, lane, rscale, cscale,
                      eye_half_ui, run, rule="old", bleed=0.0):
    """LoopParams from a bench's measurements at one corner.
    ring {(band, vctrl): Hz}; pump {icp, iup, vlo, vhi}; det: the detector deck's
    {slope, lock, wrap_hi, pin, x_per, i_per} (benches/loopfit.py); sel: the selector fit's
    {latency, adv_a, adv_c, adv_k}; lane: rx_lane's defaults {lf_r, lf_c1, lf_c2}."""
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
    if not (pump["icp"] > 0 and pump["iup"] > 0):
        raise ValueError(f"{corner}: the pump's up or down current is not measured")
    if rule == "late45" and sel.get("adv_c") is None:
        raise ValueError(f"{corner}: rule 'late45' needs the read time of (I' + Q' > 0)")
    return LoopParams(
        corner=corner, band_codes=tuple(int(b) for b in sorted(mid)),
        band_f=tuple(float(mid[b]) for b in sorted(mid)),
        tune_band=16, tune_v=tuple(float(v) for v in tv), tune_f=tuple(float(f) for f in tf),
        vlo=float(pump["vlo"]), vhi=float(pump["vhi"]), vhold=float(vhold), kvco=float(kvco),
        kpd=float(det["slope"] * PRBS7_DENSITY), icp=float(pump["icp"]), iup=float(pump["iup"]),
        r=float(lane["lf_r"] * rscale), c1=float(lane["lf_c1"] * cscale),
        c2=float(lane["lf_c2"] * cscale), sel_latency=float(sel["latency"]),
        eye_half_ui=float(eye_half_ui),
        pd_x=tuple(round(float(x), 16) for x in det["x_per"]),
        pd_i=tuple(round(float(y), 12) for y in det["i_per"]),
        pd_wrap=float(det["wrap_hi"]), pd_pin=float(det["pin"]), pd_offset=float(-det["lock"]),
        sel_rule=rule, sel_adv_a=float(sel["adv_a"]), sel_adv_c=float(sel.get("adv_c") or 0.0),
        sel_adv_k=float(sel["adv_k"]), bleed=float(bleed), run=run)


# for the cocotb tests only: a bench measures its own corner each run
def corner_params(name):
    """The corner's LoopParams as generated from the blocks bench's runs (model/params.py)."""
    from model import params
    if name not in params.MEASURED:
        raise KeyError(f"no measured loop parameters for corner '{name}' "
                       f"(have {sorted(params.MEASURED)})")
    return params.MEASURED[name]


SEL_RULES = ("old", "late45")


def __getattr__(name):
    """cdr.MEASURED: model/params.py's table, read when first asked for."""
    if name == "MEASURED":
        from model import params
        return params.MEASURED
    raise AttributeError(name)


def comparisons(th_a, th_c, th_k, sel):
    """The selector's comparisons on I' = sin, Q' = -cos, each at its own phase (cycles of
    I'): a = (I' > Q'), c = (I' + Q' > 0), k = (ckrec > 0), ckrec = I' (sel 0) or Q'."""
    pa, pc, pk = 2 * math.pi * th_a, 2 * math.pi * th_c, 2 * math.pi * th_k
    a = math.sin(pa) > -math.cos(pa)
    c = math.sin(pc) - math.cos(pc) > 0
    k = (math.sin(pk) if sel == 0 else -math.cos(pk)) > 0
    return a, c, k


def select_next(rule, sel, a, c, k):
    """cksel's next value: "old" a xor k (Jalali et al., "An 8mW frequency detector for
    10Gb/s half-rate CDR using clock phase selection", CICC 2013, III); "late45" the same
    while I is selected and not (c xor k) while Q is (a clock is released only in the last
    45 degrees before its own crossing)."""
    if rule == "old" or sel == 0:
        return int(a != k)
    if rule == "late45":
        return int(c == k)
    raise ValueError(f"unknown selector rule '{rule}' (have {SEL_RULES})")


class Lane:
    """The lane's loop, read at each clk_word edge.

    params: LoopParams. data_ppm: far end against 8 Gb/s (the reference's rate).
    ring_offset: the ring's frequency off its measured curve (0.02 = 2 % fast).
    seed: data phase, jitter, decisions near transitions, calibration noise.
    prbs: 7 or 31. offsets_mv: {"ctle", "odd", "even"}: offsets at the latch inputs in mV
    (CTLE's seen by both latches), for the calibration. sj: sinusoidal jitter on the
    data edges (peak s, Hz, phase rad): edge k moves by peak sin(2 pi f k UI + phase).
    """

    def __init__(self, params, data_ppm=0.0, ring_offset=None, seed=1, prbs=7, offsets_mv=None,
                 t_first=None, sj=None):
        p = self.params = params
        self.rng = random.Random(seed)
        self.ui_d = UI / (1 + data_ppm * 1e-6)
        self.ring_k = 1.0 + (ring_offset or 0.0)
        self.ct = p.c1 + p.c2
        self.tau = p.r * p.c1 * p.c2 / self.ct
        if p.sel_rule not in SEL_RULES:
            raise ValueError(f"unknown selector rule '{p.sel_rule}' (have {SEL_RULES})")
        self._pd_x = np.array(p.pd_x)
        self._pd_q = UI * np.array(p.pd_i)       # charge a transition, C
        self._lead = p.pd_lead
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
        self.q_pump = 0.0            # charge the pump has put into vctrl, C
        self._undecided = deque()    # transitions not yet decided by a latch
        self._t_ck = None            # the last ckrec edge
        self._ref_open = False       # a REF pulse runs from it
        # data: bits k-1, k (current, from edge e_cur), k+1 (from e_next)
        self.prbs = prbs
        n_, m_ = PRBS_TAPS[prbs]
        self._lfsr = (0x7F if prbs == 7 else self.rng.getrandbits(31)) or 1
        self._taps = (n_ - 1, m_ - 1, (1 << n_) - 1)
        self.t0 = -self.rng.uniform(0.1, 0.9) * self.ui_d if t_first is None else t_first
        self._k = 0
        self.b_cur = self._gen_bit()
        self.b_prev = self.b_cur
        self.e_cur = self.t0
        self.b_next = self._gen_bit()
        self.sj = sj
        self.e_next = self._edge(1)
        self.sent = 0                # bits sent so far (index of b_cur)
        # clk_word
        self.t_word = 0.0
        self._aligned = False
        self.word_edges = 0
        # the far end idle (set_idle): no data edges, the pump nets idle_current()
        self.idle = False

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

    def set_idle(self, on=True):
        """The far end idle (True: 0 V differential from the next quarter period on, no data
        edges reach the latches or the selector) or sending again (False: its bits on the
        same grid, the pattern running on)."""
        self.idle = bool(on)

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

    def _edge(self, k):
        """Time of data edge k: its place on the far end's grid, the sinusoidal jitter
        (if any) and the random jitter."""
        t = self.t0 + k * self.ui_d
        if self.sj is not None:
            a, f, ph = self.sj
            t += a * math.sin(2 * math.pi * f * k * self.ui_d + ph)
        return t + self.params.rj * self.rng.gauss(0, 1)

    def _g_of(self, v):
        x = (v - self._gv0) / self._gdv
        if x <= 0:
            return self._g[0]
        if x >= self._gn:
            return self._g[self._gn]
        i = int(x)
        return self._g[i] + (x - i) * (self._g[i + 1] - self._g[i])

    def _integrate(self, i, dt):
        """The loop filter under a constant current i for dt, exactly: with Ct = C1 + C2,
        tau = R C1 C2 / Ct and u = vctrl - v(C1), d vavg/dt = i / Ct, du/dt = i / C2 - u / tau."""
        if dt <= 0:
            return
        self.q_pump += i * dt
        if self.lf_hold:
            return
        p = self.params
        ex = math.exp(-dt / self.tau)
        self.vavg += i * dt / self.ct
        self.u = self.u * ex + i * self.tau / p.c2 * (1 - ex)
        self._clamp()

    def _charge(self, q):
        """A charge q into vctrl at once: C2 takes it (R keeps it from C1)."""
        self.q_pump += q
        if self.lf_hold:
            return
        self.vavg += q / self.ct
        self.u += q / self.params.c2
        self._clamp()

    def _clamp(self):
        """vctrl and C1 within the pump's compliance window."""
        p = self.params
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

    def _idle_bit(self, latch):
        """A latch's decision with the far end idle: the sign of its residual offset (offsets
        less trims, no noise); 0 at no offset, as the transistor lane's latches decide."""
        o, tr = self.offsets, self.trims
        v = (o["ctle"] - TRIM_LSB_MV["ctle"] * calibration.signed(*tr["ctle"]) +
             o[latch] - TRIM_LSB_MV[latch] * calibration.signed(*tr[latch]))
        return 1 if v > 0 else 0

    def idle_current(self):
        """The pump's net current into vctrl with the far end idle: L1 (even) and L2 (odd)
        hold their idle decisions and L3, L4 copy them, so ERR = L1 ^ L2 and REF = L3 ^ L4
        stand high together when the two differ and low when they agree (IDLE_PUMP)."""
        p = self.params
        differ = self._idle_bit("odd") != self._idle_bit("even")
        return IDLE_PUMP["differ" if differ else "agree"] * (p.iup - p.icp)

    def _detect(self, t):
        """A ckrec edge at t: the charge of the transitions its latch decides, q = UI i_tab(x)
        at x = e - (t - UI/2), REF and a pinned ERR widened to the clock's half period; two
        transitions at one edge give ERR between them only."""
        p = self.params
        if self._ref_open:                      # REF lasted from the last edge to this one
            self._charge(-p.icp * (t - self._t_ck - UI))
        done = []
        while self._undecided and self._undecided[0] < t - self._lead:
            done.append(self._undecided.popleft())
        if len(done) % 2:
            e = done[-1]
            x = e - (t - UI / 2)
            q = float(np.interp(x, self._pd_x, self._pd_q))
            if x < p.pd_pin and self._t_ck is not None:
                q += p.iup * (t - self._t_ck - UI)
            self._charge(q)
        for e1, e2 in zip(done[0:-1:2], done[1::2]):
            self._charge(p.iup * (e2 - e1))
        self._ref_open = len(done) % 2 == 1
        self._t_ck = t

    def _ck_edge(self, rising):
        """A sampling edge of ckrec at self.t: the detector's latches (deciding L before
        the edge) and the bit given, the sent bit unless a transition lies within
        (1/2 - eye_half_ui) UI of the instant (then either bit at random)."""
        t = self.t
        self._detect(t)
        if self.cal_en:
            return self._latch_cal("odd" if rising else "even")
        if self.idle:
            return self._idle_bit("odd" if rising else "even")
        ts = t - self._lead
        zone = (0.5 - self.params.eye_half_ui) * self.ui_d
        if self.e_cur > ts:                     # the latest transition came after it
            s = self.b_prev
            if self.b_cur != s and self.e_cur - ts < zone:
                return self.rng.getrandbits(1)
            return s
        s = self.b_cur
        d1 = ts - self.e_cur
        d2 = self.e_next - ts
        if d1 <= d2:
            if self.b_prev != s and d1 < zone:
                return self.rng.getrandbits(1)
        elif self.b_next != s and d2 < zone:
            return self.rng.getrandbits(1)
        return s

    def _select(self, e, f, t):
        """The selector's decision at data edge e (the ring at f, the quarter from t)."""
        p = self.params
        th = self.m / 4 + (e - t) * f          # cycles of I' at the edge
        a, c, k = comparisons(th - p.sel_adv_a * f, th - p.sel_adv_c * f,
                              th - p.sel_adv_k * f, self.sel)
        self._pend.append((e + p.sel_latency, select_next(p.sel_rule, self.sel, a, c, k),
                           self.sel))

    def _quarter(self):
        """Step one quarter period; return None, or (rising, bit) at a ckrec edge."""
        p = self.params
        f = self._fb[self.band] * self._g_of(self.vctrl) * self.ring_k
        dt = 0.25 / f
        t = self.t
        t_end = t + dt
        while self.e_next < t_end:
            e = self.e_next
            nb = self.b_next
            if nb != self.b_cur and not self.idle:
                self._undecided.append(e)
                if self.cps_en:
                    self._select(e, f, t)
            self.b_prev, self.b_cur, self.e_cur = self.b_cur, nb, e
            self.sent += 1
            self._k += 1
            self.b_next = self._gen_bit()
            self.e_next = self._edge(self._k + 1)
        i = -p.bleed if self.cps_en else 0.0
        if self.idle:
            i += self.idle_current()
        self._integrate(i, dt)
        self.t = t_end
        self.m += 1
        pend = self._pend
        while pend and pend[0][0] <= t_end:
            _, v, s_edge = pend.popleft()
            # the mended selector ("late45") changes cksel only while it agrees with the
            # clock ckrec followed at the edge: a swap not yet on ckrec is left to land
            if p.sel_rule == "late45" and self.cksel != s_edge:
                continue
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


def pull_params(corner, vdd, icp, iup, det, sel, rule="old", bleed=0.0, run=""):
    """LoopParams for the open-loop pull only (pull): the detector, pump and selector as
    measured; the ring and filter are not used there (the pull sets the ring's frequency
    and holds vctrl), so they stand at a notional ring of 4 GHz at every band and vctrl."""
    ring = {(b, v): F_TARGET * (1 + 1e-3 * (b - 16)) * (1 + 1e-3 * (v - vdd / 2))
            for b in (0, 16, 31) for v in (vdd / 2 - 0.1, vdd / 2, vdd / 2 + 0.1)}
    return from_measurements(corner, ring, vdd, dict(icp=icp, iup=iup, vlo=vdd / 2 - 0.1, vhi=vdd / 2 + 0.1),
                             det, sel, dict(lf_r=1.0, lf_c1=1e-12, lf_c2=1e-12), 1.0, 1.0,
                             0.5, run, rule=rule, bleed=bleed)


def pull(params, foff, t_first, t_start=2e-9, t_meas=100e-9):
    """Open-loop pull under the cps bench's conditions: the ring at exactly
    4 GHz x (1 + foff), vctrl held, selection on, PRBS7 at 8 Gb/s from the LFSR's all-ones
    state, bit k from t_first + k UI on the latches' clock (I' rising at t = 0), no
    jitter; the mean pump current over t_meas after t_start over Icp, signed so that
    correcting is positive (foff > 0: the ring is fast, a current out of vctrl corrects)."""
    from dataclasses import replace
    lane = Lane(replace(params, rj=0.0), seed=1, t_first=t_first)
    lane.set_controls(band=16, cps_en=True, lf_hold=True, cal_en=False)
    lane.ring_k = F_TARGET * (1 + foff) / lane.f_ring()
    while lane.t < t_start:
        lane._quarter()
    t0, q0 = lane.t, lane.q_pump
    while lane.t < t_start + t_meas:
        lane._quarter()
    i = (lane.q_pump - q0) / (lane.t - t0)
    return (-i if foff > 0 else i) / params.icp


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

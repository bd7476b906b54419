"""Peak-distortion eye of ara-lock at the latch inputs: source, channel, pads and CTLE, linear."""
from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve

from model import channel

DT = 0.25e-12          # pulse grid: 500 points a UI, the aggressor's 0.37 UI on the grid
NFFT = 1 << 16         # 16.4 ns: the channel's delay (2.09 ns) and two echoes (4.18 ns each)
T_PRE = 0.5e-9         # the pulse's bit starts this far into the window
F_MAX = 100e9          # channel evaluated up to here; the trapezoid's spectrum is ~1/f^2 above
R_SRC = 50.0           # far-end source: 50 ohm a side (Specification, Part 2)
C_PAD = 150e-15        # pad capacitance a side, far-end and near-end sources
R_AGG = 50.0           # aggressor's receiver end without the near-end source
Z0 = 50.0
# Budget terms not simulated here, each from a documented figure:
# offset_residual at the pads after trim (datasheet, Results: mismatch bench), mV
OFFSET_PADS_MV = {"tt": 3.5, "ss": 8.5, "ff": 3.5}
# the latch's sensitivity: the 10 mV that row latch_resolve resolves within 100 ps at 4 GHz
# (Specification, Part 2)
SENSITIVITY_MV = 10.0
# noise and random jitter as the Architecture's budgets count them: 3 sigma ("Budgets":
# noise 3 sigma; CDR RJ 1 ps x 2 x 3); source RJ 0.5 ps rms (Specification, Part 2)
NOISE_Q = 3.0
RJ_CLOCK = 1.0e-12
RJ_SOURCE = 0.5e-12


@dataclass
class Pulses:
    t: np.ndarray          # time after the bit's start (s), on DT
    v: np.ndarray          # victim: one bit at +A, at the latch inputs (V)
    far: np.ndarray        # far-end aggressor's bit at +A, at the victim's latch inputs
    near: np.ndarray       # near-end aggressor's bit (zeros when it is off)
    ui: float
    near_on: bool


def zin_fit(f, zin, fmax=16e9):
    """G + s C fitted to the measured differential input admittance up to fmax; returns
    (function f -> Zin, G, C, worst relative error of |Zin| over the fitted band)."""
    sel = (f > 0) & (f <= fmax)
    y = 1 / zin[sel]
    w = 2 * np.pi * f[sel]
    g = float(np.mean(y.real))
    c = float(np.sum(w * y.imag) / np.sum(w * w))
    zf = lambda ff: 1 / (g + 2j * np.pi * np.asarray(ff) * c)
    err = float(np.max(np.abs(np.abs(zf(f[sel])) / np.abs(zin[sel]) - 1)))
    return zf, g, c, err


def transfers(f, zin, near_on):
    """Differential pad voltage per volt of open-circuit differential source: victim,
    far-end aggressor and near-end aggressor, at frequencies f (> 0)."""
    s_ = channel.network(f).s                         # ports n_vp n_vn r_vp r_vn n_ap n_an r_ap r_an
    w = 2 * np.pi * f
    zs = R_SRC / (1 + 1j * w * R_SRC * C_PAD)
    ks = 1 / (1 + 1j * w * R_SRC * C_PAD)            # source's Thevenin divider
    zrx = zin(f) / 2
    zt = np.stack([zs, zs, zrx, zrx, zs, zs,
                   zs if near_on else np.full_like(zs, R_AGG),
                   zs if near_on else np.full_like(zs, R_AGG)], 1)
    g = (zt - Z0) / (zt + Z0)
    eye8 = np.eye(8)[None]
    m = eye8 - s_ * g[:, None, :]                     # 1 - S G (G diagonal)
    out = {}
    for name, (pp, pn) in (("victim", (0, 1)), ("far", (4, 5)), ("near", (6, 7))):
        vth = np.zeros((len(f), 8), complex)
        vth[:, pp], vth[:, pn] = 0.5 * ks, -0.5 * ks
        c = np.sqrt(Z0) * vth / (zt + Z0)
        b = np.linalg.solve(m, np.einsum("fij,fj->fi", s_, c)[..., None])[..., 0]
        v = np.sqrt(Z0) * (g * b + c + b)
        out[name] = v[:, 2] - v[:, 3]
    return out


def pulses(ctle_fit, zin, ui, near_on=False, amp=0.45, ramp=50e-12):
    """Pulse responses at the latch inputs of one bit of each source (at the pads, before
    the CTLE, when ctle_fit is None)."""
    f = np.fft.rfftfreq(NFFT, DT)
    keep = (f > 0) & (f <= F_MAX)
    tr = transfers(f[keep], zin, near_on)
    f_dc = np.array([1e6])                            # DC: the chain at 1 MHz (flat there)
    tr0 = transfers(f_dc, zin, near_on)
    src = amp * ui * np.sinc(f * ui) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * ui)
    src = src * np.exp(-2j * np.pi * f * T_PRE)
    hc = ctle_fit.h(f) if ctle_fit is not None else np.ones(len(f))
    res = {}
    for name in ("victim", "far", "near"):
        h = np.zeros(len(f), complex)
        h[keep] = tr[name]
        h[0] = tr0[name][0].real
        res[name] = np.fft.irfft(src * h * hc, NFFT) / DT
    t = np.arange(NFFT) * DT - T_PRE
    near = res["near"] if near_on else np.zeros(NFFT)
    return Pulses(t=t, v=res["victim"], far=res["far"], near=near, ui=ui, near_on=near_on)


def _train(bits, t0, ui, n):
    """Symbols d = 2 b - 1 at bit start times t0 + k ui, on the DT grid."""
    s = np.zeros(n)
    idx = np.round((t0 + np.arange(len(bits)) * ui) / DT).astype(int)
    ok = idx < n
    np.add.at(s, idx[ok], 2.0 * bits[ok] - 1.0)
    return s


def waveform(p, streams, tstop):
    """Superposed latch-input waveform (t, v) up to tstop for streams
    [(which, bits, t0, ui)], which in ('victim', 'far', 'near')."""
    n = int(np.ceil((tstop + T_PRE) / DT)) + 1
    v = np.zeros(n)
    for which, bits, t0, ui in streams:
        pulse = {"victim": p.v, "far": p.far, "near": p.near}[which]
        v += fftconvolve(_train(np.asarray(bits), t0, ui, n), pulse)[:n]
    t = np.arange(n) * DT - T_PRE
    return t, v


def pad_waveform(zin, ui, streams, tstop, near_on=False):
    """The pads' differential waveform (t, v) for the same streams as waveform(), before the
    CTLE: the input of the AMI model's GetWave."""
    return waveform(pulses(None, zin, ui, near_on=near_on), streams, tstop)


def eye_height(t, v, ts, bits):
    """Inner eye at sampling times ts with the sent bits there: lowest 1 less highest 0."""
    vs = np.interp(ts, t, v)
    return float(np.min(vs[bits == 1]) - np.max(vs[bits == 0]))


def cursors(t, pulse, tau, ui):
    """pulse(tau + n ui) over the pulse's window: (n, values)."""
    n = np.arange(int(np.floor((t[0] - tau) / ui)) + 1, int(np.floor((t[-1] - tau) / ui)) + 1)
    return n, np.interp(tau + n * ui, t, pulse)


def peak_distortion(p, tau, agg_offset_ui):
    """Main cursor, ISI and crosstalk sums at sampling instant tau after a bit's start."""
    n, h = cursors(p.t, p.v, tau, p.ui)
    h0 = float(h[n == 0][0])
    isi = float(np.sum(np.abs(h[n != 0])))
    _, x = cursors(p.t, p.far, tau - agg_offset_ui * p.ui, p.ui)
    xt = float(np.sum(np.abs(x)))
    if p.near_on:
        _, xn = cursors(p.t, p.near, tau, p.ui)
        xt += float(np.sum(np.abs(xn)))
    return h0, isi, xt


def _width(taus, m, i0):
    """Span of taus around index i0 where m > 0, ends interpolated (0 if closed at i0)."""
    if m[i0] <= 0:
        return 0.0
    lo = hi = i0
    while lo > 0 and m[lo - 1] > 0:
        lo -= 1
    while hi < len(m) - 1 and m[hi + 1] > 0:
        hi += 1
    t_lo = taus[lo] if lo == 0 else taus[lo] - (taus[lo] - taus[lo - 1]) * m[lo] / (m[lo] - m[lo - 1])
    t_hi = taus[hi] if hi == len(m) - 1 else taus[hi] + (taus[hi + 1] - taus[hi]) * m[hi] / (m[hi] - m[hi + 1])
    return t_hi - t_lo


def budget(p, tau, agg_offset_ui, corner, dc_gain, noise_rms):
    """Voltage budget (mV, half eye at the latch inputs) and timing budget (UI) at tau."""
    h0, isi, xt = peak_distortion(p, tau, agg_offset_ui)
    offset = OFFSET_PADS_MV[corner] * 1e-3 * abs(dc_gain)   # pads -> latch inputs
    sens = SENSITIVITY_MV * 1e-3 / 2
    noise = NOISE_Q * noise_rms
    taus = tau + np.arange(-0.5, 0.5001, 1 / 125) * p.ui
    m_isi, m_all = [], []
    for tt in taus:
        a, b, c = peak_distortion(p, tt, agg_offset_ui)
        m_isi.append(a - b)
        m_all.append(a - b - c)
    i0 = len(taus) // 2
    w_isi = _width(taus, np.array(m_isi), i0) / p.ui
    w_all = _width(taus, np.array(m_all), i0) / p.ui
    rj = 2 * NOISE_Q * np.hypot(RJ_CLOCK, RJ_SOURCE) / p.ui
    return dict(
        pda_main_mv=h0 * 1e3, pda_isi_mv=isi * 1e3, pda_xtalk_mv=xt * 1e3,
        pda_offset_mv=offset * 1e3, pda_sensitivity_mv=sens * 1e3, pda_noise_mv=noise * 1e3,
        pda_eye_mv=2 * (h0 - isi - xt) * 1e3,
        pda_margin_mv=(h0 - isi - xt - offset - sens - noise) * 1e3,
        pda_isi_ui=1 - w_isi, pda_xtalk_ui=w_isi - w_all, pda_dj_ui=1 - w_all,
        pda_rj_ui=rj, pda_width_ui=w_all - rj)

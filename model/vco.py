"""Ring oscillator model of ara-lock: band and fine-tune choice from measured points."""
import numpy as np

NBANDS = 32


def pick_band(f_at, target):
    """Bisection on the band code at mid vctrl, then the nearer of the final neighbours."""
    lo, hi = 0, NBANDS - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f_at(mid) < target:
            lo = mid
        else:
            hi = mid
    return min((lo, hi), key=lambda b: abs(np.log(f_at(b) / target)))


def vctrl_points(vdd):
    """Fine-tune points measured on the chosen band: mid-window, +-0.03 V (the local gain)
    and +-0.1 V (the reach of the curve)."""
    return [vdd / 2 - 0.1, vdd / 2 - 0.03, vdd / 2, vdd / 2 + 0.03, vdd / 2 + 0.1]


def vctrl_for(curve, target):
    """vctrl at which the measured curve [(vctrl, f), ...] meets the target (linear, with
    extrapolation from the end segments)."""
    v = np.array([p[0] for p in curve])
    f = np.array([p[1] for p in curve])
    o = np.argsort(v)
    v, f = v[o], f[o]
    if np.any(np.diff(f) <= 0):
        raise ValueError("ring frequency does not rise with vctrl")
    i = int(np.clip(np.searchsorted(f, target) - 1, 0, len(f) - 2))
    return float(v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i]))


def kvco(curve, vc):
    """Slope df/dvctrl (Hz/V) of the measured curve at vc."""
    v = np.array([p[0] for p in curve])
    f = np.array([p[1] for p in curve])
    o = np.argsort(v)
    return float(np.interp(vc, v[o][:-1] + np.diff(v[o]) / 2, np.diff(f[o]) / np.diff(v[o])))


def loop(kvco_hz_per_v, f0, kpd_a_per_s, r, c1):
    """Natural frequency (Hz) and damping of the type-2 loop: the detector gives
    kpd A per second of timing error, the ring moves the timing by kvco/f0 per volt,
    Z = R + 1/(s C1): wn^2 = kpd kv / C1, zeta = R C1 wn / 2."""
    kv = kvco_hz_per_v / f0
    wn = np.sqrt(kpd_a_per_s * kv / c1)
    return wn / (2 * np.pi), r * c1 * wn / 2

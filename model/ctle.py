"""CTLE model of ara-lock: zeros and poles fitted to a corner's measured AC response.

    python3 -m model.ctle RUNDIR     (fits RUNDIR/ctle_ac.dat and prints the fit)
"""
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

F_FIT = 16e9          # fitted band: 4x Nyquist, past the response's peak
F_BAND = 8e9          # band that matters for the eye (2x Nyquist): the printed error
# starting points (Hz): each stage's zero ~1.5 GHz and pole ~4 GHz (ctle_stage), its output
# pole ~15 GHz; further poles start above those
Z0 = (1.5e9, 1.5e9, 30e9)
P0 = (4e9, 4e9, 15e9, 15e9, 40e9, 60e9)


@dataclass
class CtleFit:
    k: float                        # DC gain (V/V)
    zeros: tuple                    # real zeros, Hz
    poles: tuple                    # real poles, Hz
    pairs: tuple = ()               # complex pole pairs: (f0 Hz, q)
    err_db: float = float("nan")    # worst |H| error over F_BAND
    err_deg: float = float("nan")   # worst phase error over F_BAND
    corner: str = ""
    source: str = ""
    extra: dict = field(default_factory=dict)

    def h(self, f):
        """H(j 2 pi f) of the fitted model."""
        s = 2j * np.pi * np.asarray(f, float)
        num = np.ones_like(s)
        for z in self.zeros:
            num = num * (1 + s / (2 * np.pi * z))
        den = np.ones_like(s)
        for p in self.poles:
            den = den * (1 + s / (2 * np.pi * p))
        for f0, q in self.pairs:
            w0 = 2 * np.pi * f0
            den = den * (1 + s / (w0 * q) + (s / w0) ** 2)
        return self.k * num / den

    def describe(self):
        z = ", ".join(f"{x/1e9:.3g}" for x in self.zeros)
        p = ", ".join(f"{x/1e9:.3g}" for x in self.poles)
        c = ", ".join(f"{f0/1e9:.3g} GHz q {q:.2f}" for f0, q in self.pairs)
        return (f"K {20*np.log10(abs(self.k)):.2f} dB; zeros {z} GHz; poles {p} GHz"
                + (f"; pairs {c}" if c else ""))


def read_ac(path):
    """(f, H, Zin) from the AC deck's wrdata file (columns frequency, hre, him, zre, zim)."""
    path = Path(path)
    with open(path) as fh:
        names = fh.readline().split()
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    col = {n: d[:, i] for i, n in enumerate(names)}
    for need in ("frequency", "hre", "him", "zre", "zim"):
        if need not in col:
            raise ValueError(f"{path}: column '{need}' missing (have {names})")
    f = col["frequency"]
    h = col["hre"] + 1j * col["him"]
    z = col["zre"] + 1j * col["zim"]
    if len(f) < 20 or not np.all(np.isfinite(h)) or not np.all(np.isfinite(z)):
        raise ValueError(f"{path}: AC response unreadable ({len(f)} points)")
    return f, h, z


def _unpack(x, nz, npl, nc):
    z = 10 ** x[:nz]
    p = 10 ** x[nz:nz + npl]
    pr = [(10 ** x[nz + npl + 2 * i], 10 ** x[nz + npl + 2 * i + 1]) for i in range(nc)]
    return z, p, pr


def fit(f, h, nz=2, npl=4, nc=0, corner="", source=""):
    """Least-squares fit of K, nz real zeros, npl real poles and nc complex pole pairs.
    Default order: two stages of one zero (Rs Cs) and two poles (degeneration, output)
    each."""
    f, h = np.asarray(f), np.asarray(h)
    k = h[0].real                     # DC gain: the lowest measured point (flat there)
    sel = f <= F_FIT
    fs, hs = f[sel], h[sel]

    def model(x):
        z, p, pr = _unpack(x, nz, npl, nc)
        return CtleFit(k, tuple(z), tuple(p), tuple(pr)).h(fs)

    def resid(x):
        r = np.log(model(x) / hs)
        return np.concatenate([r.real, r.imag])

    x0 = list(np.log10(Z0[:nz])) + list(np.log10(P0[:npl]))
    for i in range(nc):
        x0 += [np.log10(20e9 + 10e9 * i), np.log10(0.7)]
    lo = [8.0] * (nz + npl) + [9.0, -1.0] * nc          # 100 MHz .. 1 THz; q 0.1 .. 10
    hi = [12.0] * (nz + npl) + [12.0, 1.0] * nc
    sol = least_squares(resid, np.array(x0), bounds=(lo, hi), xtol=1e-12, ftol=1e-12,
                        max_nfev=20000)
    z, p, pr = _unpack(sol.x, nz, npl, nc)
    out = CtleFit(k, tuple(sorted(z)), tuple(sorted(p)), tuple(pr), corner=corner, source=source)
    band = f <= F_BAND
    r = out.h(f[band]) / h[band]
    out.err_db = float(np.max(np.abs(20 * np.log10(np.abs(r)))))
    out.err_deg = float(np.max(np.abs(np.degrees(np.angle(r)))))
    return out


def fit_run(rd, **kw):
    """Fit the AC deck's response saved in run folder rd."""
    f, h, _ = read_ac(Path(rd) / "ctle_ac.dat")
    return fit(f, h, source=str(rd), **kw)


if __name__ == "__main__":
    ft = fit_run(sys.argv[1])
    print(ft.describe())
    print(f"ctle_fit_err_db = {ft.err_db:.4g}")
    print(f"ctle_fit_err_deg = {ft.err_deg:.4g}")

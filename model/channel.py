"""Channel model of ara-lock: the coupled stripline's S-parameters and pulse.

The per-unit-length impedance Z(f) and admittance Y(f) come from channel/stripline.py,
the same numbers that write the ngspice ladder. For a line of length l the voltages and
currents obey d/dz [V; I] = -[[0, Z], [Y, 0]] [V; I], so the chain matrix is
Phi = expm(-M l). Phi gives the 8-port impedance matrix, which scikit-rf turns into
S-parameters (50 ohm) and mixed-mode form: Sdd21 of the victim (insertion loss), the
aggressor-to-victim far-end term (FEXT), and the pulse by inverse FFT.
"""
import sys
from pathlib import Path

import numpy as np
import skrf as rf
from scipy.linalg import expm

from channel import stripline

# 8 ports ordered so that scikit-rf's se2gmm pairs ports 2k and 2k+1:
# d1 = far-end (transmitter) side of the victim, d2 = receiver side of the victim,
# d3 = far-end side of the aggressor, d4 = receiver side of the aggressor.
_ORDER = ["n_vp", "n_vn", "r_vp", "r_vn", "n_ap", "n_an", "r_ap", "r_an"]


def _zmatrix(f, ln):
    z, y = stripline.zy(f, ln)
    n = stripline.N_COND
    zero = np.zeros_like(z)
    m = np.concatenate([np.concatenate([zero, z], 2), np.concatenate([y, zero], 2)], 1)
    phi = expm(-m * ln["length"])                      # batched over frequency
    p11, p12, p21, p22 = phi[:, :n, :n], phi[:, :n, n:], phi[:, n:, :n], phi[:, n:, n:]
    p21i = np.linalg.inv(p21)
    # ports 1..4 at z = 0 (currents into the line), 5..8 at z = l (currents into the line)
    top = np.concatenate([-p21i @ p22, -p21i], 2)
    bot = np.concatenate([p12 - p11 @ p21i @ p22, -p11 @ p21i], 2)
    return np.concatenate([top, bot], 1)


def network(f):
    """Single-ended 8-port Network (50 ohm) of the channel at frequencies f (Hz, > 0)."""
    ln = stripline.line()
    zm = _zmatrix(np.asarray(f, float), ln)
    names = [f"n_{x}" for x in stripline.NAMES] + [f"r_{x}" for x in stripline.NAMES]
    idx = [names.index(p) for p in _ORDER]
    zm = zm[:, idx][:, :, idx]
    freq = rf.Frequency.from_f(np.asarray(f, float), unit="hz")
    return rf.Network(frequency=freq, z=zm, z0=50, name="stripline")


def mixed(f):
    """Mixed-mode Network: ports d1..d4 as above (differential 100 ohm)."""
    nw = network(f)
    mm = nw.copy()
    mm.se2gmm(p=4)
    return mm


def figures(f_ref=4e9):
    mm = mixed([f_ref])
    il = -20 * np.log10(abs(mm.s[0, 1, 0]))
    fext = 20 * np.log10(abs(mm.s[0, 1, 2]))
    next_ = 20 * np.log10(abs(mm.s[0, 1, 3]))
    return dict(loss_db=il, fext_db=fext, next_db=next_)


def pulse(vs_diff_t, dt, which=(1, 0), fmax=100e9):
    """Receiver-side differential voltage for an open-circuit differential source waveform
    behind 50 ohm per side, into 100 ohm differential: V2 = S(which) * Vs / 2. The line is
    evaluated up to fmax; the source's spectrum above it is dropped."""
    n = len(vs_diff_t)
    f = np.fft.rfftfreq(n, dt)
    keep = (f > 0) & (f <= fmax)
    h = np.zeros(len(f), complex)
    mm = mixed(f[keep])
    h[keep] = mm.s[:, which[0], which[1]]
    h[0] = mixed([f[1] * 1e-3]).s[0, which[0], which[1]].real
    vs = np.fft.rfft(vs_diff_t)
    return np.fft.irfft(vs * h / 2, n)


if __name__ == "__main__":
    print(figures())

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


# Touchstone grid: 20 MHz steps (an impulse taken from it repeats every 50 ns, past the
# line's delay and echoes) to 60 GHz, where the victim's Sdd21 is -142 dB
TS_DF = 20e6
TS_FMAX = 60e9


def write_touchstone(path, df=TS_DF, fmax=TS_FMAX):
    """Write the channel's single-ended 8-port S-parameters (50 ohm) as a Touchstone file
    (the form a board team loads beside the AMI model); path ends in .s8p. Returns the
    Network written."""
    path = Path(path)
    if path.suffix != ".s8p":
        raise ValueError(f"{path}: an 8-port Touchstone file ends in .s8p")
    f = np.arange(1, int(round(fmax / df)) + 1) * df
    nw = network(f)
    nw.name = path.stem
    nw.comments = ("ara-lock board channel: two coupled differential striplines (model/channel.py)\n"
                   "ports: 1 n_vp, 2 n_vn (victim, far-end side), 3 r_vp, 4 r_vn (victim, receiver side),\n"
                   "5 n_ap, 6 n_an (aggressor, far-end side), 7 r_ap, 8 r_an (aggressor, receiver side)")
    path.parent.mkdir(parents=True, exist_ok=True)
    nw.write_touchstone(path.stem, dir=path.parent, form="ri", skrf_comment=False,
                        format_spec_A="{:.9e}", format_spec_B="{:.9e}")
    return nw


if __name__ == "__main__":
    if sys.argv[1:2] == ["--touchstone"]:
        nw = write_touchstone(sys.argv[2])
        print(f"wrote {sys.argv[2]}: {nw.nports} ports, {len(nw.f)} points "
              f"{nw.f[0]/1e6:.0f} MHz to {nw.f[-1]/1e9:.0f} GHz")
    else:
        print(figures())

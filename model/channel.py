"""Channel model of ara-lock: the coupled striplines' RLGC, S-parameters and pulse."""
import math
import sys
from pathlib import Path

import numpy as np
import skrf as rf
from scipy.linalg import expm
from scipy.optimize import nnls
from scipy.special import ellipk

from channel.stackup import DIEL_POLES, F_REF, LENGTH, N_COND, NAMES, SKIN_POLES, STACK

# ---------------------------------------------------------------- per-unit-length RLGC
MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
C_LIGHT = 1 / math.sqrt(MU0 * EPS0)


def _cohn(w, gap, b):
    """Even/odd vacuum capacitances per length of a zero-thickness coupled stripline."""
    a = math.pi * w / (2 * b)
    c = math.pi * (w + gap) / (2 * b)
    ke = math.tanh(a) * math.tanh(c)
    ko = math.tanh(a) / math.tanh(c)

    def z(k):
        kp = math.sqrt(1 - k * k)
        return 30 * math.pi * ellipk(kp * kp) / ellipk(k * k)
    ze, zo = z(ke), z(ko)
    return 1 / (C_LIGHT * ze), 1 / (C_LIGHT * zo)


def _single(w, b):
    k = math.tanh(math.pi * w / (2 * b))     # Cohn: the isolated line is the s -> inf limit
    kp = math.sqrt(1 - k * k)
    z0 = 30 * math.pi * ellipk(kp * kp) / ellipk(k * k)
    return 1 / (C_LIGHT * z0)


def geometry(st=STACK):
    """Vacuum capacitance matrix C0 split into ground and mutual parts (F/m)."""
    b = st["h_core"] + st["h_pp"] + st["t"]
    cg = _single(st["w"], b)
    gaps = [st["s"], st["d"], st["s"]]
    cm = np.zeros((N_COND, N_COND))
    for i, g in enumerate(gaps):
        ce, co = _cohn(st["w"], g, b)
        cm[i, i + 1] = cm[i + 1, i] = (co - ce) / 2
    return cg, cm


def rlgc_static(st=STACK):
    """Per-length L (H/m), C at the reference (F/m) and DC resistance (ohm/m)."""
    cg, cm = geometry(st)
    c0 = np.diag([cg] * N_COND) + np.diag(cm.sum(1)) - cm
    l = MU0 * EPS0 * np.linalg.inv(c0)
    # the ground field sees the mean of core and prepreg, the edge field mostly the prepreg
    er_g = 0.5 * (st["er_core"] + st["er_pp"])
    cgnd = er_g * cg
    cmut = st["er_mut"] * cm
    c = np.diag([cgnd] * N_COND) + np.diag(cmut.sum(1)) - cmut
    rdc = st["rho"] / (st["w"] * st["t"])
    return l, c, rdc, cgnd, cmut


def _fit_skin(st):
    """R||L branches (per length) whose series sum gives k_r*sqrt(pi f mu0 rho)/(2(w+t))."""
    f = np.logspace(np.log10(50e6), np.log10(30e9), 200)
    w = 2 * np.pi * f
    ks = st["k_r"] * math.sqrt(math.pi * MU0 * st["rho"]) / (2 * (st["w"] + st["t"]))
    target = ks * np.sqrt(f)                 # real part; the imaginary part follows causally
    cols = []
    for fp in SKIN_POLES:
        # branch R||L with R = 1 and L = 1/(2 pi fp): Re Z = (wL)^2 R / (R^2 + (wL)^2)
        x = w / (2 * np.pi * fp)
        cols.append(x * x / (1 + x * x))
    a = np.array(cols).T
    r, _ = nnls(a / target[:, None], np.ones_like(f))
    return [(ri, ri / (2 * np.pi * fp)) for ri, fp in zip(r, SKIN_POLES) if ri > 0]


def _fit_diel(st):
    """Series R-C shunt branches (per unit of capacitance) with Re Y = w C tan_d."""
    f = np.logspace(np.log10(50e6), np.log10(30e9), 200)
    w = 2 * np.pi * f
    cols = []
    for fp in DIEL_POLES:
        tau = 1 / (2 * np.pi * fp)
        # branch of capacitance 1 F behind R = tau: Re Y = w^2 tau / (1 + (w tau)^2)
        cols.append(w * w * tau / (1 + (w * tau) ** 2))
    a = np.array(cols).T
    target = w * st["tan_d"]
    ck, _ = nnls(a / target[:, None], np.ones_like(f))
    br = [(c, 1 / (2 * np.pi * fp)) for c, fp in zip(ck, DIEL_POLES) if c > 0]
    # keep the capacitance at the 4 GHz reference equal to the geometric one
    wr = 2 * np.pi * F_REF
    extra = sum(c * (1 / (1 + (wr * tau) ** 2)) for c, tau in br)
    return br, 1.0 - extra


def line(st=STACK):
    """Everything the netlist and the model need, per unit length."""
    l, c, rdc, cgnd, cmut = rlgc_static(st)
    skin = _fit_skin(st)
    diel, chf_frac = _fit_diel(st)
    return dict(L=l, C=c, Rdc=rdc, Cgnd=cgnd, Cmut=cmut, skin=skin, diel=diel,
                chf_frac=chf_frac, length=LENGTH)


def zy(f, ln=None):
    """Per-length series impedance and shunt admittance matrices (4x4) at frequencies f."""
    ln = ln or line()
    f = np.atleast_1d(f)
    w = 2 * np.pi * f
    z = np.zeros((len(f), N_COND, N_COND), complex)
    y = np.zeros_like(z)
    zs = ln["Rdc"] + sum(r * 1j * w * lk / (r + 1j * w * lk) for r, lk in ln["skin"])
    yfac = 1j * w * (ln["chf_frac"] + sum(ck / (1 + 1j * w * tau) for ck, tau in ln["diel"]))
    for k in range(len(f)):
        z[k] = 1j * w[k] * ln["L"] + np.eye(N_COND) * zs[k]
        y[k] = ln["C"] * yfac[k]
    return z, y


# ---------------------------------------------------------------- S-parameters
# 8 ports ordered so that scikit-rf's se2gmm pairs ports 2k and 2k+1:
# d1 = far-end (transmitter) side of the victim, d2 = receiver side of the victim,
# d3 = far-end side of the aggressor, d4 = receiver side of the aggressor.
_ORDER = ["n_vp", "n_vn", "r_vp", "r_vn", "n_ap", "n_an", "r_ap", "r_an"]


def _zmatrix(f, ln):
    z, y = zy(f, ln)
    n = N_COND
    zero = np.zeros_like(z)
    m = np.concatenate([np.concatenate([zero, z], 2), np.concatenate([y, zero], 2)], 1)
    # d/dz [V; I] = -[[0, Z], [Y, 0]] [V; I]: chain matrix expm(-M l)
    phi = expm(-m * ln["length"])                      # batched over frequency
    p11, p12, p21, p22 = phi[:, :n, :n], phi[:, :n, n:], phi[:, n:, :n], phi[:, n:, n:]
    p21i = np.linalg.inv(p21)
    # ports 1..4 at z = 0 (currents into the line), 5..8 at z = l (currents into the line)
    top = np.concatenate([-p21i @ p22, -p21i], 2)
    bot = np.concatenate([p12 - p11 @ p21i @ p22, -p11 @ p21i], 2)
    return np.concatenate([top, bot], 1)


def network(f):
    """Single-ended 8-port Network (50 ohm) of the channel at frequencies f (Hz, > 0)."""
    ln = line()
    zm = _zmatrix(np.asarray(f, float), ln)
    names = [f"n_{x}" for x in NAMES] + [f"r_{x}" for x in NAMES]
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
# line's delay and echoes) to 60 GHz, where the victim's Sdd21 is negligible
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

"""Board channel of ara-lock: two coupled differential striplines (victim and aggressor).

This file states the stack-up and turns it into per-unit-length RLGC matrices.
`model/channel.py` takes the same per-unit-length impedance and admittance from here and
computes the line's S-parameters with scikit-rf; this file then writes the ngspice
netlist `channel/stripline.sp` (generated: run `python3 channel/stripline.py`) as
scikit-rf's vector fit of those S-parameters, with the line's delay taken out and
realised by lossless T lines (design review L6: the RLGC ladder of 276 sections cost
~390 CPU-s over a lane's 1100 bits, the fit ~65 CPU-s, and the ladder's own cut-off put
its loss 0.14 dB and its pulse 3.2 % off the line it stood for). So the netlist and the
model share one set of numbers, and pulse_match holds the one to the other.
`python3 channel/stripline.py --ladder FILE` still writes the ladder, for comparison.

Stack-up (symmetric stripline, inhomogeneous dielectric):
    plane
    prepreg  h_pp, er_pp   (resin-rich, fills between the traces)
    traces   w, t; order vp -- s -- vn -- d -- ap -- s -- an
    core     h_core, er_core
    plane
Capacitance: zero-thickness coupled-stripline formulas of Cohn (even and odd mode
impedances from complete elliptic integrals) give the vacuum capacitance matrix C0 of
each neighbouring pair; the ground part of the field sees the mean of core and prepreg,
the edge-coupled part between traces sees mostly the prepreg (er_mut), so the
capacitive coupling ratio is below the inductive one and far-end crosstalk appears, as
it does in a real inhomogeneous stack. L = mu0 eps0 inv(C0).
Conductor loss: R(f) = Rdc + k_r * sqrt(pi f mu0 rho) / (2 (w + t)) per trace, the factor
k_r covering the return current in the planes and roughness. Dielectric loss: tan_d on
every capacitance. Both are realised as causal branch networks (R||L series branches for
the skin effect, series R-C shunt branches for the dielectric) fitted once over
50 MHz to 30 GHz; those branch values ARE the channel (model and netlist use them).
"""
import math
import os
import sys
from pathlib import Path

# One BLAS thread, set before numpy loads: the vector fit's poles depend on the order of
# the sums, and with several threads the fit of block A came out with other poles
# (83.2 GHz top pole with one thread, 238 GHz with eight; 2026-12-20), so the netlist
# would depend on the machine that wrote it.
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_v] = "1"

import numpy as np
from scipy.optimize import nnls
from scipy.special import ellipk

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
C_LIGHT = 1 / math.sqrt(MU0 * EPS0)

# ---- stack-up (SI units) ----
STACK = dict(
    w=80e-6,          # trace width: 3.1 mil, for about 100 ohm differential
    t=17e-6,          # half-ounce copper
    s=100e-6,         # spacing inside a pair
    d=80e-6,          # spacing between the victim and aggressor pairs (dense routing)
    h_core=75e-6,     # core below the traces
    h_pp=75e-6,       # prepreg above the traces
    er_core=3.9,
    er_pp=3.4,
    er_mut=2.9,       # effective permittivity of the trace-to-trace (edge) field: resin-rich gap
    tan_d=0.035,      # loss tangent of both layers (a lossy, low-cost laminate)
    rho=1.72e-8,      # copper resistivity
    k_r=1.7,          # skin-effect factor: plane return current and roughness
    length=None,      # set by LENGTH below, solved for 14.0 dB at 4 GHz
)
LENGTH = 0.3453       # m; the line (and its fitted netlist) loses 13.93 dB at 4 GHz (the old 8 ps ladder 14.07 dB)
F_REF = 4e9
N_COND = 4            # vp vn ap an
NAMES = ["vp", "vn", "ap", "an"]

SKIN_POLES = [0.12e9, 0.8e9, 5e9, 35e9]          # corner frequencies of R||L branches
DIEL_POLES = [0.2e9, 3e9, 40e9]                 # corner frequencies of R-C branches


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


def write_ladder(path, td_sec=8e-12, lump=4):
    """Ladder of sections of about td_sec delay each; the loss networks of `lump`
    consecutive sections are lumped into the last of them (loss per section is small,
    so lumping changes the response far less than the ladder's own cut-off does)."""
    ln = line()
    l, length = ln["L"], ln["length"]
    td = length * math.sqrt(l[0, 0] * ln["C"][0, 0])
    nsec = int(math.ceil(td / td_sec / lump)) * lump
    dx = length / nsec
    dl = dx * lump
    out = []
    out.append("* GENERATED by channel/stripline.py: do not edit; run `python3 channel/stripline.py`.")
    out.append("* Two coupled differential striplines (victim vp/vn, aggressor ap/an) as an RLGC")
    out.append(f"* ladder of {nsec} LC sections over {length*1e3:.1f} mm (delay {td*1e12:.0f} ps); every {lump}th")
    out.append("* section carries the conductor loss (DC R and skin-effect R||L branches) and the")
    out.append(f"* dielectric loss (series R-C branches on every capacitance) of {lump} sections.")
    out.append("* Board parts: ideal values, no rscale/cscale (the corners spread the receiver's R and C).")
    out.append("* Ports: transmitter (far-end) side n_*, receiver side r_*; gnd is the planes.")
    out.append(".subckt stripline n_vp n_vn n_ap n_an r_vp r_vn r_ap r_an gnd")
    for k in range(nsec):
        a = [f"n_{x}" if k == 0 else f"x{k}_{x}" for x in NAMES]
        b = [f"r_{x}" if k == nsec - 1 else f"x{k+1}_{x}" for x in NAMES]
        lossy = (k % lump) == lump - 1
        for i, x in enumerate(NAMES):
            node = a[i]
            if lossy:
                nxt = f"s{k}_{x}_0"
                out.append(f"R{k}{x} {node} {nxt} {ln['Rdc']*dl:.6g}")
                node = nxt
                for j, (r, lk) in enumerate(ln["skin"]):
                    nxt = f"s{k}_{x}_{j+1}"
                    out.append(f"Rs{k}{x}{j} {node} {nxt} {r*dl:.6g}")
                    out.append(f"Ls{k}{x}{j} {node} {nxt} {lk*dl:.6g}")
                    node = nxt
            out.append(f"L{k}{x} {node} {b[i]} {l[i, i]*dx:.6g}")
        for i in range(N_COND):
            for j in range(i + 1, N_COND):
                kk = l[i, j] / math.sqrt(l[i, i] * l[j, j])
                if abs(kk) > 1e-4:
                    out.append(f"K{k}{NAMES[i]}{NAMES[j]} L{k}{NAMES[i]} L{k}{NAMES[j]} {kk:.6f}")
        # pi sections: half of the first section's capacitance sits on the input ports and
        # half of the last one's on the output ports, so both ends see the line's impedance
        ends = [(b, 0.5 if k == nsec - 1 else 1.0, "")]
        if k == 0:
            ends.append((a, 0.5, "i"))
        for nodes, share, sfx in ends:
            caps = [(nodes[i], "gnd", ln["Cgnd"], f"{NAMES[i]}") for i in range(N_COND)]
            for i in range(N_COND):
                for j in range(i + 1, N_COND):
                    if ln["Cmut"][i, j] > 0:
                        caps.append((nodes[i], nodes[j], ln["Cmut"][i, j], f"{NAMES[i]}{NAMES[j]}"))
            for n1, n2, cval, tag in caps:
                tag = tag + sfx
                out.append(f"C{k}{tag} {n1} {n2} {cval*ln['chf_frac']*dx*share:.6g}")
                if lossy:
                    for j, (ck, tau) in enumerate(ln["diel"]):
                        cb = cval * ck * dl
                        out.append(f"Cd{k}{tag}{j} {n1} d{k}{tag}{j} {cb:.6g}")
                        out.append(f"Rd{k}{tag}{j} d{k}{tag}{j} {n2} {tau/cb:.6g}")
    out.append(".ends stripline")
    Path(path).write_text("\n".join(out) + "\n")
    return nsec, td


# ---------------------------------------------------------------- vector fit (design review L6)
# The netlist the benches use is not the ladder but a rational fit of the line's own
# S-parameters (model/channel.py, from the RLGC above), with the delay taken out.
# A 4-conductor line between 50 ohm ports has, by its symmetry and reciprocity, two 4x4
# blocks: through (transmitter side to receiver side, and back) and same-side (reflection
# and near-end crosstalk). The through block arrives after the line's delay; the same-side
# block has a part at once and an echo from the far end after two delays (the trailing
# edge of the near-end crosstalk and the far end's reflection). So
#     S_through(s) = T(s) exp(-s TAU)
#     S_same(s)    = A(s) + E(s) exp(-s T_ECHO)
# with T, A, E rational (scikit-rf's vector fit, common poles a block) and the delays
# realised by lossless T lines (rel=10). A and E are split in time: A is the same-side
# impulse response before T_ECHO, continued by an exponential so that it stays smooth;
# E is the rest, from T_ECHO on. What lies beyond 3 TAU (the third transit, below 1e-3)
# is left out; pulse_match holds the netlist to the model.
Z_REF = 50.0
FIT_FMAX = 30e9          # fit band: the far end's 50 ps ramps carry nothing above it
FIT_DF = 5e6             # grid of the impulse response: 200 ns period, well past the settling
T_CONT = 2e-9            # time constant of A's continuation past T_ECHO
FIT_POLES = dict(T=(4, 12), A=(4, 30), E=(4, 10))   # (real, complex) poles of each block


def _fit_grid():
    """Frequencies of the fit: dense below 1 GHz, where the loss and echo ripple live."""
    return np.unique(np.concatenate([[0.0], np.logspace(7, 9, 41),
                                     np.arange(1.0e9, FIT_FMAX + 1, 0.1e9)]))


def fastest_delay():
    """The fastest mode's delay over the whole line at 30 GHz (from eig(L C))."""
    ln = line()
    _, y = zy([FIT_FMAX], ln)
    c_hf = (y[0] / (2j * math.pi * FIT_FMAX)).real
    ev = np.linalg.eigvals(ln["L"] @ c_hf).real
    return float(np.sqrt(ev.min()) * ln["length"])


def split_model():
    """(TAU, T_ECHO, f, T, A, E): the three 4x4 blocks on the fit grid (ports in the order
    vp vn ap an; same for both ends by the line's symmetry)."""
    from model import channel as chm            # the S-parameters of this same RLGC
    tau = math.floor((fastest_delay() - 20e-12) / 10e-12) * 10e-12
    t_echo = 2 * tau - 150e-12
    near = [chm._ORDER.index(f"n_{x}") for x in NAMES]
    far = [chm._ORDER.index(f"r_{x}") for x in NAMES]
    # impulse response of the same-side block on a 5 MHz grid to 60 GHz, tapered above
    # FIT_FMAX so that the time samples do not ring
    fg = np.arange(0, int(round(2 * FIT_FMAX / FIT_DF)) + 1) * FIT_DF
    fe = fg.copy()
    fe[0] = 1e5
    sg = chm.network(fe).s
    sg[0] = sg[0].real
    taper = np.where(fg < FIT_FMAX, 1.0,
                     np.where(fg < 2 * FIT_FMAX, 0.5 * (1 + np.cos(np.pi * (fg - FIT_FMAX) / FIT_FMAX)), 0.0))
    same = sg[:, near][:, :, near] * taper[:, None, None]
    h = np.fft.irfft(same, axis=0)
    dt = 1 / (h.shape[0] * FIT_DF)
    t = np.arange(h.shape[0]) * dt
    ks = int(round(t_echo / dt))
    h_ref = h[ks - 8:ks].mean(0)                  # smoothed value at T_ECHO
    cont = np.where(t[:, None, None] >= t_echo, h_ref * np.exp(-(t[:, None, None] - t_echo) / T_CONT), 0)
    # A: 0 to T_ECHO, then the continuation, and the wrapped negative times past half the
    # grid's period (the taper's ringing around the reflection at t = 0); E: T_ECHO to
    # half the period
    tc = t[:, None, None]
    t_end = t[-1] / 2
    ha = np.where((tc < t_echo) | (tc >= t_end), h, cont)
    he = np.where((tc >= t_echo) & (tc < t_end), h - cont, 0)
    f = _fit_grid()
    fe = f.copy()
    fe[0] = 1e5
    s = chm.network(fe).s
    s[0] = s[0].real
    T = s[:, far][:, :, near] * np.exp(2j * np.pi * f * tau)[:, None, None]
    # A and E on the fit grid by their Fourier sums, with the wrapped samples at their
    # negative times and E's delay taken out
    tn = np.where(t < t_end, t, t - h.shape[0] * dt)
    A = (np.exp(-2j * np.pi * f[:, None] * tn[None, :]) @ ha.reshape(len(t), 16)).reshape(-1, 4, 4)
    E = (np.exp(-2j * np.pi * f[:, None] * (tn[None, :] - ks * dt)) @ he.reshape(len(t), 16)).reshape(-1, 4, 4)
    A[0] = A[0].real
    E[0] = E[0].real
    return tau, ks * dt, f, T, A, E


def vector_fit(f, block, n_real, n_cmplx, spacing="lin"):
    """scikit-rf's vector fit of one 4x4 block: poles, residues (16 x poles), constants."""
    import logging
    import warnings
    import skrf as rf
    from skrf.vectorFitting import VectorFitting
    logging.getLogger("skrf").setLevel(logging.ERROR)
    nw = rf.Network(frequency=rf.Frequency.from_f(f, unit="hz"), s=block, z0=Z_REF)
    vf = VectorFitting(nw)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        vf.vector_fit(n_poles_real=n_real, n_poles_cmplx=n_cmplx, init_pole_spacing=spacing)
    return vf.poles, vf.residues, vf.constant_coeff


def rational(poles, res, d, f):
    """Response (len(f) x 4 x 4) of a fitted block; complex poles stand for their pairs."""
    s = 2j * np.pi * np.asarray(f)[:, None]
    out = np.zeros((len(f), 16), complex) + d[None, :]
    for k, p in enumerate(poles):
        if p.imag == 0:
            out += res[:, k][None, :] / (s - p.real)
        else:
            out += res[:, k][None, :] / (s - p) + np.conj(res[:, k])[None, :] / (s - np.conj(p))
    return out.reshape(len(f), 4, 4)


def fitted():
    """The three fitted blocks and their delays (deterministic: same numbers every run)."""
    tau, t_echo, f, T, A, E = split_model()
    fits = {k: vector_fit(f, blk, *FIT_POLES[k]) for k, blk in (("T", T), ("A", A), ("E", E))}
    return dict(tau=tau, t_echo=t_echo, f=f, data=dict(T=T, A=A, E=E), fits=fits)


def fit_s(fitd, f):
    """8-port S (model/channel.py's port order) of the fitted netlist, for checks."""
    from model import channel as chm
    near = [chm._ORDER.index(f"n_{x}") for x in NAMES]
    far = [chm._ORDER.index(f"r_{x}") for x in NAMES]
    s = 2j * np.pi * np.asarray(f)
    T = rational(*fitd["fits"]["T"], f) * np.exp(-s * fitd["tau"])[:, None, None]
    S_same = rational(*fitd["fits"]["A"], f) + rational(*fitd["fits"]["E"], f) * np.exp(-s * fitd["t_echo"])[:, None, None]
    out = np.zeros((len(f), 8, 8), complex)
    for a, b in ((near, near), (far, far)):
        out[np.ix_(range(len(f)), a, b)] = S_same
    out[np.ix_(range(len(f)), far, near)] = T
    out[np.ix_(range(len(f)), near, far)] = np.transpose(T, (0, 2, 1))
    return out


def _g(name, nplus, nminus, ctrl, gm):
    return f"{name} {nplus} {nminus} {ctrl} gnd {gm:.7g}"


def write_fit(path):
    """Write the fitted netlist. Each port k: node P, Z_REF to node m_k, and m_k = 2 b_k
    (E source), so that the incident wave a_k = v(P) - v(m_k)/2. Each a_k drives, for each
    fitted block, a set of states (a node with C_ST to gnd a state: a real pole is one RC
    node, a complex pair two nodes coupled by transconductances); b_k is the sum of the
    states' contributions (transconductances into a 1 ohm node). Delays: a_k drives a
    lossless T line (rel=10) into its matched load, and the delayed wave drives the
    block's states."""
    fd = fitted()
    tau, t_echo = fd["tau"], fd["t_echo"]
    ports = [f"n_{x}" for x in NAMES] + [f"r_{x}" for x in NAMES]
    side = lambda k: k // 4          # 0: transmitter side, 1: receiver side
    C_ST = 1e-12
    out = []
    out.append("* GENERATED by channel/stripline.py: do not edit; run `python3 channel/stripline.py`.")
    out.append("* Two coupled differential striplines (victim vp/vn, aggressor ap/an), "
               f"{LENGTH*1e3:.1f} mm, 14 dB at 4 GHz:")
    out.append("* scikit-rf's vector fit of the S-parameters that model/channel.py computes from the")
    out.append("* RLGC of channel/stripline.py (design review L6), 50 ohm ports:")
    out.append(f"*   through   = T(s) exp(-s {tau*1e12:.0f}p)      (lossless T lines, rel=10, carry the delay)")
    out.append(f"*   same side = A(s) + E(s) exp(-s {t_echo*1e12:.2f}p)  (reflection, near-end crosstalk, far-end echo)")
    for k in ("T", "A", "E"):
        p, _, _ = fd["fits"][k]
        nr = int(np.sum(p.imag == 0))
        out.append(f"*   {k}: {nr} real poles and {len(p) - nr} complex pairs, "
                   f"{abs(p).min()/2/math.pi/1e9:.3g} to {abs(p).max()/2/math.pi/1e9:.3g} GHz")
    out.append("* Each port: 50 ohm to m_k, m_k = 2 b_k; incident wave a_k = v(port) - v(m_k)/2 = v(port) - v(b_k).")
    out.append("* States: a node with 1 pF to gnd a state, scaled by its pole; numerical parts, not")
    out.append("* board parts, so no rscale/cscale and no wire load (the board has none either).")
    out.append("* Ports: transmitter (far-end) side n_*, receiver side r_*; gnd is the planes.")
    out.append(".subckt stripline " + " ".join(ports) + " gnd")
    for k, pn in enumerate(ports):
        out.append(f"Rp{k} {pn} m{k} {Z_REF:g}")
        out.append(f"Ep{k} m{k} gnd b{k} gnd 2")
        # a_k = v(P) - v(m_k)/2 = v(P) - v(b_k): a linear E source with a differential
        # control (a poly form would become an XSPICE device, and with one in the
        # circuit ngspice cuts the time-step tolerance trtol to 1 for the whole lane)
        out.append(f"Ea{k} a{k} gnd {pn} b{k} 1")
        out.append(f"Rb{k} b{k} gnd 1")
        for tag, td in (("t", tau), ("e", t_echo)):
            out.append(f"T{tag}{k} a{k} gnd a{tag}{k} gnd z0={Z_REF:g} td={td:.6e} rel=10")
            out.append(f"R{tag}{k} a{tag}{k} gnd {Z_REF:g}")
    nterm = 0
    for blk, src_tag in (("A", ""), ("E", "e"), ("T", "t")):
        poles, res, d = fd["fits"][blk]
        for j in range(8):
            u = f"a{src_tag}{j}"
            outs = [i for i in range(8) if (side(i) != side(j)) == (blk == "T")]
            states = []                          # (node, weight per 16-entry column)
            for q, p in enumerate(poles):
                x = f"x{blk}{j}_{q}"
                w0 = abs(p)
                if p.imag == 0:
                    # C x' = -C w0 x + C w0 u  ->  x = u w0/(s + w0); term r/(s-p) u = x r/w0
                    out.append(f"C{x} {x} gnd {C_ST:g}")
                    out.append(f"R{x} {x} gnd {1/(C_ST*w0):.7g}")
                    out.append(_g(f"G{x}", "gnd", x, u, C_ST * w0))
                    states.append((x, res[:, q].real / w0))
                else:
                    # complex pair, state z = u w0/(s - p) = xr + j xi:
                    # xr' = sr xr - si xi + w0 u,  xi' = si xr + sr xi;
                    # r/(s-p) + conj = 2 Re(r z)/w0 = (2 rr xr - 2 ri xi)/w0
                    sr, si = p.real, p.imag
                    xr, xi = x + "r", x + "i"
                    for n in (xr, xi):
                        out.append(f"C{n} {n} gnd {C_ST:g}")
                        out.append(f"R{n} {n} gnd {1/(-C_ST*sr):.7g}")
                    out.append(_g(f"G{xr}u", "gnd", xr, u, C_ST * w0))
                    out.append(_g(f"G{xr}c", xr, "gnd", xi, C_ST * si))
                    out.append(_g(f"G{xi}c", "gnd", xi, xr, C_ST * si))
                    states.append((xr, 2 * res[:, q].real / w0))
                    states.append((xi, -2 * res[:, q].imag / w0))
            for i in outs:
                col = (i % 4) * 4 + (j % 4)       # block entry (receiving conductor, driving conductor)
                for x, wgt in states:
                    if abs(wgt[col]) > 1e-7:
                        out.append(_g(f"Go{nterm}", "gnd", f"b{i}", x, wgt[col]))
                        nterm += 1
                if abs(d[col]) > 1e-7:
                    out.append(_g(f"Go{nterm}", "gnd", f"b{i}", u, d[col].real))
                    nterm += 1
    out.append(".ends stripline")
    Path(path).write_text("\n".join(out) + "\n")
    return fd


def check_fit(fd):
    """Largest error of the fitted 8-port against the model over the fit band, and the
    largest singular value (passivity) over a dense grid up to 60 GHz."""
    from model import channel as chm
    f = fd["f"]
    fe = f.copy()
    fe[0] = 1e5
    s = chm.network(fe).s
    s[0] = s[0].real
    err = np.max(np.abs(fit_s(fd, f) - s))
    fd_ = np.linspace(1e6, 60e9, 3000)
    smax = np.max(np.linalg.svd(fit_s(fd, fd_), compute_uv=False))
    return err, smax


if __name__ == "__main__":
    if __package__ in (None, ""):
        # run as a file (`python3 channel/stripline.py`): the fit needs model/, so run this
        # module again as part of the project's package tree, from the project's root
        import subprocess
        root = Path(__file__).resolve().parents[1]
        sys.exit(subprocess.call([sys.executable, "-m", "channel.stripline", *sys.argv[1:]], cwd=root))
    args = sys.argv[1:]
    if args[:1] == ["--ladder"]:
        # the RLGC ladder (the netlist before the fit), for a designer's comparison only
        dst = Path(args[1])
        n, td = write_ladder(dst)
        print(f"wrote {dst}: ladder of {n} sections, delay {td*1e12:.0f} ps")
        sys.exit(0)
    dst = Path(args[0]) if args else Path(__file__).with_name("stripline.sp")
    fd = write_fit(dst)
    err, smax = check_fit(fd)
    print(f"wrote {dst}: vector fit, delay {fd['tau']*1e12:.0f} ps, echo {fd['t_echo']*1e12:.1f} ps, "
          f"largest |S error| {err:.2e} to {FIT_FMAX/1e9:.0f} GHz, largest singular value {smax:.4f}")

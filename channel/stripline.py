"""Board channel of ara-lock: two coupled differential striplines (victim and aggressor).

This file states the stack-up, turns it into per-unit-length RLGC matrices, and writes
the ngspice ladder `channel/stripline.sp` (generated: run `python3 channel/stripline.py`).
`model/channel.py` takes the same per-unit-length impedance and admittance from here and
computes the line's S-parameters with scikit-rf, so the netlist and the model share one
set of numbers.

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
import sys
from pathlib import Path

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
LENGTH = 0.3453       # m; the line alone loses 13.93 dB at 4 GHz, its 8 ps ladder 14.07 dB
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


def write_netlist(path, td_sec=8e-12, lump=4):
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


if __name__ == "__main__":
    dst = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("stripline.sp")
    n, td = write_netlist(dst)
    ln = line()
    print(f"wrote {dst}: {n} sections, delay {td*1e12:.0f} ps, "
          f"Z0 single {math.sqrt(ln['L'][0,0]/ln['C'][0,0]):.1f} ohm")

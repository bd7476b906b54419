"""Helpers the benches share: crossings, PRBS, SI numbers, rx_lane's defaults, the pump window."""
import re

import numpy as np

from benches import spice


# ---------------------------------------------------------------- crossings
def crossings(t, v, level=0.0, direction=0, zero_above=False, with_direction=False):
    """Times where v crosses level, linearly interpolated on v - level.

    direction 0: either way (a sample on the level starts no crossing); +1: rising (below
    to at-or-above); -1: falling (above to at-or-below, or with zero_above, at-or-above to
    below). with_direction also returns whether each crossing rises."""
    s = v - level
    if direction > 0:
        sel = (s[:-1] < 0) & (s[1:] >= 0)
    elif direction < 0:
        sel = (s[:-1] >= 0) & (s[1:] < 0) if zero_above else (s[:-1] > 0) & (s[1:] <= 0)
    else:
        sel = (np.sign(s[:-1]) != np.sign(s[1:])) & (s[:-1] != 0)
    i = np.nonzero(sel)[0]
    tc = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    return (tc, s[i + 1] > 0) if with_direction else tc


def threshold_crossings(t, v, th=0.0):
    """Times where v > th changes, interpolated on v itself, and whether each rises
    (the selector bench's CMOS-threshold reading)."""
    s = v > th
    i = np.nonzero(s[1:] != s[:-1])[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]), s[i + 1]


# ---------------------------------------------------------------- PRBS
# (polynomial taps, register length) for x^n + x^m + 1
PRBS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}


def prbs(order, nbits, state):
    """nbits of PRBS order (7, 15, 31) from LFSR start state (0 taken as 1)."""
    n, m = PRBS[order]
    s = state & ((1 << n) - 1) or 1
    out = np.empty(nbits, np.int8)
    for i in range(nbits):
        b = ((s >> (n - 1)) ^ (s >> (m - 1))) & 1
        s = ((s << 1) | b) & ((1 << n) - 1)
        out[i] = b
    return out


# ---------------------------------------------------------------- SI numbers
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def si(tok):
    """A SPICE number with its scale suffix (10p, 1.2meg, 5fF); ValueError if it is none."""
    m = _NUM.match(str(tok).strip())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def rx_lane_params():
    """rx_lane's parameter defaults (loop filter, pump units, trim LSB): the IP's own values."""
    text = (spice.ROOT / "rx" / "rx_lane.sp").read_text()
    m = re.search(r"params:\s*(.*)", text)
    if not m:
        raise spice.SimError("rx_lane.sp states no parameter defaults")
    vals = {}
    for k, v in re.findall(r"(\w+)=(\S+)", m.group(1)):
        try:
            vals[k] = si(v)
        except ValueError:
            raise spice.SimError(f"rx_lane default {k}={v} is not a number") from None
    for k in ("lf_r", "lf_c1", "lf_c2", "cp_n", "lt_lsb"):
        if k not in vals:
            raise spice.SimError(f"rx_lane.sp states no default for {k}")
    if vals["cp_n"] != int(vals["cp_n"]):
        raise spice.SimError("rx_lane.sp states no whole cp_n")
    return vals


# ---------------------------------------------------------------- pump window
def pump_window(rd, c, ncp, inside=False):
    """The charge pump's compliance window at ncp units (deck common/pump_window): each
    steered current within 10 % of its value at vhold = vdd/2. Returns dict(vlo, vhi,
    iup, icp) and CPU-s; inside: fail when the window reaches the sweep's end."""
    vdd = c["vdd"]
    body = spice.deck_text("common", "pump_window", NCP=int(ncp), VDD=f"{vdd:.4f}")
    d = spice.write_deck(rd, "pump_window", body, c)
    _, _, cpu = spice.run(rd, d)
    w = spice.read_wrdata(rd / "pump_window.dat")
    v = w[[k for k in w if k not in ("iup", "idn")][0]]
    iup, idn = w["iup"], w["idn"]
    m = int(np.argmin(np.abs(v - vdd / 2)))
    u0, d0 = iup[m], idn[m]
    if not (u0 > 0 and d0 > 0):
        raise spice.Unmeasured("pump_window: no pump current at vhold")
    ok = (np.abs(iup / u0 - 1) <= 0.1) & (np.abs(idn / d0 - 1) <= 0.1)
    lo = hi = m
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(v) - 1 and ok[hi + 1]:
        hi += 1
    if inside and (lo == 0 or hi == len(v) - 1):
        raise spice.Unmeasured("pump_window: the window reaches the sweep's end")
    return dict(vlo=float(v[lo]), vhi=float(v[hi]), iup=u0, icp=d0), cpu

"""Far-end sources of ara-lock (Specification, Part 2, "Corners and conditions").

Each source is a 50 ohm-per-side Thevenin driver whose open-circuit differential voltage
is twice the 0.45 Vppd it gives into a matched 100 ohm differential load, with 150 fF of
pad capacitance per side (in the deck), linear edges whose 20-80 % time into that load is
30 ps, and 0.5 ps rms random jitter on every edge drawn from a seeded generator. Every
source idles at 0 V differential for 2 ns before its first bit. The victim sends PRBS7,
the far-end aggressor PRBS15 from another seed with its bit clock 0.37 UI later, the
near-end aggressor PRBS31.
"""
import numpy as np

UI = 125e-12            # 8 Gb/s exactly
SWING_PPD = 0.45        # into the matched load
IDLE = 2e-9
RJ_RMS = 0.5e-12
RAMP = 50e-12           # linear ramp, 0-100 %; 20-80 % into the loaded pads is 30 ps (row tx_edge)

# (polynomial taps, register length) for x^n + x^m + 1
PRBS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}

SOURCES = {
    # name: (PRBS order, LFSR start state, jitter seed, offset in UI)
    "victim": (7, 0x7F, 1007, 0.0),
    "aggressor": (15, 0x1ACE, 1015, 0.37),
    "near": (31, 0x2468ACE, 1031, 0.0),
}


def prbs(order, nbits, state):
    n, m = PRBS[order]
    s = state & ((1 << n) - 1) or 1
    out = np.empty(nbits, np.int8)
    for i in range(nbits):
        b = ((s >> (n - 1)) ^ (s >> (m - 1))) & 1
        s = ((s << 1) | b) & ((1 << n) - 1)
        out[i] = b
    return out


def edges(bits, t0, seed, ramp=RAMP, rj=RJ_RMS):
    """PWL points (t, v_diff_open) for bits starting at t0; first bit at t0 + IDLE."""
    rng = np.random.default_rng(seed)
    amp = SWING_PPD          # open-circuit differential: +-0.45 V (2 x 0.225 V)
    lv = lambda b: amp if b else -amp
    pts = [(0.0, 0.0), (t0 + IDLE - ramp / 2, 0.0)]
    prev = None
    for i, b in enumerate(bits):
        t = t0 + IDLE + i * UI + rng.normal(0, rj)
        if prev is None:
            pts.append((t + ramp / 2, lv(b)))
        elif b != prev:
            pts.append((t - ramp / 2, lv(prev)))
            pts.append((t + ramp / 2, lv(b)))
        prev = b
    return pts


def bits_for(name, nbits):
    order, state, _, _ = SOURCES[name]
    return prbs(order, nbits, state)


def pwl_points(name, nbits):
    order, state, seed, off = SOURCES[name]
    return edges(prbs(order, nbits, state), off * UI, seed)


def spice_source(name, nodep, noden, nbits, cm=0.0):
    """Two PWL voltage sources (one per side) of the open-circuit source, as deck text."""
    pts = pwl_points(name, nbits)
    lines = []
    for node, sign in ((nodep, 1), (noden, -1)):
        body = " ".join(f"{t:.5e} {cm + sign * v / 2:.5f}" for t, v in pts)
        # wrap long PWL lines with continuation lines
        words = body.split()
        chunks = [" ".join(words[i:i + 16]) for i in range(0, len(words), 16)]
        lines.append(f"V{name}{'p' if sign > 0 else 'n'} {node} 0 PWL(" + chunks[0])
        lines.extend("+ " + c for c in chunks[1:])
        lines.append("+ )")
    return "\n".join(lines) + "\n"

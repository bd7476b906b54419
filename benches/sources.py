"""Far-end sources: 50 ohm Thevenin drivers, 0.45 Vppd, 30 ps edges, 0.5 ps rms seeded jitter;
victim PRBS7, far-end aggressor PRBS15 0.37 UI later, near-end aggressor PRBS31. Designer's
knobs (ARA_AGG_SEED, ARA_AGG_OFFSET, ARA_NEAR_SEED, ARA_PPM) are refused under signoff."""
import os

import numpy as np

from benches.signals import prbs

UI = 125e-12            # 8 Gb/s exactly
SWING_PPD = 0.45        # into the matched load
IDLE = 2e-9
RJ_RMS = 0.5e-12
RAMP = 50e-12           # linear ramp, 0-100 %; 20-80 % into the loaded pads is 30 ps (row tx_edge)

SOURCES = {
    # name: (PRBS order, LFSR start state, jitter seed, offset in UI)
    "victim": (7, 0x7F, 1007, 0.0),
    "aggressor": (15, 0x1ACE, 1015, 0.37),
    "near": (31, 0x2468ACE, 1031, 0.0),
}


KNOBS = ("ARA_AGG_SEED", "ARA_AGG_OFFSET", "ARA_NEAR_SEED", "ARA_PPM")


class KnobError(RuntimeError):
    """A designer's stimulus knob set under signoff."""


def _knobs():
    set_ = {k: os.environ[k] for k in KNOBS if os.environ.get(k)}
    if set_ and os.environ.get("SIGNOFF_NETLIST"):
        raise KnobError(f"stimulus knobs {sorted(set_)} are set under signoff: the signed-off "
                        "stimulus is the project's own")
    return set_


def ppm():
    """The far end's rate error in ppm (0: 8 Gb/s exactly, the project's stimulus)."""
    return float(_knobs().get("ARA_PPM", 0))


def ui_of(name):
    """Bit time of a source: the far end's (victim, aggressor) moves with ARA_PPM."""
    return UI / (1 + ppm() * 1e-6) if name in ("victim", "aggressor") else UI


def source(name):
    """(PRBS order, LFSR start state, jitter seed, offset in UI) with the knobs applied."""
    order, state, seed, off = SOURCES[name]
    k = _knobs()
    if name == "aggressor":
        if "ARA_AGG_SEED" in k:
            n = int(k["ARA_AGG_SEED"])
            state, seed = (0x1ACE * (n + 1) + 0x2B3) & 0x7FFF or 1, 1015 + 1000 * n
        off = float(k.get("ARA_AGG_OFFSET", off))
    if name == "near" and "ARA_NEAR_SEED" in k:
        n = int(k["ARA_NEAR_SEED"])
        state, seed = (0x2468ACE * (n + 1) + 0x1357) & 0x7FFFFFFF or 1, 1031 + 1000 * n
    return order, state, seed, off


def describe():
    """One line naming the stimulus (for the run's log and the datasheet)."""
    k = _knobs()
    return ("project's own" if not k else
            ", ".join(f"{x.lower().replace('ara_', '')}={k[x]}" for x in KNOBS if x in k))


def edges(bits, t0, seed, ramp=RAMP, rj=RJ_RMS, ui=UI):
    """PWL points (t, v_diff_open) for bits starting at t0; first bit at t0 + IDLE. A bit
    of None is an idle bit time (0 V differential, the far end not driving): the source
    ramps to 0 V at its start and out again at the next bit's."""
    rng = np.random.default_rng(seed)
    amp = SWING_PPD          # open-circuit differential: +-0.45 V (2 x 0.225 V)
    lv = lambda b: 0.0 if b is None else (amp if b else -amp)
    pts = [(0.0, 0.0), (t0 + IDLE - ramp / 2, 0.0)]
    prev = None
    for i, b in enumerate(bits):
        t = t0 + IDLE + i * ui + rng.normal(0, rj)
        if i == 0:
            pts.append((t + ramp / 2, lv(b)))
        elif b != prev:
            pts.append((t - ramp / 2, lv(prev)))
            pts.append((t + ramp / 2, lv(b)))
        prev = b
    return pts


def bits_for(name, nbits):
    order, state, _, _ = source(name)
    return prbs(order, nbits, state)


def with_gap(name, nbits, gap):
    """The source's bits with an idle gap: gap = (k0, n), bits k0 .. k0 + n - 1 idle (None),
    then the pattern again from its start state (bit k0 + n is the pattern's bit 0), on the
    same bit grid; nbits in all."""
    order, state, _, _ = source(name)
    k0, n = gap
    if not (0 < k0 and 0 < n and k0 + n < nbits):
        raise ValueError(f"{name}: gap {gap} is not inside {nbits} bits")
    return (list(prbs(order, k0, state)) + [None] * n +
            list(prbs(order, nbits - k0 - n, state)))


def pwl_points(name, nbits, gap=None):
    order, state, seed, off = source(name)
    ui = ui_of(name)
    bits = prbs(order, nbits, state) if gap is None else with_gap(name, nbits, gap)
    return edges(bits, off * ui, seed, ui=ui)


def spice_source(name, nodep, noden, nbits, cm=0.0, gap=None):
    """Two PWL voltage sources (one per side) of the open-circuit source, as deck text.
    gap: (k0, n) bits idle at 0 V differential (with_gap); None, the lane's stimulus."""
    pts = pwl_points(name, nbits, gap)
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

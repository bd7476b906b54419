"""Bench `latch` of ara-lock: the data latches' resolve time at the corner that signoff gives
(Specification, Part 2, row latch_resolve; with wire = 2, row latch_resolve_wire2).

    python3 -m benches.latch

Deck latch/resolve: the detector (pd) as rx_lane loads it (trim DACs at code 0, the
demultiplexer's converters, the charge pump), bias from bias_gen, an ideal 4 GHz CML clock
and a +-10 mV differential input that flips during the measured latch's hold and is
settled 167.5 ps before its sampling edge. Two runs: one for L1 (samples as ck - ckb
crosses 0 downward), one for L2 (upward).

Figures, over the last four sampling edges of each latch (after 1.3 ns):
  resolve_ps     sampling edge (ck - ckb = 0) to 80 % of the full differential output,
                 worst over both latches and both signs (row latch_resolve)
  full_swing_v   the full differential output: mean of the held extremes' magnitudes
  held_swing_v   the smaller held extreme |q - qb| (design review L1: >= 0.3 V)
  track_gain     |q - qb| / |d - db| at the sampling edge (small-signal, 10 mV)
Prints every figure as `name = number` and cpu_s; exits non-zero when a simulation fails,
a latch decides the wrong sign, or a figure cannot be measured.
"""
import re
import sys

import numpy as np

from benches import spice

VIN = 0.010                # Specification, Part 2: 10 mV differential input
PERIOD = 250e-12           # 4 GHz clock
T_L1 = 137.5e-12           # ck - ckb crosses 0 downward at T_L1 + n PERIOD (L1 samples)
T_L2 = 12.5e-12            # ... upward at T_L2 + n PERIOD (L2 samples)
TSTOP = 2.4e-9
T_READ = 1.3e-9            # edges read after the bias and the latches' tails have settled
FRACTION = 0.8             # Specification: to 80 % of full output swing


def rx_lane_params():
    """rx_lane's own parameter defaults (trim LSB, pump units): the IP's values, from rx/."""
    text = (spice.ROOT / "rx" / "rx_lane.sp").read_text()
    m = re.search(r"params:\s*(.*)", text)
    if not m:
        raise spice.SimError("rx_lane.sp states no parameter defaults")
    return dict(re.findall(r"(\w+)=(\S+)", m.group(1)))


def resolve(t, q, d, edges):
    """For each sampling edge: time to FRACTION of the full output, held extreme, gain."""
    held, sgn, gain = [], [], []
    for te in edges:
        s = np.sign(np.interp(te, t, d))
        w = (t >= te) & (t <= te + PERIOD / 2)
        held.append(float(np.max(s * q[w])))
        sgn.append(s)
        gain.append(abs(np.interp(te, t, q)) / abs(np.interp(te, t, d)))
    held = np.array(held)
    if np.any(held <= 0):
        raise spice.SimError("latch: a latch held the wrong sign")
    full = float(np.mean(held))
    out = []
    for te, s in zip(edges, sgn):
        w = (t >= te) & (t <= te + PERIOD / 2)
        tw, qw = t[w], s * q[w]
        k = np.nonzero(qw >= FRACTION * full)[0]
        if len(k) == 0 or k[0] == 0:
            raise spice.Unmeasured(f"latch: the output never reached {FRACTION:.0%} after {te * 1e12:.1f} ps")
        i = k[0]
        out.append(tw[i - 1] + (FRACTION * full - qw[i - 1]) * (tw[i] - tw[i - 1]) / (qw[i] - qw[i - 1]) - te)
    return np.array(out), held, full, np.array(gain)


def body(rd):
    p = rx_lane_params()
    cpu = 0.0
    res, helds, fulls, gains = [], [], [], []
    for name, td, t0, qp, qn in (("l1", "190p", T_L1, "xpd.l1p", "xpd.l1n"),
                                 ("l2", "65p", T_L2, "xpd.l2p", "xpd.l2n")):
        b = spice.deck_text("latch", "resolve", VIN=VIN, TD=td, LSB=p["lt_lsb"], NCP=p["cp_n"],
                            TSTOP=f"{TSTOP * 1e9:.2f}n")
        deck = spice.write_deck(rd, f"resolve_{name}", b, parents=["pd"])
        _, _, c = spice.run(rd, deck)
        cpu += c
        w = spice.read_wrdata(rd / "latch.dat")
        t = w["time"]
        ckd = w["v(ck)"] - w["v(ckb)"]
        q = w[f"v({qp})"] - w[f"v({qn})"]
        d = w["v(d)"] - w["v(db)"]
        # sampling edges: crossings of ck - ckb through 0 in the latch's direction
        s = ckd > 0
        i = np.nonzero(s[1:] != s[:-1])[0]
        tc = t[i] - ckd[i] * (t[i + 1] - t[i]) / (ckd[i + 1] - ckd[i])
        down = s[i]
        tc = tc[down] if name == "l1" else tc[~down]
        tc = tc[(tc > T_READ) & (tc < TSTOP - PERIOD / 2)]
        if len(tc) < 3:
            raise spice.Unmeasured(f"latch {name}: {len(tc)} sampling edges")
        if np.max(np.abs((tc - t0) / PERIOD - np.round((tc - t0) / PERIOD))) > 0.05:
            raise spice.Unmeasured(f"latch {name}: sampling edges off the clock's grid")
        r, held, full, g = resolve(t, q, d, tc)
        spice.fig(f"resolve_{name}_ps", float(np.max(r)) * 1e12)
        spice.fig(f"full_swing_{name}_v", full)
        res.append(float(np.max(r)))
        helds.append(float(np.min(held)))
        fulls.append(full)
        gains.append(float(np.min(g)))
    spice.fig("vin_mv", VIN * 1e3)
    spice.fig("resolve_ps", max(res) * 1e12)
    spice.fig("full_swing_v", min(fulls))
    spice.fig("held_swing_v", min(helds))
    spice.fig("track_gain", min(gains))
    return cpu


if __name__ == "__main__":
    sys.exit(spice.bench_main("latch", body))

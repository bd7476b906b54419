"""Bench `latch`: the data latches' resolve time, the pump's ratio over the 64 mismatch seeds
and its compliance window, at signoff's corner.

    python3 -m benches.latch
"""
import re
import sys

import numpy as np

from benches import mismatch, signals, spice

VIN = 0.010                # Specification, Part 2: 10 mV differential input
PERIOD = 250e-12           # 4 GHz clock
T_L1 = 137.5e-12           # ck - ckb crosses 0 downward at T_L1 + n PERIOD (L1 samples)
T_L2 = 12.5e-12            # ... upward at T_L2 + n PERIOD (L2 samples)
TSTOP = 2.4e-9
T_READ = 1.3e-9            # edges read after the bias and the latches' tails have settled
FRACTION = 0.8             # Specification: to 80 % of full output swing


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


PUMP_CELLS = ("bias_gen", "chargepump", "cps_bleed")   # rx_lane's pump, all drawn


def pump_copies(c, ncp):
    """Instances and drawn subcircuits of the 65 pump copies: tag n without mismatch (the
    cells as given), tag sK with seed K. Returns (netlist text, tags, fins, delvtrand)."""
    subs = mismatch.parse_subckts(mismatch.leaf_text(c))
    missing = [x for x in PUMP_CELLS if x not in subs]
    if missing:
        raise spice.SimError(f"latch: the leaf netlist lacks {missing}")
    glob = dict(vdd=c["vdd"], rscale=c["rscale"], cscale=c["cscale"], wire=c["wire"])
    inst = {"chargepump": {"ncp": str(ncp)}}
    fins, seed_of, defs, lines = [], [], [], []
    for seed in [0] + mismatch.SEEDS:
        names = {}
        for cell in PUMP_CELLS:
            sub = subs[cell]
            if seed == 0:
                names[cell] = cell
                continue
            ctx = dict(glob)
            ctx.update({k: mismatch.evaluate(v, ctx) for k, v in sub.params.items()})
            ctx.update({k: mismatch.evaluate(v, ctx) for k, v in inst.get(cell, {}).items()})
            body = []
            for line in sub.body:
                if line[0] in "nN":
                    kv = dict(t.split("=", 1) for t in line.split() if "=" in t)
                    kv = {k.lower(): v for k, v in kv.items()}
                    if "delvtrand" in kv:
                        raise spice.SimError(f"latch: {cell} already sets delvtrand")
                    fins.append(mismatch.evaluate(kv.get("nfin", "1"), ctx) *
                                mismatch.evaluate(kv.get("nf", "1"), ctx))
                    seed_of.append(seed)
                    line = f"{line} delvtrand=@D{len(fins) - 1}@"
                elif line[0] in "xX":
                    raise spice.SimError(f"latch: {cell} holds an instance; the copy draws devices only")
                body.append(line)
            names[cell] = f"{cell}_s{seed}"
            head = f".subckt {names[cell]} " + " ".join(sub.ports)
            if sub.params:
                head += " params: " + " ".join(f"{k}={v}" for k, v in sub.params.items())
            defs.append("\n".join([head] + body + [f".ends {names[cell]}"]))
        t = "n" if seed == 0 else f"s{seed}"
        lines += [f"Xb{t} nbc{t} nbv{t} nb{t} vdd 0 {names['bias_gen']}",
                  f"Xp{t} err errb ref refb vc{t} nb{t} vdd 0 {names['chargepump']} ncp={ncp}",
                  f"Xl{t} cps_en vb{t} nb{t} vdd 0 {names['cps_bleed']}",
                  f"Vc{t} vc{t} 0 {{vdd/2}}",
                  f"Vb{t} vb{t} 0 {{vdd/2}}"]
    dvt = mismatch.draw(fins, seed_of)
    text = "\n".join(defs + lines)
    text = re.sub(r"@D(\d+)@", lambda m: f"{dvt[int(m.group(1))]:.6e}", text)
    tags = ["n"] + [f"s{s}" for s in mismatch.SEEDS]
    return text, tags, np.array(fins), dvt


def pump(rd, c, p):
    """The pump's ratio and bleed over the 64 seeds, and its compliance window."""
    ncp = int(p["cp_n"])
    text, tags, fins, dvt = pump_copies(c, ncp)
    rd_up = "\n".join(f"let u{t} = i(vc{t})\nlet b{t} = -i(vb{t})\n"
                       f"echo \"up_{t} = $&u{t}\"\necho \"bleed_{t} = $&b{t}\"" for t in tags)
    rd_dn = "\n".join(f"let d{t} = -i(vc{t})\necho \"dn_{t} = $&d{t}\"" for t in tags)
    vdd = f"{c['vdd']:.4f}"
    b = spice.deck_text("latch", "pump_ratio", VDD=vdd, COPIES=text, READ_UP=rd_up, READ_DN=rd_dn)
    deck = spice.write_deck(rd, "pump_ratio", b, c)
    figs, _, cpu = spice.run(rd, deck)
    try:
        up = np.array([figs[f"up_{t}"] for t in tags])
        dn = np.array([figs[f"dn_{t}"] for t in tags])
        bl = np.array([figs[f"bleed_{t}"] for t in tags])
    except KeyError as e:
        raise spice.Unmeasured(f"pump_ratio: no current {e} in the log")
    if np.any(up <= 0) or np.any(dn <= 0) or np.any(bl <= 0):
        raise spice.Unmeasured("pump_ratio: a copy gives no up, down or bleed current at vhold")
    r = up / (2 * dn)
    q = bl / dn
    er = (r[1:] / r[0] - 1) * 100
    eq = (q[1:] / q[0] - 1) * 100
    spice.fig("pump_seeds", len(er))
    spice.fig("pump_sigma_mv", float(np.std(dvt * np.sqrt(fins), ddof=1)) * 1e3)
    spice.fig("pump_ratio_pct", float(np.max(np.abs(er))))
    spice.fig("pump_ratio_sigma_pct", float(np.std(er, ddof=1)))
    spice.fig("pump_ratio_lo_pct", float(np.min(er)))
    spice.fig("pump_ratio_hi_pct", float(np.max(er)))
    spice.fig("pump_ratio_nominal", float(r[0]))
    spice.fig("bleed_ratio_pct", float(np.max(np.abs(eq))))
    spice.fig("bleed_ratio_sigma_pct", float(np.std(eq, ddof=1)))
    spice.fig("icp_ua", up[0] / 2 * 1e6)
    spice.fig("idn_ua", dn[0] * 1e6)
    spice.fig("bleed_ua", bl[0] * 1e6)
    spice.fig("bleed_icp", bl[0] / (up[0] / 2))
    # compliance window of the pump without mismatch
    win, c2 = signals.pump_window(rd, c, ncp)
    spice.fig("cp_vlo_v", win["vlo"])
    spice.fig("cp_vhi_v", win["vhi"])
    return cpu + c2


def body(rd, c):
    p = signals.rx_lane_params()
    cpu = pump(rd, c, p)
    res, helds, fulls, gains = [], [], [], []
    for name, td, t0, qp, qn in (("l1", "190p", T_L1, "xpd.l1p", "xpd.l1n"),
                                 ("l2", "65p", T_L2, "xpd.l2p", "xpd.l2n")):
        b = spice.deck_text("latch", "resolve", VIN=VIN, TD=td, LSB=f"{p['lt_lsb']:g}", NCP=int(p["cp_n"]),
                            TSTOP=f"{TSTOP * 1e9:.2f}n")
        deck = spice.write_deck(rd, f"resolve_{name}", b, c, parents=["pd"])
        _, _, c_run = spice.run(rd, deck)
        cpu += c_run
        w = spice.read_wrdata(rd / "latch.dat")
        t = w["time"]
        ckd = w["v(ck)"] - w["v(ckb)"]
        q = w[f"v({qp})"] - w[f"v({qn})"]
        d = w["v(d)"] - w["v(db)"]
        # sampling edges: crossings of ck - ckb through 0 in the latch's direction
        tc, up = signals.threshold_crossings(t, ckd)
        tc = tc[~up] if name == "l1" else tc[up]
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

"""Writes model/ring_jitter.py, the ring's measured jitter at each corner, from runs of
benches/ring_jitter.py (design review P3).

    python3 -m model.ring_jitter_gen RUN [RUN ...] [--check]

Each RUN is a run folder of benches/ring_jitter.py (its ring_jitter_result.txt). At each
corner the runs are: one or more at a noise scale K > 0 and, if there, one at K = 0 (the
solver's numerical floor: the same deck and sources at zero amplitude). A corner's ring
term is taken from its run of the smallest K > 0: sigma(N) less the floor run's variance
at the same N (where the floor run reached it), over K, then kappa^2 from the fit of
sigma(N)^2 = a + kappa^2 N T over N <= cycles / 20; the period jitter likewise;
additive_fs is the fit's constant a (sigma(N)^2 = a + kappa^2 N T: the buffer's white phase
jitter, which does not accumulate) as sqrt(a / 2), reported beside kappa.
Every other run at that corner is a check: its kappa / K beside the one taken (linearity)
and the floor's share. A run of a tree that differed from its commit in rx/ or in the
bench is refused. The module is written whole, with the command and the runs in its
header; --check regenerates it in memory and fails if the file differs (it is never
edited by hand).
"""
import argparse
import math
import sys
from pathlib import Path

OUT = Path(__file__).resolve().parent / "ring_jitter.py"


def read_run(rundir):
    path = Path(rundir).resolve() / "ring_jitter_result.txt"
    if not path.exists():
        raise SystemExit(f"ring_jitter_gen: {path} does not exist (not a ring_jitter run?)")
    r = eval(path.read_text(), {})
    if not isinstance(r, dict) or "kappa2" not in r:
        raise SystemExit(f"ring_jitter_gen: {path} holds no result")
    if r["dirty"]:
        raise SystemExit(f"ring_jitter_gen: {path} is of a tree that differed from {r['commit']}")
    return r


NFIT = 20    # sigma(N) fitted for N <= cycles / NFIT (at least NFIT windows a point)


def _sub(x2, f2, k):
    return math.sqrt(max(x2 - f2, 0.0)) / k


def fit(sigma, cycles, period):
    """kappa^2 (s) and a (s^2) of sigma(N)^2 = a + kappa^2 N T, in ps^2 and cycles (the
    run's own figure was fitted in seconds, where the solve is ill-conditioned), each point
    weighted by its statistical error, about sqrt(2 N / cycles) of sigma(N)^2."""
    import numpy as np
    ns = np.array([n for n in sorted(sigma) if n <= cycles / NFIT], float)
    if len(ns) < 5:
        raise SystemExit(f"ring_jitter_gen: {len(ns)} points of sigma(N) to fit")
    y = np.array([sigma[int(n)] ** 2 for n in ns]) * 1e24
    w = 1.0 / (np.maximum(y, 1e-12) * np.sqrt(2 * ns / cycles))
    b, a = np.polyfit(ns, y, 1, w=w)
    return float(b) * 1e-24 / period, float(a) * 1e-24


def corner_entry(runs):
    main = min((r for r in runs if r["k"] > 0), key=lambda r: r["k"], default=None)
    if main is None:
        raise SystemExit(f"ring_jitter_gen: corner {runs[0]['corner']} has no run with noise (K > 0)")
    flo = [r for r in runs if r["k"] == 0]
    f = flo[0] if flo else None
    k = main["k"]
    fs = f["sigma"] if f else {}
    # sigma(N) less the floor's variance (where the floor run reached that N), over K
    sig = {n: _sub(s ** 2, fs.get(n, 0.0) ** 2, k) for n, s in sorted(main["sigma"].items())}
    kappa2, a = fit(sig, main["cycles"], 1.0 / main["f0"])
    kap2_floor = max(fit(fs, f["cycles"], 1.0 / f["f0"])[0], 0.0) if f else 0.0
    per = _sub(main["period_rms"] ** 2, f["period_rms"] ** 2 if f else 0.0, k)
    e = dict(corner=main["corner"], kappa2=kappa2,
             kappa_fs_per_rtns=math.sqrt(kappa2 * 1e-9) * 1e15,
             period_rms_fs=per * 1e15, f0_ghz=main["f0"] / 1e9, band=main["band"],
             vctrl=main["vctrl"], cycles=main["cycles"], k=k, seed=main["seed"],
             sigma_fs={n: s * 1e15 for n, s in sig.items()},
             additive_fs=math.sqrt(max(a, 0.0) / 2) * 1e15,
             floor_kappa_fs_per_rtns=(math.sqrt(kap2_floor * 1e-9) * 1e15 if f else None),
             floor_period_rms_fs=(f["period_rms"] * 1e15 if f else None),
             floor_cycles=(f["cycles"] if f else None),
             flicker_corner_mhz=main["flicker_corner_max"] / 1e6,
             run=f"benches/ring_jitter.py at {main['corner']}, K={k:g}, seed {main['seed']}, "
                 f"commit {main['commit'][:7]}, {main['dir']}")
    checks = []
    for r in runs:
        if r is main or r["k"] == 0:
            continue
        k2 = fit({n: x / r["k"] for n, x in r["sigma"].items()}, r["cycles"], 1.0 / r["f0"])[0]
        checks.append((r["k"], math.sqrt(max(k2, 0.0) * 1e-9) * 1e15, r["period_rms"] / r["k"] * 1e15,
                       r["cycles"], r["commit"][:7], r["dir"]))
    e["linearity"] = tuple(checks)
    return e


def text(rundirs):
    runs = [read_run(d) for d in rundirs]
    by = {}
    for r in runs:
        by.setdefault(r["corner"], []).append(r)
    for c, rs in by.items():
        ks = [r["k"] for r in rs]
        if len(set(ks)) != len(ks):
            raise SystemExit(f"ring_jitter_gen: two runs at corner {c} with the same K")
    rows = {c: corner_entry(rs) for c, rs in by.items()}
    args = " ".join(str(Path(r).resolve()) for r in rundirs)
    head = ['"""GENERATED by model/ring_jitter_gen.py from runs of benches/ring_jitter.py; do not edit.',
            "",
            "The ring's measured jitter at lock a corner (design review P3): kappa^2 in s, where",
            "sigma(N)^2 = kappa^2 N T is the free-running ring's accumulated jitter; period",
            "jitter and sigma(N) in fs; each divided by the noise scale K after the numerical",
            "floor (K = 0) is taken out. Written by",
            f"    python3 -m model.ring_jitter_gen {args}",
            "from:"]
    head += [f"    {r['dir']} (corner {r['corner']}, K={r['k']:g}, seed {r['seed']}, "
             f"commit {r['commit'][:7]}, {r['cycles']} cycles, {r['cpu_s']:.0f} CPU-s)" for r in runs]
    head += ['"""', "", "MEASURED = {"]
    body = [f"    {c!r}: {rows[c]!r}," for c in sorted(rows)]
    return "\n".join(head + body + ["}", ""])


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("rundirs", nargs="+")
    ap.add_argument("--check", action="store_true",
                    help="fail if model/ring_jitter.py differs from what these runs give")
    a = ap.parse_args()
    t = text(a.rundirs)
    if a.check:
        same = OUT.exists() and OUT.read_text() == t
        print(f"ring_jitter_gen: model/ring_jitter.py {'matches' if same else 'DIFFERS from'} the runs")
        return 0 if same else 1
    OUT.write_text(t)
    print(f"ring_jitter_gen: wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

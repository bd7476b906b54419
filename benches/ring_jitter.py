"""The ring's jitter at lock from its devices' noise (op, per-device .noise, a transient with
seeded noise sources, kappa from sigma(N)): a designer's run at one corner, outside CI.

    python3 -m benches.ring_jitter --corner tt --band 16 --vctrl 0.3512 --k 10 --dir RUNDIR
Figures are printed as measured (not divided by K); model/ring_jitter_gen.py reads them."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import spice

K_B = 1.380649e-23
TS = 5e-12          # noise sources' hold time: their PSD is S sinc^2(f TS), within 1.2 %
                    # of S up to 12 GHz (three times f0) and 3 % at 20 GHz; a shorter hold
                    # adds a solver breakpoint every TS (2 ps cost 2.5 times the CPU)
F_WHITE = 1e9       # white level read here (flicker is below a few MHz, gate noise above)
START = 10e-9       # start-up and bias settling (nb_vco's 200 fF x 1/gm ~ 0.5 ns) dropped
STEP = 1e-12        # largest solver step: the ring runs 0.9 % slower than at ring_noise's
                    # 0.5 ps; at 2 ps the crossings lock to the sources' 5 ps grid
NMAX = 400          # longest accumulation read, cycles
NLIST = (1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60, 80, 100, 120, 150, 200,
         250, 300, 400)

DECK = spice.ROOT / "benches" / "decks" / "design" / "ring_jitter.sp"
# instances of the deck and their leaves' ports as the deck connects them; only devices on
# these nets or inside these instances get a source
INSTANCES = {
    "x1": ("vco_cell", "s4n s4p s1p s1n tunep tunen b0 b1 b2 b3 b4 nb_vco vdd 0"),
    "x2": ("vco_cell", "s1p s1n s2p s2n tunep tunen b0 b1 b2 b3 b4 nb_vco vdd 0"),
    "x3": ("vco_cell", "s2p s2n s3p s3n tunep tunen b0 b1 b2 b3 b4 nb_vco vdd 0"),
    "x4": ("vco_cell", "s3p s3n s4p s4n tunep tunen b0 b1 b2 b3 b4 nb_vco vdd 0"),
    "xbi": ("clk_buf", "s1p s1n ip in nb_vco vdd 0"),
    "xbq": ("clk_buf", "s3p s3n qp qn nb_vco vdd 0"),
    "xt": ("vco_tune", "vctrl tunep tunen vhold vdd 0"),
    "xb": ("bias_gen", "nb_cml nb_vco nb_cp vdd 0"),
}
BIAS_LINE = "nb_vco"   # bias_gen: only the line that feeds the ring


def subckt(cell):
    """Ports and element lines (N..., R...) of rx/CELL.sp."""
    text = (spice.ROOT / "rx" / f"{cell}.sp").read_text().splitlines()
    ports, lines, inside = None, [], False
    for ln in text:
        w = ln.split()
        if not w or ln.startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            ports, inside = [p.lower() for p in w[2:]], True
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0].upper() in "NR":
            lines.append(w)
    return ports, lines


def _value(expr, c):
    """A resistor's value: a number with a SPICE suffix, or {VALUE*rscale}."""
    e = expr.strip("{}").lower()
    suf = {"k": 1e3, "meg": 1e6, "m": 1e-3}
    m = re.fullmatch(r"([0-9.]+)(meg|k|m)?(\*rscale)?", e)
    if not m:
        raise spice.SimError(f"ring_jitter: cannot read resistor value {expr}")
    v = float(m.group(1)) * suf.get(m.group(2), 1.0)
    return v * (c["rscale"] if m.group(3) else 1.0)


def devices(c):
    """Every noisy device: (name, kind, nets d/g/s/b or a/b, card or R) with nets named as
    ngspice names them in the flattened deck."""
    out = []
    for inst, (cell, conn) in INSTANCES.items():
        ports, lines = subckt(cell)
        nets = dict(zip(ports, conn.split()))
        net = lambda n: nets.get(n.lower(), f"{inst}.{n.lower()}")
        for w in lines:
            name = f"{inst}.{w[0].lower()}"
            if w[0][0].upper() == "R":
                a, b = net(w[1]), net(w[2])
                if cell == "bias_gen" and BIAS_LINE not in (a, b):
                    continue
                out.append(dict(name=name, kind="r", nets=(a, b), r=_value(w[3], c)))
            else:
                d, g, s, b = (net(x) for x in w[1:5])
                if d == s:
                    continue                      # a MOS capacitor: no channel current
                if cell == "bias_gen" and BIAS_LINE not in (d, g, s):
                    continue
                out.append(dict(name=name, kind="n", nets=(d, g, s, b), card=" ".join(w[5:])))
    return out


def lock_inc(c, band, vctrl, tstop, ic=True):
    vdd = c["vdd"]
    lines = [f"* band {band:05b} and vctrl where the ring runs at 4 GHz ({c['name']})",
             f"Vvc vctrl 0 {vctrl:.5f}"]
    lines += [f"Vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0.0:.4f}" for k in range(5)]
    if ic:
        sw = 0.25
        ic_ = []
        for k, s in enumerate(["s1", "s2", "s3", "s4"]):
            a = sw * math.cos(math.pi / 4 * k)
            ic_.append(f"v({s}p)={vdd - sw / 2 + a / 2:.3f} v({s}n)={vdd - sw / 2 - a / 2:.3f}")
        lines.append("* ring nodes started at full swing, 45 degrees a stage")
        lines.append(".ic " + " ".join(ic_))
        lines.append(f".tran {STEP:.3g} {tstop:.5g} 0 {STEP:.3g}")
    return "\n".join(lines) + "\n"


def run_op(rd, c, band, vctrl):
    """Step 1: every node voltage at the ring's balanced operating point."""
    (rd / "ring_jitter_lock.inc").write_text(lock_inc(c, band, vctrl, 0, ic=False))
    (rd / "ring_jitter_noise.inc").write_text("* none: operating point\n")
    body = DECK.read_text()
    body = re.sub(r"\.control.*?\.endc", ".control\nop\nprint all\n.endc", body, flags=re.S)
    body = body.replace(".option method=gear klu", "")
    d = spice.write_deck(rd, "ring_jitter_op", body, c)
    _, log, cpu = spice.run(rd, d)
    v = {}
    for m in re.finditer(r"^\s*(?:v\()?([A-Za-z0-9_.#]+)\)?\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        v[m.group(1).lower()] = float(m.group(2))
    v["0"] = 0.0
    diff = abs(v["s1p"] - v["s1n"])
    if diff > 1e-3:
        raise spice.Unmeasured(f"ring_jitter op: stage 1 not at its crossing ({diff * 1e3:.2f} mV)")
    return v, cpu


def run_noise(rd, c, devs, v):
    """Step 2: each transistor's short-circuit drain-current noise on its own jig."""
    jig, ctl, keys = [], [], {}
    for dv in devs:
        if dv["kind"] != "n":
            continue
        vt = [v[n] for n in dv["nets"]]
        key = (dv["card"],) + tuple(round(x, 4) for x in vt)
        dv["key"] = key
        if key in keys:
            continue
        j = len(keys)
        keys[key] = j
        vd, vg, vs, vb = vt
        jig += [f"* jig {j}: {dv['name']}",
                f"Vg{j} g{j} 0 dc {vg:.6f} ac 1", f"Vd{j} d{j} 0 dc {vd:.6f}",
                f"Va{j} d{j} da{j} 0", f"Vs{j} s{j} 0 dc {vs:.6f}", f"Vb{j} b{j} 0 dc {vb:.6f}",
                f"Nj{j} da{j} g{j} s{j} b{j} {dv['card']}", f"H{j} o{j} 0 Va{j} 1"]
        ctl += [f"noise v(o{j}) Vg{j} dec 4 1e3 1e11", "setplot noise1", f"wrdata jig_{j}.dat onoise_spectrum",
                "destroy all"]
    body = ("* ring_jitter noise: each device's drain-current noise at the ring's balanced\n"
            "* operating point (default solver: KLU breaks .noise)\n"
            + "\n".join(jig) + "\n.control\nset wr_singlescale\nset wr_vecnames\nop\n"
            + "\n".join(ctl) + "\n.endc\n.end\n")
    d = spice.write_deck(rd, "ring_jitter_noise", body, c)
    _, _, cpu = spice.run(rd, d)
    spec = {}
    for key, j in keys.items():
        w = spice.read_wrdata(rd / f"jig_{j}.dat")
        f = w["frequency"]
        s = w["onoise_spectrum"] ** 2
        spec[key] = (f, s)
    kt = K_B * (c["temp"] + 273.15)
    for dv in devs:
        if dv["kind"] == "r":
            dv["s_white"] = 4 * kt / dv["r"]
            dv["f_corner"] = 0.0
            continue
        f, s = spec[dv["key"]]
        sw = float(np.exp(np.interp(np.log(F_WHITE), np.log(f), np.log(s))))
        dv["s_white"] = sw
        above = np.nonzero(s > 2 * sw)[0]
        lo = above[f[above] < F_WHITE]
        dv["f_corner"] = float(f[lo[-1]]) if len(lo) else 0.0
    return cpu


def noise_inc(devs, k, seed):
    lines = [f"* {len(devs)} noise sources, scale K = {k:g}, hold {TS:.3g} s, seed {seed}",
             f".options seed={seed}"]
    for i, dv in enumerate(devs):
        a, b = (dv["nets"][0], dv["nets"][2]) if dv["kind"] == "n" else dv["nets"]
        sig = k * math.sqrt(dv["s_white"] / (2 * TS))
        lines.append(f"In{i} {a} {b} TRRANDOM(2 {TS:.3g} 0 {sig:.5e} 0)  "
                     f"$ {dv['name']} S={dv['s_white']:.3e} A2/Hz")
    return "\n".join(lines) + "\n"


def crossings(t, v):
    """Rising zero crossings, each from the cubic through the four points about it."""
    i = np.nonzero((v[1:-2] < 0) & (v[2:-1] >= 0))[0] + 1
    lo, hi = t[i].copy(), t[i + 1].copy()
    tt = np.stack([t[i - 1], t[i], t[i + 1], t[i + 2]], 1)
    vv = np.stack([v[i - 1], v[i], v[i + 1], v[i + 2]], 1)

    def lag(x):
        out = np.zeros(len(x))
        for a in range(4):
            term = vv[:, a].copy()
            for b in range(4):
                if b != a:
                    term *= (x - tt[:, b]) / (tt[:, a] - tt[:, b])
            out += term
        return out
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        neg = lag(mid) < 0
        lo = np.where(neg, mid, lo)
        hi = np.where(neg, hi, mid)
    return 0.5 * (lo + hi)


def jitter(tc):
    """Period, period jitter, sigma(N) and the fit of sigma(N)^2 = a + kappa^2 N T."""
    per = np.diff(tc)
    t_mean = float(np.mean(per))
    sig = {}
    for n in NLIST:
        if n < len(tc) // 4:
            sig[n] = float(np.std(tc[n:] - tc[:-n] - n * t_mean))
    # fitted in ps^2 and cycles over N <= cycles / 20 (in seconds the solve is
    # ill-conditioned), each point weighted by its error, ~sqrt(2 N / M) of sigma(N)^2
    ns = np.array([n for n in sorted(sig) if n <= len(tc) / 20], float)
    s2 = np.array([sig[int(n)] ** 2 for n in ns]) * 1e24
    w = 1.0 / (np.maximum(s2, 1e-12) * np.sqrt(2 * ns / len(tc)))
    b_, a_ = np.polyfit(ns, s2, 1, w=w)
    b_, a_ = b_ * 1e-24 / t_mean, a_ * 1e-24
    return dict(period=t_mean, period_rms=float(np.std(per)), sigma=sig,
                kappa2=float(b_), floor2=float(a_), cycles=len(per))


def main():
    global TS, STEP
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--band", type=int, required=True, help="band code at lock (blocks bench)")
    ap.add_argument("--vctrl", type=float, required=True, help="vctrl at lock, V (jtol_vctrl_lock_v)")
    ap.add_argument("--k", type=float, required=True, help="noise scale K (0: numerical floor)")
    ap.add_argument("--cycles", type=int, default=2000, help="cycles read after START")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--ts", type=float, default=TS, help="noise sources' hold time, s")
    ap.add_argument("--step", type=float, default=STEP, help="largest solver step, s")
    ap.add_argument("--dir", required=True)
    a = ap.parse_args()
    if a.corner not in spice.CORNERS:
        print(f"ring_jitter: unknown corner '{a.corner}'", file=sys.stderr)
        return 2
    os.environ["OMP_NUM_THREADS"] = "1"
    TS, STEP = a.ts, a.step
    rd = Path(a.dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    c = spice.read_corner(a.corner)
    try:
        v, cpu = run_op(rd, c, a.band, a.vctrl)
        devs = devices(c)
        cpu += run_noise(rd, c, devs, v)
        with open(rd / "ring_jitter_devices.txt", "w") as f:
            f.write("# device kind S_white_A2_per_Hz f_corner_Hz sigma_at_K1_A\n")
            for dv in sorted(devs, key=lambda d: -d["s_white"]):
                f.write(f"{dv['name']} {dv['kind']} {dv['s_white']:.4e} {dv['f_corner']:.3e} "
                        f"{math.sqrt(dv['s_white'] / (2 * TS)):.4e}\n")
        tstop = START + (a.cycles + 4) / 4.0e9 * 1.05
        (rd / "ring_jitter_lock.inc").write_text(lock_inc(c, a.band, a.vctrl, tstop))
        (rd / "ring_jitter_noise.inc").write_text(noise_inc(devs, a.k, a.seed))
        d = spice.write_deck(rd, "ring_jitter", DECK.read_text(), c)
        _, _, c3 = spice.run(rd, d, timeout_s=6 * 3600)
        cpu += c3
        w = spice.read_wrdata(rd / "ring_jitter.dat")
        t, vi, vs1 = w["time"], w["vi"], w["vs1"]
        sel = t >= START
        tc = crossings(t[sel], vi[sel])
        if len(tc) < a.cycles:
            raise spice.Unmeasured(f"ring_jitter: {len(tc)} cycles after start-up, {a.cycles} asked")
        tc = tc[:a.cycles + 1]
        j = jitter(tc)
        ts1 = crossings(t[sel], vs1[sel])[:a.cycles + 1]
        j1 = jitter(ts1)
    except spice.SimError as e:
        print(f"ring_jitter: FAILED: {e}", file=sys.stderr)
        return 1
    spice.fig("rj_k", a.k)
    spice.fig("rj_seed", a.seed)
    spice.fig("rj_band", a.band)
    spice.fig("rj_vctrl_v", a.vctrl)
    spice.fig("rj_sources", len(devs))
    spice.fig("rj_cycles", j["cycles"])
    spice.fig("rj_f0_ghz", 1e-9 / j["period"])
    spice.fig("rj_period_rms_fs", j["period_rms"] * 1e15)
    spice.fig("rj_kappa_fs_per_rtns", math.sqrt(max(j["kappa2"], 0.0) * 1e-9) * 1e15)
    spice.fig("rj_kappa2_s", j["kappa2"])
    spice.fig("rj_fit_floor_fs", math.copysign(math.sqrt(abs(j["floor2"])), j["floor2"]) * 1e15)
    for n, s in j["sigma"].items():
        spice.fig(f"rj_sigma_n{n}_fs", s * 1e15)
    spice.fig("rj_stage1_period_rms_fs", j1["period_rms"] * 1e15)
    spice.fig("rj_stage1_kappa_fs_per_rtns", math.sqrt(max(j1["kappa2"], 0.0) * 1e-9) * 1e15)
    tot = sum(d["s_white"] for d in devs)
    for dv in sorted(devs, key=lambda d: -d["s_white"])[:8]:
        print(f"source {dv['name']}: S {dv['s_white']:.3e} A2/Hz, 1/f corner "
              f"{dv['f_corner'] / 1e6:.2f} MHz", flush=True)
    spice.fig("rj_source_total_a2_per_hz", tot)
    spice.fig("rj_flicker_corner_max_mhz", max(d["f_corner"] for d in devs) / 1e6)
    spice.fig("cpu_s", cpu)
    write_result(rd, a, c, j, j1, devs, cpu)
    return 0


def commit():
    """The tree the run is of: HEAD, and whether the files that make it differ from HEAD."""
    import subprocess
    g = lambda *x: subprocess.run(["git", *x], cwd=spice.ROOT, capture_output=True,
                                  text=True).stdout.strip()
    dirty = g("status", "--porcelain", "--", "rx", "benches/ring_jitter.py",
              "benches/decks/design/ring_jitter.sp")
    return g("rev-parse", "HEAD"), bool(dirty)


def write_result(rd, a, c, j, j1, devs, cpu):
    """ring_jitter_result.txt: what model/ring_jitter_gen.py reads (one Python dict)."""
    head, dirty = commit()
    res = dict(corner=c["name"], k=a.k, seed=a.seed, band=a.band, vctrl=a.vctrl,
               ts=TS, step=STEP, start=START, cycles=j["cycles"], f0=1.0 / j["period"],
               period_rms=j["period_rms"], kappa2=j["kappa2"], floor2=j["floor2"],
               sigma={int(n): s for n, s in j["sigma"].items()},
               stage1_period_rms=j1["period_rms"], stage1_kappa2=j1["kappa2"],
               sources=len(devs), flicker_corner_max=max(d["f_corner"] for d in devs),
               cpu_s=round(cpu, 1), commit=head, dirty=dirty, dir=str(rd))
    (rd / "ring_jitter_result.txt").write_text(repr(res) + "\n")


if __name__ == "__main__":
    sys.exit(main())

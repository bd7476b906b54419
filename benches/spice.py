"""Run one ngspice deck of ara-lock at one corner, in one run folder, on one thread.

Under signoff the corner comes from $SIGNOFF_HEADER (models, .temp, vdd and the corner's
parameters) and the leaf blocks from $SIGNOFF_NETLIST. Outside signoff (a designer at
work on one block) the same two files are written here from the corner table of the
Specification, Part 2, and the leaf blocks are read from rx/. Parents (ctle, ring, pd,
demux, rx_lane) are never cells: a deck includes them after the leaves.

A deck body is a plain ngspice deck without title, models or cells. It prints figures as
`name = number` and writes waveforms with wrdata into the run folder.

Command line (a designer's run of one deck at one corner):
    python3 benches/spice.py DECK [--corner tt] [--dir RUNDIR] [--parents ctle,pd]
"""
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# Corner table of the Specification, Part 2 (used only outside signoff).
CORNERS = {
    "tt": dict(process="TT", vdd=0.700, temp=25, rscale=1.00, cscale=1.00),
    "ss": dict(process="SS", vdd=0.665, temp=105, rscale=1.15, cscale=1.15),
    "ff": dict(process="FF", vdd=0.735, temp=0, rscale=0.85, cscale=0.85),
}
PARENTS = ["ctle", "ring", "pd", "demux", "rx_lane"]


class SimError(RuntimeError):
    """A simulation that failed: never a pass, never a zero."""


def leaf_cells():
    """Leaf blocks as the signoff configuration lists them."""
    cfg = tomllib.loads((ROOT / "signoff" / "rx.toml").read_text())
    return list(cfg["library"]["cells"])


def corner_params():
    """The corner this run is at: signoff's environment, else tt."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    base = dict(CORNERS.get(name, CORNERS["tt"]))
    env = os.environ
    out = dict(
        name=name,
        vdd=float(env.get("SIGNOFF_VDD", base["vdd"])),
        temp=float(env.get("SIGNOFF_TEMP", base["temp"])),
        rscale=float(env.get("SIGNOFF_RSCALE", base["rscale"])),
        cscale=float(env.get("SIGNOFF_CSCALE", base["cscale"])),
        wire=float(env.get("SIGNOFF_WIRE", 1)),
        near_aggressor=int(float(env.get("SIGNOFF_NEAR_AGGRESSOR", 0))),
        process=env.get("SIGNOFF_PROCESS", base["process"]).upper(),
    )
    return out


def run_dir(default_name):
    d = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / default_name))
    d.mkdir(parents=True, exist_ok=True)
    return d


def _dev_header(rd, c):
    p = rd / "header.spice"
    p.write_text(
        f"* {c['name']} (designer's run outside signoff)\n"
        f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{c['process']}.pm\n"
        f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param rscale={c['rscale']}\n"
        f".param cscale={c['cscale']}\n.param wire={c['wire']}\n"
        f".param near_aggressor={c['near_aggressor']}\n")
    return p


def _dev_netlist(rd, overrides):
    parts = ["* leaf blocks read from rx/ (designer's run outside signoff)\n"]
    for cell in leaf_cells():
        src = overrides.get(cell, ROOT / "rx" / f"{cell}.sp")
        if Path(src).exists():
            parts.append(Path(src).read_text())
    p = rd / "cells.spice"
    p.write_text("".join(parts))
    return p


def write_deck(rd, name, body, parents=(), title=None, overrides=None, cells=True):
    """Write deck NAME.sp in run folder rd: header, leaves (unless cells=False: a deck of
    board parts only), parents, body."""
    c = corner_params()
    hdr = os.environ.get("SIGNOFF_HEADER") or str(_dev_header(rd, c))
    if not cells:
        net = None
    elif os.environ.get("SIGNOFF_NETLIST") and not overrides:
        net = os.environ["SIGNOFF_NETLIST"]
    else:
        net = str(_dev_netlist(rd, overrides or {}))
    inc = [f".include {hdr}"] + ([f".include {net}"] if cells else [])
    for p in parents:
        inc.append(f".include {ROOT / 'rx' / (p + '.sp')}")
    text = (title or f"* ara-lock {name} at {c['name']}") + "\n" + "\n".join(inc) + "\n" + body
    if not text.rstrip().endswith(".end"):
        text += "\n.end\n"
    (rd / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
    deck = rd / f"{name}.sp"
    deck.write_text(text)
    return deck


_ERR = re.compile(r"(^|\s)(error|Error|ERROR)\b|aborted|Timestep too small|"
                  r"simulation\(s\) aborted|no such vector|could not find|IC on non-existent node",
                  re.M)
_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run(rd, deck, timeout_s=3600):
    """Run one deck on one thread; return (figures, log text, cpu seconds)."""
    t0 = os.times()
    try:
        pr = subprocess.run(["ngspice", "-b", deck.name], cwd=rd, capture_output=True,
                            text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{deck.name}: ngspice ran past {timeout_s} s") from e
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    log = pr.stdout + pr.stderr
    (rd / (deck.stem + ".log")).write_text(log)
    m = _ERR.search(log)
    if pr.returncode != 0 or m:
        tail = "\n".join(log.splitlines()[-15:])
        raise SimError(f"{deck.name} failed (exit {pr.returncode}"
                       f"{', saw: ' + m.group(0).strip() if m else ''}); log {rd / (deck.stem + '.log')}\n{tail}")
    figs = {k: float(v) for k, v in _FIG.findall(log)}
    return figs, log, cpu


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    import numpy as np
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--dir", default=None)
    ap.add_argument("--parents", default="")
    ap.add_argument("--behavioural", default="", help="cells taken from benches/behavioural/")
    a = ap.parse_args()
    if "SIGNOFF_CORNER" not in os.environ:
        os.environ["SIGNOFF_CORNER"] = a.corner
    rd = Path(a.dir) if a.dir else run_dir(Path(a.deck).stem + "_" + a.corner)
    rd.mkdir(parents=True, exist_ok=True)
    ov = {c: ROOT / "benches" / "behavioural" / f"{c}.sp" for c in a.behavioural.split(",") if c}
    body = Path(a.deck).read_text()
    deck = write_deck(rd, Path(a.deck).stem, body,
                      parents=[p for p in a.parents.split(",") if p], overrides=ov)
    try:
        figs, log, cpu = run(rd, deck)
    except SimError as e:
        print(e, file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

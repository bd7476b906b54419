"""Run one ngspice deck at one corner, in one run folder, on one thread.

    python3 -m benches.spice DECK --corner tt|ss|ff [--dir RUNDIR] [--parents ctle,pd]

Under signoff the header and leaf cells are signoff's; outside it they are written here."""
import argparse
import os
import re
import signal
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Corner table of the Specification, Part 2 (used only outside signoff).
CORNERS = {
    "tt": dict(process="TT", vdd=0.700, temp=25, rscale=1.00, cscale=1.00),
    "ss": dict(process="SS", vdd=0.665, temp=105, rscale=1.15, cscale=1.15),
    "ff": dict(process="FF", vdd=0.735, temp=0, rscale=0.85, cscale=0.85),
}
PARENTS = ["ctle", "ring", "pd", "demux", "rx_lane"]


class SimError(RuntimeError):
    """A simulation that failed: never a pass, never a zero."""


class SetupError(SimError):
    """A run that cannot start: no kit, an unknown corner. Never a silent default."""


def pdk_root():
    """The kit's root: $PDK_ROOT, which must hold ASAP7's models. No fallback path."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set: point it at the folder that holds asap7/")
    models = Path(root) / "asap7" / "models"
    if not models.is_dir():
        raise SetupError(f"PDK_ROOT={root} holds no asap7/models: this IP is on ASAP7")
    return root


def leaf_cells():
    """Leaf blocks as the signoff configuration lists them."""
    cfg = tomllib.loads((ROOT / "signoff" / "rx.toml").read_text())
    return list(cfg["library"]["cells"])


def read_corner(designer=None):
    """The corner of this run, read once at a bench's entry: signoff's (SIGNOFF_CORNER and
    its SIGNOFF_* values, header and leaf netlist), else the designer's --corner, which must
    be in the Specification's table. An unset or unknown corner stops the run."""
    env = os.environ
    name = env.get("SIGNOFF_CORNER") or designer
    if not name:
        raise SetupError("no corner: run under signoff, or give --corner tt|ss|ff")
    if name not in CORNERS and not env.get("SIGNOFF_HEADER"):
        raise SetupError(f"unknown corner '{name}': the Specification names tt, ss and ff")
    if name not in CORNERS and not env.get("SIGNOFF_PROCESS"):
        raise SetupError(f"corner '{name}' is not in the Specification's table and signoff gave no process")
    base = dict(CORNERS.get(name, {}))
    for k in ("vdd", "temp", "rscale", "cscale"):
        if k not in base and f"SIGNOFF_{k.upper()}" not in env:
            raise SetupError(f"corner '{name}': signoff gave no {k}")
    out = dict(
        name=name,
        vdd=float(env.get("SIGNOFF_VDD", base["vdd"])),
        temp=float(env.get("SIGNOFF_TEMP", base["temp"])),
        rscale=float(env.get("SIGNOFF_RSCALE", base["rscale"])),
        cscale=float(env.get("SIGNOFF_CSCALE", base["cscale"])),
        wire=float(env.get("SIGNOFF_WIRE", 1)),
        near_aggressor=int(float(env.get("SIGNOFF_NEAR_AGGRESSOR", 0))),
        process=env.get("SIGNOFF_PROCESS", base.get("process", "")).upper(),
        header=env.get("SIGNOFF_HEADER") or None,
        netlist=env.get("SIGNOFF_NETLIST") or None,
    )
    return out


def run_dir(default_name):
    d = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / default_name)).resolve()
    d.mkdir(parents=True, exist_ok=True)
    return d


def _dev_header(rd, c):
    p = rd / "header.spice"
    p.write_text(
        f"* {c['name']} (designer's run outside signoff)\n"
        f".include {pdk_root()}/asap7/models/ngspice/7nm_{c['process']}.pm\n"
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


def write_deck(rd, name, body, c, parents=(), title=None, overrides=None, cells=True):
    """Write deck NAME.sp in run folder rd at corner c: header, leaves (unless cells=False:
    a deck of board parts only), parents (ctle, ring, pd, demux, rx_lane: never cells),
    body (a plain deck without title, models or cells)."""
    hdr = c["header"] or str(_dev_header(rd, c))
    if not cells:
        net = None
    elif c["netlist"] and not overrides:
        net = c["netlist"]
    else:
        net = str(_dev_netlist(rd, overrides or {}))
    inc = [f".include {hdr}"] + ([f".include {net}"] if cells else [])
    for p in parents:
        inc.append(f".include {ROOT / 'rx' / (p + '.sp')}")
    text = (title or f"* ara-lock {name} at {c['name']}") + "\n" + "\n".join(inc) + "\n" + body
    if not text.rstrip().endswith(".end"):
        text += "\n.end\n"
    write_spiceinit(rd)
    deck = rd / f"{name}.sp"
    deck.write_text(text)
    return deck


def write_spiceinit(rd):
    # .spiceinit (one thread; BSIM-CMG through OSDI) is read by every starting ngspice: it
    # is written only when its text changes, and then whole (renamed over the old), so that
    # a session starting beside the next deck's writing never reads it empty.
    init = rd / ".spiceinit"
    want = ("set num_threads=1\n"
            f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi\n")
    if not init.exists() or init.read_text() != want:
        tmp = rd / ".spiceinit.new"
        tmp.write_text(want)
        os.replace(tmp, init)


_ERR = re.compile(r"(^|\s)(error|Error|ERROR)\b|aborted|Timestep too small|Traceback|"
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


def _job(tx, fn):
    """One job of side_by_side() in its forked process: its result or its error, sent back."""
    # stopped by side_by_side (SIGTERM): SystemExit, on which subprocess.run kills its ngspice
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(1))
    try:
        msg = (True, fn())
    except BaseException as e:          # every error goes back to the parent, never lost
        msg = (False, e)
    try:
        tx.send(msg)
    except Exception as e:              # an error that does not pickle: its text
        tx.send((False, SimError(f"{msg[1]!r} ({e})")))
    tx.close()


def side_by_side(rd, jobs, most):
    """Run jobs (name -> function without arguments, which runs its decks of run folder rd
    with run(), one after another) side by side, at most `most` at once (a count), each in
    a forked process of its own, so that run()'s CPU figure of a deck is that deck's ngspice
    alone. Returns ({name: result}, CPU seconds of all jobs: their own and their ngspice
    children's). The first failure fails the whole: no job starts after it, the running
    ones are stopped (their ngspice killed) and its error is raised; a job that ends
    without a result is a SimError."""
    import multiprocessing as mp
    from multiprocessing.connection import wait
    ctx = mp.get_context("fork")
    write_spiceinit(rd)                 # before any job: no job writes it beside another
    sys.stdout.flush()
    sys.stderr.flush()
    todo, running, out, err = list(jobs), {}, {}, None
    t0 = os.times()
    try:
        while running or (todo and err is None):
            while todo and err is None and len(running) < most:
                name = todo.pop(0)
                rx, tx = ctx.Pipe(duplex=False)
                p = ctx.Process(target=_job, args=(tx, jobs[name]), name=name)
                p.start()
                tx.close()
                running[rx] = (name, p)
            for rx in wait(list(running)):
                name, p = running.pop(rx)
                try:
                    ok, val = rx.recv()
                except EOFError:
                    ok, val = False, SimError(f"{name}: its process ended without a result")
                rx.close()
                p.join()
                if ok:
                    out[name] = val
                elif err is None:
                    err = val
                    for _, q in running.values():
                        q.terminate()
    finally:                            # also on an interrupt of the parent
        for _, q in running.values():
            q.terminate()
            q.join()
    t1 = os.times()
    if err is not None:
        raise err
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    return out, cpu


class Unmeasured(SimError):
    """A figure that could not be measured: the bench fails, it never prints a guess."""


def fig(name, value, fmt="{:.5g}"):
    """Print one figure as signoff reads it; a missing or non-finite value fails."""
    import numpy as np
    if value is None or not np.isfinite(value):
        raise Unmeasured(f"{name} could not be measured")
    print(f"{name} = {fmt.format(value)}", flush=True)


def bench_main(name, body, designer=None, folder=None):
    """Entry of a signoff bench: read the corner (signoff's, else the designer's), run
    body(run_folder, corner) -> CPU seconds of its simulations, print cpu_s (own plus
    ngspice's), exit non-zero on any failure."""
    for v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[v] = "1"          # one thread a run: the model's linear algebra too
    t0 = os.times()
    try:
        c = read_corner(designer)
        rd = Path(folder).resolve() if folder else run_dir(f"{name}_{c['name']}")
        rd.mkdir(parents=True, exist_ok=True)
        cpu_children = body(rd, c)
    except SimError as e:
        print(f"{name}: FAILED: {e}", file=sys.stderr)
        return 1
    t1 = os.times()
    own = (t1.user - t0.user) + (t1.system - t0.system)
    print(f"cpu_s = {own + cpu_children:.1f}", flush=True)
    return 0


def deck_text(bench, name, **subs):
    """Deck body benches/decks/BENCH/NAME.sp with @KEY@ placeholders filled."""
    text = (ROOT / "benches" / "decks" / bench / f"{name}.sp").read_text()
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    if "@" in "".join(l for l in text.splitlines() if not l.lstrip().startswith("*")):
        raise SimError(f"deck {bench}/{name}: a placeholder was left unfilled")
    return text


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    import numpy as np
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


def run_wave(rd, deck, dat):
    """Run a deck that writes wrdata file dat (an old one removed first): (columns, CPU-s)."""
    (rd / dat).unlink(missing_ok=True)
    _, _, cpu = run(rd, deck)
    if not (rd / dat).exists():
        raise Unmeasured(f"{deck.stem}: no waveform written")
    return read_wrdata(rd / dat), cpu


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("deck")
    ap.add_argument("--corner", required="SIGNOFF_CORNER" not in os.environ,
                    help="tt, ss or ff (the Specification's table)")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--parents", default="")
    ap.add_argument("--behavioural", default="", help="cells taken from benches/behavioural/")
    a = ap.parse_args()
    if "SIGNOFF_CORNER" not in os.environ and a.corner not in CORNERS:
        print(f"spice: unknown corner '{a.corner}': the Specification names tt, ss and ff",
              file=sys.stderr)
        return 2
    try:
        c = read_corner(a.corner)
    except SimError as e:
        print(e, file=sys.stderr)
        return 1
    rd = Path(a.dir).resolve() if a.dir else run_dir(Path(a.deck).stem + "_" + c["name"])
    rd.mkdir(parents=True, exist_ok=True)
    ov = {n: ROOT / "benches" / "behavioural" / f"{n}.sp" for n in a.behavioural.split(",") if n}
    body = Path(a.deck).read_text()
    try:
        deck = write_deck(rd, Path(a.deck).stem, body, c,
                          parents=[p for p in a.parents.split(",") if p], overrides=ov)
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

"""Bench `flow`: the logic (rx_logic) through OpenROAD-flow-scripts on ASAP7; prints setup and
hold slack, DRC violations and clock period from the flow's own reports (never a guess).

    python3 -m benches.flow [DIR [--reports-only]]     (under signoff: in $SIGNOFF_DIR)
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM, DESIGN, VARIANT = "asap7", "rx_logic", "base"
CLOCK = "clk_word"


class FlowError(RuntimeError):
    """The flow did not run, or a report is missing or unreadable: never a pass."""


def stage_dirs(work):
    return {k: work / k / PLATFORM / DESIGN / VARIANT
            for k in ("logs", "objects", "reports", "results")}


def run_flow(work):
    """Synthesis to the final report, into work; the make log is work/flow_make.txt."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set or holds no ORFS Makefile")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")
    for d in stage_dirs(work).values():          # a stale run's results would be reused
        if d.exists():
            shutil.rmtree(d)
    env = dict(os.environ, NUM_CORES="1", OMP_NUM_THREADS="1")
    cmd = ["make", "-f", str(Path(home) / "Makefile"),
           f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
           "NUM_CORES=1", "finish"]
    log = work / "flow_make.txt"
    with open(log, "w") as f:
        pr = subprocess.run(cmd, cwd=work, env=env, stdout=f, stderr=subprocess.STDOUT)
    if pr.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow stopped (make exit {pr.returncode}); log {log}\n{tail}")


def read(path):
    if not path.is_file():
        raise FlowError(f"report missing: {path}")
    return path.read_text(errors="replace")


def one(pattern, text, what, path):
    """The single number that pattern captures in text."""
    m = re.findall(pattern, text, re.M)
    if len(m) != 1:
        raise FlowError(f"{path}: {len(m)} lines for {what}, expected one")
    try:
        return float(m[0])
    except ValueError as e:
        raise FlowError(f"{path}: {what} is not a number: {m[0]!r}") from e


def metric(metrics, key, path):
    v = metrics.get(key)
    if not isinstance(v, (int, float)) or not math.isfinite(v):
        raise FlowError(f"{path}: no finite value for {key}")
    return float(v)


def figures(work):
    """The bench's figures from the reports of a finished run in work."""
    d = stage_dirs(work)
    mpath = d["logs"] / "6_report.json"
    try:
        metrics = json.loads(read(mpath))
    except json.JSONDecodeError as e:
        raise FlowError(f"{mpath}: not JSON: {e}") from e
    rpath = d["reports"] / "6_finish.rpt"
    rpt = read(rpath)

    # the report's time unit, in seconds: period_min (report) x fmax (metrics, Hz) = 1
    pmin = one(rf"^{CLOCK} period_min = ([-0-9.eE+]+) fmax = ", rpt, f"{CLOCK} period_min", rpath)
    fmax = metric(metrics, f"finish__timing__fmax__clock:{CLOCK}", mpath)
    unit = 1.0 / (pmin * fmax)
    exp = round(math.log10(unit))
    if abs(unit / 10.0 ** exp - 1) > 0.01:
        raise FlowError(f"time unit {unit:.4g} s from period_min {pmin} and fmax {fmax} Hz "
                        "is no power of ten")
    to_ns = 10.0 ** exp / 1e-9

    def paths(delay):
        """(corner, slack) of the worst path of each group in the report's section
        `report_checks -path_delay min|max` (each path names its corner)."""
        sec = re.search(rf"^finish report_checks -path_delay {delay}\n(.*?)^=====", rpt,
                        re.M | re.S)
        found = re.findall(r"^Corner: (\w+)\n.*?^\s*([-0-9.]+)\s+slack \((?:MET|VIOLATED)\)",
                           sec.group(1), re.M | re.S) if sec else []
        if not found:
            raise FlowError(f"{rpath}: no path in its report_checks -path_delay {delay} section")
        return [(c, float(v)) for c, v in found]

    slack = {}
    for kind, delay in (("setup", "max"), ("hold", "min")):
        ws = metric(metrics, f"finish__timing__{kind}__ws", mpath)
        p = paths(delay)
        corner, least = min(p, key=lambda x: x[1])
        if abs(least - ws) > 0.01 + 1e-4 * abs(ws):
            raise FlowError(f"{kind} slack: metrics {ws}, least in the report {least}")
        print(f"flow: {kind} paths at corners {', '.join(sorted({c for c, _ in p}))}; "
              f"worst {least} at {corner}", flush=True)
        slack[kind] = ws
    setup_rpt = one(r"^worst slack max ([-0-9.eE+]+)\s*$", rpt, "worst slack max", rpath)
    if abs(setup_rpt - slack["setup"]) > 0.01 + 1e-4 * abs(setup_rpt):
        raise FlowError(f"setup slack: metrics {slack['setup']}, worst slack max {setup_rpt}")

    # DRC: the detailed router's report of the routed design, one 'violation type' a marker
    dpath = d["reports"] / "5_route_drc.rpt"
    drc = len(re.findall(r"^\s*violation type:", read(dpath), re.M))
    rjson = d["logs"] / "5_2_route.json"
    try:
        drt = metric(json.loads(read(rjson)), "detailedroute__route__drc_errors", rjson)
    except json.JSONDecodeError as e:
        raise FlowError(f"{rjson}: not JSON: {e}") from e
    if drt != drc:
        raise FlowError(f"DRC: {dpath} lists {drc}, the router's metrics say {drt:g}")

    spath = d["results"] / "6_final.sdc"
    period = one(rf"^create_clock -name {CLOCK} -period ([0-9.eE+]+) ", read(spath),
                 f"create_clock {CLOCK}", spath)
    return dict(setup_slack_ns=slack["setup"] * to_ns, hold_slack_ns=slack["hold"] * to_ns,
                drc_violations=drc, clock_period_ns=period * to_ns)


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("dir", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--reports-only", action="store_true",
                    help="read the reports of a finished run; run nothing")
    a = ap.parse_args()
    where = a.dir or os.environ.get("SIGNOFF_DIR")
    if not where:
        print("flow: FAILED: no run folder: run under signoff, or give one", file=sys.stderr)
        return 1
    work = Path(where).resolve()
    work.mkdir(parents=True, exist_ok=True)
    t0 = os.times()
    try:
        if not a.reports_only:
            run_flow(work)
        figs = figures(work)
    except FlowError as e:
        print(f"flow: FAILED: {e}", file=sys.stderr)
        return 1
    t1 = os.times()
    for k in ("setup_slack_ns", "hold_slack_ns", "clock_period_ns"):
        print(f"{k} = {figs[k]:.4f}", flush=True)
    print(f"drc_violations = {figs['drc_violations']:d}", flush=True)
    # own CPU and every child's that was waited for (make, yosys, openroad, klayout)
    cpu = sum(getattr(t1, f) - getattr(t0, f)
              for f in ("user", "system", "children_user", "children_system"))
    print(f"cpu_s = {cpu:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

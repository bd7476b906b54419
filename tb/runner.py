"""Build rx_logic with tb_top on Icarus and run the cocotb tests in one simulator process:
    python3 -m tb.runner --dir RUNDIR [--tests NAME,NAME]
The results come from cocotb's xUnit file; a missing test, a failed build or a simulator
that stops early is an error, never a pass."""
import argparse
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"

# The tests in the order they run, with their modules (tb/test_*.py).
TESTS = [
    ("tb.test_datapath", "word_order"),
    ("tb.test_datapath", "prbs7_errors"),
    ("tb.test_datapath", "prbs31_errors"),
    ("tb.test_regs", "registers"),
    ("tb.test_sequencer", "calibration_codes"),
    ("tb.test_sequencer", "s1_vcm_wait"),
    ("tb.test_sequencer", "s1_vcm_in_cal"),
    ("tb.test_sequencer", "r10_clock_stop"),
    ("tb.test_sequencer", "r2_lock_needs_ring"),
    ("tb.test_sequencer", "r11_every_band"),
    ("tb.test_sequencer", "r11_next_band"),
    ("tb.test_sequencer", "r11_retry_to_fail"),
    ("tb.test_sequencer", "r1_s2_track_ppm"),
    ("tb.test_sequencer", "r1_rate_step"),
    ("tb.test_sequencer", "r1_one_miss"),
    ("tb.test_sequencer", "r1_retry_cleared"),
    ("tb.test_sequencer", "p5_idle_in_track"),
    ("tb.test_sequencer", "p5_idle_thrice"),
]

RANDOM_SEED = 1     # cocotb's own random module; the tests draw from their own seeded sources


class RunError(RuntimeError):
    """The tests could not run (build, simulator, results)."""


def rtl_sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RunError("rtl/ holds no SystemVerilog source")
    return files + [TB / "tb_top.sv"]


def run(rd, tests=None):
    """Build and run; returns [(name, passed, sim_ns, real_s, message)] in TESTS' order."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise RunError(f"cocotb is not installed: {e}") from e
    rd = Path(rd).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    chosen = [t for t in TESTS if tests is None or t[1] in tests]
    if tests is not None and len(chosen) != len(set(tests)):
        raise RunError(f"unknown test in {sorted(tests)}")
    modules = list(dict.fromkeys(m for m, _ in chosen))
    names = [n for _, n in chosen]
    sources = [str(f) for f in rtl_sources()]
    runner = get_runner("icarus")         # iverilog -g2012, vvp
    build = rd / "sim_build"
    try:
        runner.build(sources=sources, hdl_toplevel="tb_top", build_dir=str(build),
                     timescale=("1ps", "1fs"), always=True, log_file=str(rd / "build.log"))
    except (SystemExit, Exception) as e:        # the runner exits on a failed build
        raise RunError(f"Icarus build failed ({e}); see {rd / 'build.log'}") from e
    xml = rd / "results.xml"
    env = {"PYTHONDONTWRITEBYTECODE": "1",      # benches write no cache
           "COCOTB_LOG_LEVEL": "INFO"}
    try:
        runner.test(test_module=modules, hdl_toplevel="tb_top", build_dir=str(build),
                    test_dir=str(rd), results_xml=str(xml), testcase=names,
                    seed=RANDOM_SEED, extra_env=env, log_file=str(rd / "sim.log"))
    except (SystemExit, Exception) as e:
        raise RunError(f"the simulator failed ({e}); see {rd / 'sim.log'}") from e
    if not xml.exists():
        raise RunError(f"no results file; see {rd / 'sim.log'}")
    got = {}
    for tc in ET.parse(xml).getroot().iter("testcase"):
        name = tc.get("name")
        fail = tc.find("failure")
        err = tc.find("error")
        msg = ""
        for bad in (fail, err):
            if bad is not None:
                msg = (bad.get("error_msg") or bad.get("message") or bad.text or
                       bad.get("error_type") or "failed").strip().splitlines()[0]
        got[name] = (fail is None and err is None and tc.find("skipped") is None,
                     float(tc.get("sim_time_ns", "nan")), float(tc.get("time", "nan")), msg)
    missing = [n for n in names if n not in got]
    if missing:
        raise RunError(f"tests that did not run: {', '.join(missing)}; see {rd / 'sim.log'}")
    return [(n,) + got[n] for n in names]


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", required=True, help="run folder")
    ap.add_argument("--tests", default="", help="comma-separated test names (default: all)")
    ap.add_argument("--strict", action="store_true",
                    help="exit 1 when a test fails (a fault's own check); else 0 once the tests ran")
    a = ap.parse_args()
    tests = [t for t in a.tests.split(",") if t] or None
    t0 = os.times()
    try:
        res = run(a.dir, tests)
    except RunError as e:
        print(f"tb: {e}", file=sys.stderr)
        return 2
    t1 = os.times()
    for name, ok, ns, real, msg in res:
        print(f"{'PASS' if ok else 'FAIL'}  {name:<22} {ns / 1000:9.1f} us simulated"
              f" {real:7.1f} s  {msg}")
    nf = sum(not r[1] for r in res)
    print(f"{len(res) - nf} passed, {nf} failed")
    print(f"cpu_s = {t1.children_user - t0.children_user + t1.children_system - t0.children_system:.1f}")
    return 1 if a.strict and nf else 0


if __name__ == "__main__":
    sys.exit(main())

"""Bench `logic`: cocotb on Icarus, the logic (rx_logic) against the model of the lane.

    python3 -m benches.logic          (prints each test, then tests, failures and cpu_s)
"""
import os
import sys

from benches import spice
from tb import runner


def body(rd, c):
    t0 = os.times()
    try:
        res = runner.run(rd / "cocotb")
    except runner.RunError as e:
        raise spice.SimError(f"the logic's tests could not run: {e}") from e
    t1 = os.times()
    for name, ok, ns, real, msg in res:
        print(f"logic: {'PASS' if ok else 'FAIL'} {name} ({ns / 1000:.1f} us simulated,"
              f" {real:.1f} s){'  ' + msg if msg else ''}", flush=True)
    spice.fig("tests", len(res), "{:d}")
    spice.fig("failures", sum(not r[1] for r in res), "{:d}")
    return (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)


if __name__ == "__main__":
    sys.exit(spice.bench_main("logic", body))

"""Checks of the benches' runner (benches/spice.py): no default kit path or corner, and the
corner read by the runner alone. Prints a line a case; exits 1 if any failed.

    python3 -m tests.runner_checks
"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = "benches/decks/design/pump_centre.sp"


def run(args, env_set=None, env_drop=()):
    env = {k: v for k, v in os.environ.items() if k not in env_drop and not k.startswith("SIGNOFF_")}
    env.update(env_set or {})
    return subprocess.run([sys.executable, "-m"] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def main():
    tmp = tempfile.mkdtemp(prefix="runner_checks_")
    cases = [
        ("unknown corner nokit stops the runner",
         lambda: run(["benches.spice", DECK, "--corner", "nokit", "--dir", tmp]),
         "unknown corner 'nokit'"),
        ("unknown corner xx stops the runner",
         lambda: run(["benches.spice", DECK, "--corner", "xx", "--dir", tmp]),
         "unknown corner 'xx'"),
        ("unset PDK_ROOT stops the runner",
         lambda: run(["benches.spice", DECK, "--corner", "tt", "--dir", tmp], env_drop=("PDK_ROOT",)),
         "PDK_ROOT is not set"),
        ("a PDK_ROOT without the kit stops the runner",
         lambda: run(["benches.spice", DECK, "--corner", "tt", "--dir", tmp], {"PDK_ROOT": tmp}),
         "holds no asap7/models"),
        ("a bench with no corner stops",
         lambda: run(["benches.blocks"], {"SIGNOFF_DIR": tmp}),
         "no corner"),
        ("a bench at corner nokit stops",
         lambda: run(["benches.blocks"], {"SIGNOFF_DIR": tmp, "SIGNOFF_CORNER": "nokit"}),
         "unknown corner 'nokit'"),
    ]
    passed = failed = 0
    # the corner is read once, by the runner: no other bench file reads or writes it
    readers = [f.name for f in sorted((ROOT / "benches").glob("*.py"))
               if f.name != "spice.py" and "SIGNOFF_CORNER" in f.read_text()]
    passed += not readers
    failed += bool(readers)
    print(f"{'FAIL' if readers else 'PASS'}: only the runner reads signoff's corner"
          + (f" (also {', '.join(readers)})" if readers else ""))
    for name, call, says in cases:
        pr = call()
        out = pr.stdout + pr.stderr
        ok = pr.returncode != 0 and says in out
        passed += ok
        failed += not ok
        print(f"{'PASS' if ok else 'FAIL'}: {name} (exit {pr.returncode})")
        if not ok:
            print("   " + out.strip().replace("\n", "\n   "))
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

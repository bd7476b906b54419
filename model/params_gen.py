"""Writes model/params.py, the cocotb tests' loop parameters, from blocks bench runs.

    python3 -m model.params_gen RUNDIR [RUNDIR ...] [--check]

Each RUNDIR is one run of the blocks bench (python3 -m benches.blocks) at one corner; its
loop_params.txt is the LoopParams that bench measured and used. The module is written
whole, with the command and the runs in its header; --check regenerates it in memory and
fails if the file differs (it is never edited by hand).
"""
import argparse
import sys
from pathlib import Path

from model.cdr import LoopParams

OUT = Path(__file__).resolve().parent / "params.py"


def read_run(rundir):
    """The LoopParams a blocks run wrote (loop_params.txt)."""
    path = Path(rundir).resolve() / "loop_params.txt"
    if not path.exists():
        raise SystemExit(f"params_gen: {path} does not exist (not a blocks bench run?)")
    p = eval(path.read_text(), {"LoopParams": LoopParams})
    if not isinstance(p, LoopParams):
        raise SystemExit(f"params_gen: {path} holds no LoopParams")
    return p, path


def text(rundirs):
    rows, srcs = {}, []
    for rd in rundirs:
        p, path = read_run(rd)
        if p.corner in rows:
            raise SystemExit(f"params_gen: two runs at corner {p.corner}")
        rows[p.corner] = p
        srcs.append(str(path))
    args = " ".join(str(Path(r).resolve()) for r in rundirs)
    head = ['"""Loop parameters of each corner for the cocotb tests (model/cdr.py, corner_params).',
            "",
            "GENERATED: do not edit. Written by",
            f"    python3 -m model.params_gen {args}",
            "from the blocks bench's own written parameters:"]
    head += [f"    {s}" for s in srcs]
    head += ['"""', "from model.cdr import LoopParams", "", "MEASURED = {"]
    body = [f"    {c!r}: {rows[c]!r}," for c in sorted(rows)]
    return "\n".join(head + body + ["}", ""])


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("rundirs", nargs="+")
    ap.add_argument("--check", action="store_true",
                    help="fail if model/params.py differs from what these runs give")
    a = ap.parse_args()
    t = text(a.rundirs)
    if a.check:
        same = OUT.exists() and OUT.read_text() == t
        print(f"params_gen: model/params.py {'matches' if same else 'DIFFERS from'} the runs")
        return 0 if same else 1
    OUT.write_text(t)
    print(f"params_gen: wrote {OUT} ({len(a.rundirs)} runs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

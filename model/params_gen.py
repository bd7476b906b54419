"""Writes model/params.py, each corner's LoopParams for the cocotb tests, from blocks bench runs.

    python3 -m model.params_gen RUNDIR [RUNDIR ...] [--check]
"""
import sys
from pathlib import Path

from model import generated
from model.cdr import LoopParams

OUT = Path(__file__).resolve().parent / "params.py"


def read_run(rundir):
    """The LoopParams a blocks run wrote (loop_params.txt)."""
    p, path = generated.read_result(rundir, "loop_params.txt", "params_gen", "blocks bench",
                                    {"LoopParams": LoopParams})
    if not isinstance(p, LoopParams):
        raise SystemExit(f"params_gen: {path} holds no LoopParams")
    return p, path


def text(rundirs):
    rows = {}
    for rd in rundirs:
        p, _ = read_run(rd)
        if p.corner in rows:
            raise SystemExit(f"params_gen: two runs at corner {p.corner}")
        rows[p.corner] = p
    args = " ".join(str(Path(r).resolve()) for r in rundirs)
    head = ['"""Loop parameters of each corner for the cocotb tests (model/cdr.py, corner_params).',
            "",
            "GENERATED: do not edit. Written from each run's loop_params.txt by",
            f"    python3 -m model.params_gen {args}"]
    return generated.module_text(head, ["from model.cdr import LoopParams"], rows)


if __name__ == "__main__":
    sys.exit(generated.main("params_gen", OUT, text, __doc__))

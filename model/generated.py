"""What the generators of model/ share: read a run's result, write or check the module."""
import argparse
from pathlib import Path


def read_result(rundir, name, prog, what, env):
    """The Python literal a run wrote to RUNDIR/name, evaluated with env; and its path."""
    path = Path(rundir).resolve() / name
    if not path.exists():
        raise SystemExit(f"{prog}: {path} does not exist (not a {what} run?)")
    return eval(path.read_text(), env), path


def module_text(head, imports, rows):
    """A generated module: its docstring's lines, its imports and MEASURED = {corner: row}."""
    body = [f"    {c!r}: {rows[c]!r}," for c in sorted(rows)]
    return "\n".join(head + ['"""'] + imports + ["", "MEASURED = {"] + body + ["}", ""])


def main(prog, out, text, doc):
    """The generator's command line: write `out` from the runs, or --check that it matches."""
    ap = argparse.ArgumentParser(prog=f"python3 -m model.{prog}", description=doc,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("rundirs", nargs="+")
    ap.add_argument("--check", action="store_true",
                    help=f"fail if model/{out.name} differs from what these runs give")
    a = ap.parse_args()
    t = text(a.rundirs)
    if a.check:
        same = out.exists() and out.read_text() == t
        print(f"{prog}: model/{out.name} {'matches' if same else 'DIFFERS from'} the runs")
        return 0 if same else 1
    out.write_text(t)
    print(f"{prog}: wrote {out} ({len(a.rundirs)} runs)")
    return 0

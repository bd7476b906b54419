"""The README's results table, written from a signoff run's bench folders (a generator).

    python3 -m benches.results BUILD_DIR --run "RUN" [--readme README.md]   (BUILD_DIR: build/signoff/rx)
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def rows():
    """Every [[spec]] row: the locked Specification's first, then the project's."""
    locked = tomllib.loads((ROOT / "signoff/rx.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff/rx.toml").read_text())["spec"]
    return [(r, False) for r in locked] + [(r, True) for r in own]


def folder_names(corner, at):
    """The run folders signoff makes for a row at a corner: the corner, then each `at` key in
    alphabetical order with its value; a list of values gives one folder each."""
    names = [corner]
    for k in sorted(at or {}):
        vals = at[k] if isinstance(at[k], list) else [at[k]]
        names = [f"{n}_{k}_{v:g}" if isinstance(v, float) else f"{n}_{k}_{v}"
                 for n in names for v in vals]
    return names


def figure(log, name):
    """The last value printed under name in a bench's command.log, or None."""
    val = None
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            m = FIG.match(line)
            if m and m.group(1) == name:
                val = float(m.group(2))
    return val


def worst(vals, row):
    """The worst of several runs' values against the row's limits (None if any is missing)."""
    if not vals or any(v is None for v in vals):
        return None
    if "min" in row and "max" not in row:
        return min(vals)
    if "max" in row and "min" not in row:
        return max(vals)
    lo, hi = row["min"], row["max"]
    return max(vals, key=lambda v: max(lo - v, v - hi))


def met(v, row):
    return v is not None and row.get("min", -float("inf")) <= v <= row.get("max", float("inf"))


def limit(row):
    u = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{u}"
    return (f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}") + u


def fmt(v):
    return "" if v is None else f"{v:.4g}"


def table(build, pending):
    lines = ["| row | limit | tt | ss | ff | status |", "|---|---|---|---|---|---|"]
    for row, own in rows():
        bench, name = row["figure"].split(".", 1)
        corners = row.get("corners", list(CORNERS))
        cells, ok, missing = [], True, False
        for c in CORNERS:
            if c not in corners:
                cells.append("")
                continue
            vals = [figure(build / "spec" / bench / f / "command.log", name)
                    for f in folder_names(c, row.get("at"))]
            v = worst(vals, row)
            missing |= v is None
            ok &= met(v, row)
            cells.append(fmt(v) if v is not None else "no figure")
        key = f"rx:spec:{row['name']}"
        status = "met" if ok else ("pending" if key in pending else
                                   "not measured" if missing else "missed")
        at = ", ".join(f"{k} {v}" for k, v in (row.get("at") or {}).items())
        label = row["name"] + (" (project's)" if own else "") + (f" ({at})" if at else "")
        lines.append(f"| {label} | {limit(row)} | " + " | ".join(cells) + f" | {status} |")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("build", type=Path)
    ap.add_argument("--run", required=True, help="the signoff run that made the folders")
    ap.add_argument("--readme", type=Path, default=ROOT / "README.md")
    a = ap.parse_args(argv)
    if not (a.build / "spec").is_dir():
        sys.exit(f"results: {a.build / 'spec'} is not a signoff run's bench folder")
    pending = {ln.split()[0] for ln in (ROOT / "signoff/pending").read_text().splitlines()
               if ln.strip() and not ln.startswith("#")}
    body = [BEGIN, f"Written by `python3 -m benches.results` from {a.run}. A row's figure at a "
            "corner is the worst over the runs its conditions name (for example 0 and 105 C).", "",
            *table(a.build, pending), END]
    text = a.readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"results: {a.readme} must hold one {BEGIN} and one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    a.readme.write_text(head + "\n".join(body) + tail)
    print(f"results: wrote {len(body) - 6} rows into {a.readme}")


if __name__ == "__main__":
    main()

"""The ring's frequency over vctrl against the pump's compliance window, a plot a corner.

    python3 -m benches.margin_plots OUT.png CORNER=RINGDIR,PUMPDIR ...
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def figures(folder, deck):
    text = (Path(folder) / f"{deck}.log").read_text()
    return {k: float(v) for k, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}


def main(out, specs):
    fig, axes = plt.subplots(1, len(specs), figsize=(3.2 * len(specs), 3.0), dpi=80, sharey=True)
    axes = axes if len(specs) > 1 else [axes]
    for ax, spec in zip(axes, specs):
        corner, dirs = spec.split("=")
        rdir, pdir = dirs.split(",")
        r, p = figures(rdir, "ring_vctrl"), figures(pdir, "pump_centre")
        pts = sorted((int(k[9:12]) / 1e3, v) for k, v in r.items() if k.startswith("f_ghz_at_"))
        ax.axvspan(p["cp_vlo_v"], p["cp_vhi_v"], color="tab:green", alpha=0.15, label="pump window")
        ax.plot([x for x, _ in pts], [y for _, y in pts], "o-", ms=2.5, lw=1, label="band 10000")
        for k in ("span_98_lo_v", "span_98_hi_v"):
            ax.axvline(r[k], color="tab:red", lw=0.8, ls="--")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("vctrl (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (GHz)", fontsize=8)
    axes[0].legend(fontsize=6, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])

"""Plots of ara-lock from a lane run: the folded eye at the latch inputs and the channel.

    python3 -m benches.plots RUNDIR OUTDIR

RUNDIR is the lane bench's run folder (it holds lane.dat, written by the lane deck, and
lane.log); OUTDIR receives eye_<corner>.png and channel.png. The channel plot is the
model's Sdd21 and far-end crosstalk (model/channel.py, the same RLGC as the netlist).
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import sources, spice  # noqa: E402
from benches.lane import _crossings  # noqa: E402


def eye(rd, out, corner, title):
    w = spice.read_wrdata(rd / "lane.dat")
    t, vd, vck = w["time"], w["vd"], w["vck"]
    te = _crossings(t, vck)
    te = te[te > t[-1] - 70e-9][:-2]          # the last 70 ns: well after settling
    ui = sources.UI
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=80)
    tau = np.linspace(-ui, ui, 201)
    for s in te:
        ax.plot(tau * 1e12, np.interp(s + tau, t, vd) * 1e3, color="tab:blue", lw=0.3, alpha=0.25)
    ax.axvline(0, color="k", lw=0.6)
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the latch's sampling edge (ps)")
    ax.set_ylabel("CTLE output, differential (mV)")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out / f"eye_{corner}.png")


def channel(out):
    from model import channel as ch
    f = np.linspace(50e6, 12e9, 240)
    mm = ch.mixed(f)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=80)
    ax.plot(f / 1e9, 20 * np.log10(np.abs(mm.s[:, 1, 0])), label="victim Sdd21")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(mm.s[:, 1, 2])), label="FEXT, aggressor to victim")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(mm.s[:, 1, 3])), label="NEXT, receiver-end aggressor")
    ax.axvline(4, color="k", lw=0.6)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_ylim(-70, 2)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("coupled stripline (model/channel.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "channel.png")


if __name__ == "__main__":
    rd, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    corner = rd.name if rd.name in ("tt", "ss", "ff") else "tt"
    title = sys.argv[3] if len(sys.argv) > 3 else f"folded eye at the latch inputs, {corner}"
    eye(rd, out, corner, title)
    channel(out)

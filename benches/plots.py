"""Plots from a lane run: the folded eye, the training trace and the channel.

    python3 -m benches.plots RUNDIR OUTDIR     (under the stimulus knobs of the lane run)
"""
import subprocess
import sys
from pathlib import Path

if __name__ == "__main__" and __package__ in (None, ""):
    # run as a file (`python3 benches/plots.py ...`): run again as the package's module
    sys.exit(subprocess.call([sys.executable, "-m", "benches.plots", *sys.argv[1:]],
                             cwd=Path(__file__).resolve().parents[1]))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import signals, sources, spice  # noqa: E402


def eye(rd, out, corner, title):
    w = spice.read_wrdata(rd / "lane.dat")
    t, vd, vck = w["time"], w["vd"], w["vck"]
    te = signals.crossings(t, vck)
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


def training(rd, out, corner):
    w = spice.read_wrdata(rd / "lane.dat")
    t, vck, vc = w["time"], w["vck"], w["v(vctrl)"]
    ui = sources.ui_of("victim")
    te = signals.crossings(t, vck)
    te = te[te > sources.IDLE + 4e-9]
    ph = np.unwrap(((te - sources.IDLE) % ui) / ui * 2 * np.pi) / (2 * np.pi) * ui
    fig, ax = plt.subplots(2, 1, figsize=(5, 4.2), dpi=80, sharex=True)
    ax[0].plot(t * 1e9, vc * 1e3, lw=0.6)
    ax[0].set_ylabel("vctrl (mV)")
    ax[1].plot(te * 1e9, (ph - ph[-1]) * 1e12, lw=0.4)
    ax[1].set_ylabel("clock phase vs data,\nfrom its final value (ps)")
    ax[1].set_xlabel("time (ns)")
    ax[0].set_title(f"lane training at {corner}: selection off, start from the model's vctrl",
                    fontsize=9)
    fig.tight_layout()
    fig.savefig(out / f"lane_training_{corner}.png")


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


def model_eye(out, corner, d, title):
    """The lane's AC response with its pole-zero fit, and the lane's eye beside the model's
    on the same bits (d: model_eye's detail from benches/lane.py)."""
    fit, f, h = d["fit"], d["f"], d["h"]
    fig, ax = plt.subplots(1, 3, figsize=(12, 3.4), dpi=80)
    ax[0].semilogx(f / 1e9, 20 * np.log10(np.abs(h)), lw=2, color="0.6", label="measured (AC deck)")
    ax[0].semilogx(f / 1e9, 20 * np.log10(np.abs(fit.h(f))), "--", lw=1, label="poles and zeros")
    ax[0].axvline(4, color="k", lw=0.6)
    ax[0].set_xlabel("frequency (GHz)")
    ax[0].set_ylabel("pads to latch inputs (dB)")
    ax[0].set_xlim(1e-2, 40)
    ax[0].grid(alpha=0.3)
    ax[0].legend(fontsize=7)
    ax[0].set_title(f"CTLE at {corner}: fit within {fit.err_db:.2f} dB to 8 GHz", fontsize=9)
    ui = sources.ui_of("victim")
    tau = np.linspace(-ui, ui, 201)
    for ts, (t, v), col in ((d["ts_lane"], d["lane"], "tab:blue"),
                            (d["ts_model"], d["model"], "tab:orange")):
        for x in ts[::2]:
            ax[1].plot(tau * 1e12, np.interp(x + tau, t, v) * 1e3, color=col, lw=0.3, alpha=0.2)
    ax[1].plot([], [], color="tab:blue", label="lane (transistors), its clock")
    ax[1].plot([], [], color="tab:orange", label="model, lane's mean phase")
    ax[1].axvline(0, color="k", lw=0.6)
    ax[1].axhline(0, color="k", lw=0.6)
    ax[1].set_xlabel("time from the sampling instant (ps)")
    ax[1].set_ylabel("latch inputs, differential (mV)")
    ax[1].legend(fontsize=7, loc="lower left")
    ax[1].set_title(title, fontsize=9)
    x, hl, hm, hp = d["scan"]
    ax[2].plot(x * 1e12, hl * 1e3, label="lane, its waveform at fixed phases")
    ax[2].plot(x * 1e12, hm * 1e3, label="model, same bits")
    ax[2].plot(x * 1e12, hp * 1e3, label="model, peak distortion (worst case)")
    ax[2].axvline(0, color="k", lw=0.6)
    ax[2].axhline(0, color="k", lw=0.6)
    ax[2].set_ylim(bottom=-150)
    ax[2].set_xlabel("sampling phase from the lane's mean (ps)")
    ax[2].set_ylabel("inner eye height (mV)")
    ax[2].grid(alpha=0.3)
    ax[2].legend(fontsize=7, loc="lower center")
    ax[2].set_title("margin scan", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / f"model_eye_{corner}.png")
    plt.close(fig)


def ami_eye(out, corner, d, a, title):
    """The IBIS-AMI model's eye (GetWave's output folded on its own clock times) over the
    lane's (its latch inputs folded on its recovered clock), the same counted bits; d:
    model_eye's detail, a: ami_eye's (benches/lane.py)."""
    ui = sources.ui_of("victim")
    tau = np.linspace(-ui, ui, 201)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=80)
    for ts, (t, v), col, name in ((d["ts_lane"], d["lane"], "tab:blue", "lane (transistors)"),
                                  (a["ts_ami"], a["out"], "tab:orange", "AMI GetWave")):
        for x in ts[::2]:
            ax.plot(tau * 1e12, np.interp(x + tau, t, v) * 1e3, color=col, lw=0.3, alpha=0.2)
        ax.plot([], [], color=col, label=f"{name}, on its own clock")
    ax.axvline(0, color="k", lw=0.6)
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("latch inputs, differential (mV)")
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out / f"ami_eye_{corner}.png")
    plt.close(fig)


if __name__ == "__main__":
    rd, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    corner = next((c for c in ("tt", "ss", "ff") if rd.name.split("_")[0] == c), "tt")   # signoff names a folder tt or tt_near_aggressor_0.0
    title = sys.argv[3] if len(sys.argv) > 3 else f"folded eye at the latch inputs, {corner}"
    eye(rd, out, corner, title)
    training(rd, out, corner)
    channel(out)

"""Plots from a lane run: the folded eye, the training trace and the channel.
    python3 -m benches.plots RUNDIR OUTDIR     (under the stimulus knobs of the lane run)
    python3 -m benches.plots training-logic CSV PNG --note "RUN"
    python3 -m benches.plots bathtub BLOCKS_RUNDIR PNG --note "RUN"
    python3 -m benches.plots acquire PNG RUNDIR... --note "RUN"   (acquire runs' traces)
"""
import re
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


def training_logic(csv, png, note=""):
    """The logic's training from reset against the model of the lane (the logic bench's
    cocotb run): the sequencer's state and band, the model's vctrl, cksel and locked."""
    from tb import regmap
    lines = Path(csv).read_text().splitlines()
    head = lines[0][2:] if lines[0].startswith("#") else ""
    cols = lines[1 if head else 0].split(",")
    rows = [l.split(",") for l in lines[2 if head else 1:] if l]
    d = {c: np.array([float(r[i]) if r[i] else np.nan for r in rows]) for i, c in enumerate(cols)}
    t = d["t_us"]
    fig, ax = plt.subplots(5, 1, figsize=(6.4, 5.6), dpi=100, sharex=True,
                           gridspec_kw=dict(height_ratios=(2.2, 1.6, 1.6, 0.7, 0.7)))
    names = regmap.STATE_NAME
    ax[0].step(t, d["state"], where="post", lw=0.9)
    ax[0].set_yticks(sorted(names), [names[k] for k in sorted(names)], fontsize=6)
    ax[0].set_ylabel("state", fontsize=8)
    ax[1].step(t, d["band"], where="post", lw=0.9, color="tab:green")
    ax[1].set_ylabel("band", fontsize=8)
    ax[1].yaxis.get_major_locator().set_params(integer=True)
    ax[2].plot(t, d["vctrl_v"] * 1e3, lw=0.8, color="tab:orange")
    ax[2].set_ylabel("vctrl (mV)", fontsize=8)
    ax[3].step(t, d["cksel"], where="post", lw=0.8, color="tab:purple")
    ax[3].set_ylabel("cksel", fontsize=8)
    n_tog = int(d["cksel_toggles"][-1])
    ax[3].text(0.99, 0.5, f"{n_tog} toggle{'' if n_tog == 1 else 's'} in all", transform=ax[3].transAxes,
               ha="right", va="center", fontsize=7)
    ax[4].step(t, d["locked"], where="post", lw=0.9, color="tab:red")
    ax[4].set_ylabel("locked", fontsize=8)
    for a in ax[3:]:
        a.set_ylim(-0.2, 1.2)
        a.set_yticks([0, 1])
    for a in ax:
        a.tick_params(labelsize=7)
        a.grid(alpha=0.3)
        for tc in t[1:][np.diff(d["state"]) != 0]:
            a.axvline(tc, color="0.6", lw=0.4, ls=":")
    ax[-1].set_xlabel("time from reset release (us)", fontsize=8)
    case = re.sub(r" \(.*?\)", "", head)          # the loop parameters' source left out
    ax[0].set_title("rx_logic trains the model's lane from reset (cocotb on Icarus)\n" + case,
                    fontsize=7)
    if note:
        fig.text(0.01, 0.005, note, fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.025, 1, 1))
    fig.savefig(png)
    plt.close(fig)


def bathtub(rd, png, note=""):
    """BER against the sampling instant across the UI at zero SJ (model/jtol.py, bathtub),
    from a blocks run's jitter budget: its stated RJ and the eye it measured at the latch
    inputs (jtol_points.txt), and where its loop samples at lock (loop_params.txt). The
    Specification's narrowest eye (0.45 UI) at the same RJ is drawn beside it."""
    from model import jtol
    from model.params_gen import read_run
    rd = Path(rd)
    text = (rd / "jtol_points.txt").read_text().splitlines()
    head = dict(w.split("=", 1) for w in text[0][2:].split(" ") if "=" in w)
    p, _ = read_run(rd)
    if p.corner != head["corner"]:
        raise SystemExit(f"bathtub: loop_params.txt is of {p.corner}, jtol_points.txt of {head['corner']}")
    ui = jtol.UI
    rj = float(head["rj_ps"]) * 1e-12
    x = np.linspace(0, ui, 1001)
    xl = jtol.lock_instant(p)
    fig, ax = plt.subplots(figsize=(5.6, 4.2), dpi=100)
    out = []
    for eye_ui, col, ls, tag in ((float(head["eye_ui"]), "tab:blue", "-", "measured"),
                                 (float(head["limit_eye_ui"]), "tab:orange", "--", "Specification's narrowest")):
        lb = jtol.bathtub(x, rj, eye_ui / 2) / np.log(10)
        o = jtol.bathtub_opening(rj, eye_ui / 2)
        w = (o[1] - o[0]) if o else 0.0
        out.append((eye_ui, o, w))
        ax.plot((x - ui / 2) / ui, lb, ls, color=col, lw=1,
                label=f"eye {eye_ui:.3f} UI ({tag}): {w / ui:.3f} UI ({w * 1e12:.1f} ps) at 1e-12")
        if o:
            for xo in o:
                ax.plot([(xo - ui / 2) / ui], [-12], "o", color=col, ms=3)
    ax.axhline(-12, color="k", lw=0.6, ls=":")
    lb_l = float(jtol.bathtub(xl, rj, float(head["eye_ui"]) / 2)) / np.log(10)
    ax.axvline((xl - ui / 2) / ui, color="k", lw=0.7,
               label=f"the loop's sampling instant at lock, {(xl - ui / 2) * 1e12:+.1f} ps "
                     f"(log10 BER {lb_l:.0f} on the measured eye)")
    ax.set_ylim(-20, 0.5)
    ax.set_xlim(-0.5, 0.5)
    ax.set_xlabel("sampling instant from the eye's centre (UI)")
    ax.set_ylabel("log10 BER")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    ax.set_title(f"{head['corner']}: bathtub at zero SJ, RJ {rj * 1e12:.3f} ps rms, "
                 "model/jtol.py (Q tails of RJ about the eye's edges)", fontsize=7)
    if note:
        fig.text(0.01, 0.01, note, fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(png)
    plt.close(fig)
    return dict(corner=head["corner"], rj=rj, lock=xl, eyes=out, ber_lock=lb_l)


def acquire(dirs, png, note=""):
    """The transistor lane's pull-in from 4 % off with selection on (acquire runs, one a
    corner and sign): vctrl, the clock's phase against the data and cksel against time from
    the data's arrival at the latches, cps_en's fall marked; the loop model's vctrl from the
    same start dashed."""
    from benches import acquire as acq
    cols = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    fig, ax = plt.subplots(3, 2, figsize=(7.2, 5.4), dpi=90, sharex=True,
                           gridspec_kw=dict(height_ratios=(2, 2, 1)))
    for rd in dirs:
        rd = Path(rd)
        figs = dict((k, float(v)) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)$",
                    (rd / "figures.txt").read_text(), re.M))
        lines = (rd / "acquire_trace.csv").read_text().splitlines()
        corner = re.search(r"at (\w+);", lines[0]).group(1)
        t_arr = float(re.search(r"from ([-0-9.e]+) ns", lines[0]).group(1))
        d = np.loadtxt(rd / "acquire_trace.csv", delimiter=",", comments="#")
        t = d[:, 0] - t_arr
        sign = int(figs["sign"])
        j = 0 if sign > 0 else 1
        col = cols[corner]
        ax[0, j].plot(t, d[:, 1] * 1e3, lw=0.6, color=col, label=corner)
        ph = d[:, 4]
        k = t > figs.get("cps_en_fall_ns", t[-1] + t_arr) - t_arr
        ax[1, j].plot(t, ph - (np.mean(ph[k][-100:]) if k.sum() > 100 else ph[-1]), lw=0.6, color=col)
        ax[2, j].plot(t, d[:, 2] + {"tt": 0, "ss": 1.5, "ff": 3}[corner], lw=0.5, color=col)
        if "cps_en_fall_ns" in figs:
            for a in ax[:, j]:
                a.axvline(figs["cps_en_fall_ns"] - t_arr, color=col, lw=0.5, ls=":")
        tr = []
        acq.model_pull_in(dict(name=corner), sign, figs["start_offset_pct"], trace=tr)
        if tr:
            m = np.array(tr)
            ax[0, j].plot(m[:, 0], m[:, 1] * 1e3, lw=0.6, color=col, ls="--", alpha=0.7)
    for j, s_ in enumerate(("ring 4 % fast at the start", "ring 4 % slow at the start")):
        ax[0, j].set_title(s_, fontsize=8)
        ax[2, j].set_xlabel("time from the data's arrival at the latches (ns)", fontsize=7)
    ax[0, 0].set_ylabel("vctrl (mV)\n(dashed: the loop model)", fontsize=7)
    ax[1, 0].set_ylabel("clock phase vs data,\nfrom its final value (UI)", fontsize=7)
    ax[2, 0].set_ylabel("cksel\n(tt, ss, ff)", fontsize=7)
    ax[0, 0].legend(fontsize=6, loc="best")
    for a in ax.flat:
        a.tick_params(labelsize=6)
        a.grid(alpha=0.3)
    fig.suptitle("the transistor lane pulls in with clock phase selection, then hands over "
                 "(dotted: cps_en falls)", fontsize=8)
    if note:
        fig.text(0.01, 0.005, note, fontsize=5.5, color="0.3")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    import argparse
    if argv and argv[0] == "acquire":
        ap = argparse.ArgumentParser(prog="python3 -m benches.plots acquire")
        ap.add_argument("png")
        ap.add_argument("dirs", nargs="+", help="acquire run folders (figures.txt, acquire_trace.csv)")
        ap.add_argument("--note", default="", help="the runs that made the traces")
        a = ap.parse_args(argv[1:])
        acquire(a.dirs, a.png, a.note)
        return 0
    if argv and argv[0] in ("training-logic", "bathtub"):
        ap = argparse.ArgumentParser(prog="python3 -m benches.plots " + argv[0])
        ap.add_argument("src", help="the trace's CSV" if argv[0] == "training-logic"
                        else "a blocks bench run folder (jtol_points.txt, loop_params.txt)")
        ap.add_argument("png")
        ap.add_argument("--note", default="", help="the run that made the input, printed on the plot")
        a = ap.parse_args(argv[1:])
        Path(a.png).parent.mkdir(parents=True, exist_ok=True)
        if argv[0] == "training-logic":
            training_logic(a.src, a.png, a.note)
            return 0
        from model import jtol
        half = jtol.UI / 2
        r = bathtub(a.src, a.png, a.note)
        print(f"bathtub {r['corner']}: RJ {r['rj'] * 1e12:.3f} ps rms; the loop samples "
              f"{(r['lock'] - half) * 1e12:+.2f} ps from the centre, log10 BER there "
              f"{r['ber_lock']:.1f}")
        for eye_ui, o, w in r["eyes"]:
            edges = f"{(o[0] - half) * 1e12:+.2f} to {(o[1] - half) * 1e12:+.2f} ps" if o else "none"
            print(f"bathtub eye {eye_ui:.3f} UI: opening at 1e-12 {w / (2 * half):.4f} UI "
                  f"= {w * 1e12:.2f} ps ({edges} from the centre)")
        return 0
    rd, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    corner = next((c for c in ("tt", "ss", "ff") if rd.name.split("_")[0] == c), "tt")   # signoff names a folder tt or tt_near_aggressor_0.0
    title = argv[2] if len(argv) > 2 else f"folded eye at the latch inputs, {corner}"
    eye(rd, out, corner, title)
    training(rd, out, corner)
    channel(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Benches `blocks` and `lane` of ara-lock (one script, two modes; Architecture, "Benches").

    python3 benches/lane.py blocks    channel and far-end source rows
    python3 benches/lane.py lane      the whole transistor lane at the corner signoff gives

Both run real ngspice decks at the corner that signoff gives ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR), print every figure as `name = number` and cpu_s, and
exit non-zero when a simulation fails or a figure cannot be measured. Nothing is cached
and no other bench's output is read.
"""
import os
import sys

# one thread a run: the model's linear algebra too
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_v] = "1"
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "channel"))

import spice  # noqa: E402
import sources  # noqa: E402

CHANNEL = ROOT / "channel" / "stripline.sp"
DECKS = HERE / "decks"


class Unmeasured(RuntimeError):
    """A figure that could not be measured: the bench fails, it never prints a guess."""


def deck_text(name, **subs):
    text = (DECKS / f"{name}.sp").read_text()
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    if "@" in "".join(l for l in text.splitlines() if not l.lstrip().startswith("*")):
        raise Unmeasured(f"deck {name}: a placeholder was left unfilled")
    return text


def fig(name, value, fmt="{:.4g}"):
    if value is None or not np.isfinite(value):
        raise Unmeasured(f"{name} could not be measured")
    print(f"{name} = {fmt.format(value)}", flush=True)


# ---------------------------------------------------------------- blocks
def blocks(rd):
    cpu = 0.0
    # channel: loss and far-end crosstalk at 4 GHz
    d = spice.write_deck(rd, "channel_ac", deck_text("channel_ac", CHANNEL=CHANNEL), cells=False)
    f, _, c = spice.run(rd, d)
    cpu += c
    fig("channel_loss_db", f.get("channel_loss_db"))
    fig("fext_db", f.get("fext_db"))

    # channel pulse against the model's S21 (inverse FFT), same source waveform
    d = spice.write_deck(rd, "channel_pulse", deck_text("channel_pulse", CHANNEL=CHANNEL), cells=False)
    _, _, c = spice.run(rd, d)
    cpu += c
    w = spice.read_wrdata(rd / "pulse.dat")
    t, vrx, vsrc = w["time"], w["vrx"], w["vsrc"]
    dt = t[1] - t[0]
    import channel as chmodel
    n = len(t)
    nfft = 1 << int(np.ceil(np.log2(1.3 * n)))
    vs = np.zeros(nfft)
    vs[:n] = vsrc
    vm = chmodel.pulse(vs, dt)[:n]
    peak = np.max(np.abs(vm))
    err = np.max(np.abs(vrx - vm)) / peak * 100
    fig("pulse_peak_mv", peak * 1e3)
    fig("pulse_error_pct", err)

    # far-end source into a matched load
    nb = 160
    src = rd / "tx_source.inc"
    src.write_text(sources.spice_source("victim", "svp", "svn", nb))
    tstop = sources.IDLE + (nb + 2) * sources.UI
    d = spice.write_deck(rd, "tx", deck_text("tx", SOURCE=src, TSTOP=f"{tstop:.4e}"), cells=False)
    _, _, c = spice.run(rd, d)
    cpu += c
    w = spice.read_wrdata(rd / "tx.dat")
    swing, rise = tx_figures(w["time"], w["vtx"], sources.bits_for("victim", nb))
    fig("tx_swing_mvppd", swing * 1e3)
    fig("tx_rise_ps", rise * 1e12)

    # second review, case 1: power-up with discharged coupling capacitors; rx_term's
    # driver must hold vcm while cal_en = 1 (deck rx_term_startup)
    d = spice.write_deck(rd, "rx_term_startup", (DECKS / "rx_term_startup.sp").read_text())
    f, _, c = spice.run(rd, d)
    cpu += c
    fig("vcm_err_mv", f.get("vcm_err_mv"))
    fig("vcm_at_1us_v", f.get("vcm_at_1us_v"))
    return cpu


def tx_figures(t, v, bits):
    """Settled levels at the ends of runs of four or more equal bits; 20-80 % time of
    every edge that has two settled bits on each side."""
    ui, t0 = sources.UI, sources.IDLE
    hi, lo = [], []
    run = 1
    for i in range(1, len(bits)):
        run = run + 1 if bits[i] == bits[i - 1] else 1
        end_next = i + 1 == len(bits) or bits[i + 1] != bits[i]
        if run >= 4 and end_next:
            te = t0 + (i + 1) * ui
            sel = (t > te - 45e-12) & (t < te - 30e-12)   # before the next ramp starts
            (hi if bits[i] else lo).append(np.mean(v[sel]))
    if not hi or not lo:
        raise Unmeasured("tx: no settled runs")
    vh, vl = np.mean(hi), np.mean(lo)
    swing = vh - vl
    rises = []
    for i in range(2, len(bits) - 2):
        if bits[i - 2] == bits[i - 1] == 0 and bits[i] == bits[i + 1] == 1:
            te = t0 + i * ui
            sel = (t > te - 60e-12) & (t < te + 60e-12)
            ts, vs = t[sel], v[sel]
            x20 = vl + 0.2 * swing
            x80 = vl + 0.8 * swing
            t20 = np.interp(x20, vs, ts)
            t80 = np.interp(x80, vs, ts)
            rises.append(t80 - t20)
    if not rises:
        raise Unmeasured("tx: no clean rising edge")
    return swing, float(np.mean(rises))


# ---------------------------------------------------------------- main
def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "lane"):
        print(__doc__, file=sys.stderr)
        return 2
    mode = sys.argv[1]
    rd = spice.run_dir(f"{mode}_{spice.corner_params()['name']}")
    t0 = os.times()
    try:
        if mode == "blocks":
            cpu_children = blocks(rd)
        else:
            import lane_run
            cpu_children = lane_run.lane(rd)
    except (spice.SimError, Unmeasured) as e:
        print(f"{mode}: FAILED: {e}", file=sys.stderr)
        return 1
    t1 = os.times()
    own = (t1.user - t0.user) + (t1.system - t0.system)
    print(f"cpu_s = {own + cpu_children:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

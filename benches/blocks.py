"""Bench `blocks` of ara-lock (Architecture, "Benches"): the channel netlist against the
model, the far-end source, rx_term's start-up (second review, case 1), at the corner that
signoff gives.

    python3 -m benches.blocks

It runs real ngspice decks ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), prints every
figure as `name = number` and cpu_s, and exits non-zero when a simulation fails or a
figure cannot be measured. Nothing is cached and no other bench's output is read.
"""
import sys

import numpy as np

from benches import sources, spice
from model import channel as chmodel

CHANNEL = spice.ROOT / "channel" / "stripline.sp"


# ---------------------------------------------------------------- blocks
def blocks(rd):
    cpu = 0.0
    # channel: loss and far-end crosstalk at 4 GHz
    d = spice.write_deck(rd, "channel_ac", spice.deck_text("blocks", "channel_ac", CHANNEL=CHANNEL), cells=False)
    f, _, c = spice.run(rd, d)
    cpu += c
    spice.fig("channel_loss_db", f.get("channel_loss_db"))
    spice.fig("fext_db", f.get("fext_db"))

    # channel pulse against the model's S21 (inverse FFT), same source waveform
    d = spice.write_deck(rd, "channel_pulse", spice.deck_text("blocks", "channel_pulse", CHANNEL=CHANNEL), cells=False)
    _, _, c = spice.run(rd, d)
    cpu += c
    w = spice.read_wrdata(rd / "pulse.dat")
    t, vrx, vsrc = w["time"], w["vrx"], w["vsrc"]
    dt = t[1] - t[0]
    n = len(t)
    nfft = 1 << int(np.ceil(np.log2(1.3 * n)))
    vs = np.zeros(nfft)
    vs[:n] = vsrc
    vm = chmodel.pulse(vs, dt)[:n]
    peak = np.max(np.abs(vm))
    err = np.max(np.abs(vrx - vm)) / peak * 100
    spice.fig("pulse_peak_mv", peak * 1e3)
    spice.fig("pulse_error_pct", err)

    # far-end source into a matched load
    nb = 160
    src = rd / "tx_source.inc"
    src.write_text(sources.spice_source("victim", "svp", "svn", nb))
    tstop = sources.IDLE + (nb + 2) * sources.UI
    d = spice.write_deck(rd, "tx", spice.deck_text("blocks", "tx", SOURCE=src, TSTOP=f"{tstop:.4e}"), cells=False)
    _, _, c = spice.run(rd, d)
    cpu += c
    w = spice.read_wrdata(rd / "tx.dat")
    swing, rise = tx_figures(w["time"], w["vtx"], sources.bits_for("victim", nb))
    spice.fig("tx_swing_mvppd", swing * 1e3)
    spice.fig("tx_rise_ps", rise * 1e12)

    # second review, case 1: power-up with discharged coupling capacitors; rx_term's
    # driver must hold vcm while cal_en = 1 (deck rx_term_startup)
    d = spice.write_deck(rd, "rx_term_startup", spice.deck_text("blocks", "rx_term_startup"))
    f, _, c = spice.run(rd, d)
    cpu += c
    spice.fig("vcm_err_mv", f.get("vcm_err_mv"))
    spice.fig("vcm_at_1us_v", f.get("vcm_at_1us_v"))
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
        raise spice.Unmeasured("tx: no settled runs")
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
        raise spice.Unmeasured("tx: no clean rising edge")
    return swing, float(np.mean(rises))



if __name__ == "__main__":
    sys.exit(spice.bench_main("blocks", blocks))

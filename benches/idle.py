"""A designer's run outside CI: the whole transistor lane in TRACK (selection off) with its far
end idle at 0 V differential mid-run (design review "Review of the lane that pulls both ways",
finding P5).

    .venv/bin/python3 -m benches.idle --corner tt --dir RUNDIR [--latch-trims E,O] [--check-ns 10]
    .venv/bin/python3 -m benches.idle --compare RUNDIR --corner tt [--latch-trims E,O] [--mid]

Far-end data for SPAN1 bits, both far-end sources idle (0 V differential) for GAP bits, then
data again for SPAN2 bits (each source's pattern from its start state, on the same bit grid).
The deck is benches/lane.py's, filled as lane.lane() fills it, with CPS = lane.CPS_OFF.
Prints the detector's drift over the idle, whether the phase loop alone relocks after the data
returns (lane.measure's settle rule on the part after the return) and, if it does, the bit
errors there; cpu_s. --check-ns runs the same deck only that far (a check of the deck).
--latch-trims sets L1's and L2's trims (the lane's own: code 0). --compare reads a saved run's
figures again and prints model/cdr.py's Lane on the same timeline beside them. Never under
signoff: no row reads it.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import lane, signals, sources, spice

SPAN1 = 480                # bits of data before the idle (60 ns; the lane settles in 20-35 ns at tt)
GAP = 1600                 # bits idle (200 ns)
SPAN2 = 800                # bits of data after it (100 ns)
NB = SPAN1 + GAP + SPAN2
SKIP = 2e-9                # the slope fit starts this long into the idle at the receiver (the
                           # channel's tail and the filter's R step), and runs FIT long
FIT = 30e-9
FWIN = 8e-9                # ring frequency read over this long (ckrec's half periods: four
                           # word-clock periods)
FEND = 4e-9                # the idle's end read FEND before the data reach the latches (the
                           # ring reads 0.1 % slow over the idle at a constant vctrl, every step
                           # at the deck's 4 ps, and moves back from 3 ns before the data's
                           # return: the ring deck alone reads 0.09 % slower at 4 ps than at
                           # 2 ps, so it is the integration's step, not the circuit)
# vectors of the bench's own file: the lane's, and the detector's ERR and REF outputs
SAVE = "save v(xrx.err) v(xrx.errb) v(xrx.ref) v(xrx.refb)"
VECS = ("vd vck idd v(vctrl) v(cksel) v(clk_word) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) "
        "v(d7) v(xrx.err) v(xrx.errb) v(xrx.ref) v(xrx.refb)")


def _run_text(t_mid):
    """lane.RUN's control lines with this bench's file names: the run stops once at t_mid
    (after the idle) to write what it has (idle_mid.dat), then runs to the end (idle.dat)."""
    lets = "\n".join(l for l in lane.RUN.splitlines() if l.startswith("let "))
    return (f"{SAVE}\nstop when time > {t_mid:.5e}\nrun\n{lets}\n"
            f"wrdata idle_mid.dat {VECS}\ndelete all\nresume\n{lets}\nwrdata idle.dat {VECS}\n"
            "* the solver's own counts (time points, rejected points, iterations)\nrusage all")


def _trim_lines(body, trims):
    """The deck's trim drivers of the two sampling latches set to trims = (etrim, otrim),
    signed LSB counts (model/calibration.py's signed: + moves the latch output negative);
    each driver's line must be in the deck once (input 0 V gives a 1)."""
    for name, code in zip(("e", "o"), trims):
        s, m = (1 if code > 0 else 0), abs(int(code))
        if m > 31:
            raise spice.SimError(f"idle: trim {code} is outside the 5-bit magnitude")
        bits = [("t", f"{name}trim_s", s)] + [(str(k), f"{name}trim{k}", (m >> k) & 1) for k in range(5)]
        for tag, pin, b in bits:
            old = f"X{name}{tag} vdd {pin} vdd 0 ctl_drv"
            if body.count(old) != 1:
                raise spice.SimError(f"idle: the deck's line '{old}' is not there once")
            if b:
                body = body.replace(old, f"X{name}{tag} 0 {pin} vdd 0 ctl_drv")
    return body


def deck(rd, c, ov, code, vc, tstop, t_mid, trims=None):
    """The lane's deck with the gap in both far-end sources, as lane.lane() fills it; trims:
    the sampling latches' trim codes (etrim, otrim), else code 0 as in the lane."""
    src = rd / "lane_sources.inc"
    gap = (SPAN1, GAP)
    text = sources.spice_source("victim", "vsp", "vsn", NB, gap=gap)
    text += sources.spice_source("aggressor", "asp", "asn", NB + 2, gap=gap)
    if c["near_aggressor"]:
        # the near-end aggressor is the receiver's own end: it does not go idle
        text += sources.spice_source("near", "nsp", "nsn", NB + 2)
        agg_rx = "Rn1 nsp rap 50\nRn2 nsn ran 50\nCn1 rap 0 150f\nCn2 ran 0 150f"
    else:
        agg_rx = "Rt1 rap 0 50\nRt2 ran 0 50"
    src.write_text(text)
    band = "\n".join(f"Xb{i} {'0' if (code >> i) & 1 else 'vdd'} band{i} vdd 0 ctl_drv" for i in range(5))
    vcm = c["vdd"] * 11 / 14
    ic = [f"v(vctrl)={vc:.4f}", f"v(xrx.xlf.nz)={vc:.4f}", lane._ic_ring("xrx.xring", c["vdd"], ov),
          f"v(xrx.vcm)={vcm:.4f} v(padp)={vcm:.4f} v(padn)={vcm:.4f} v(rvp)=0 v(rvn)=0"]
    solver = (lane._knob("ARA_SOLVER") or lane.SOLVER).lower()
    if solver not in ("klu", "sparse"):
        raise spice.SimError(f"ARA_SOLVER={solver}: klu or sparse")
    subs = dict(CHANNEL=lane.ROOT / "channel" / "stripline.sp", SOURCES=src, AGG_RX=agg_rx,
                BAND=band, IC=" ".join(ic), TSTOP=f"{tstop:.5e}",
                SOLVER="klu" if solver == "klu" else "", CPS=lane.CPS_OFF, RUN=_run_text(t_mid))
    body = spice.deck_text("lane", "lane", **subs)
    if trims is not None:
        body = _trim_lines(body, trims)
    return spice.write_deck(rd, "idle", body, c,
                            parents=["ctle", "ring", "pd", "demux", "rx_lane"], overrides=ov), solver


def _ring_ferr(t, vck, a, b, what):
    """The ring against 4 GHz (%, + = fast) from ckrec's crossings in [a, b]."""
    x = signals.crossings(t, vck)
    x = x[(x >= a) & (x <= b)]
    if len(x) < 4:
        raise spice.SimError(f"idle: {what}: ckrec did not run ({len(x)} crossings)")
    return (sources.UI / np.mean(np.diff(x)) - 1) * 100


def _phase(t, vck, a, b):
    """ckrec's crossings in [a, b] and their phase against the sent bit grid (s, unwrapped)."""
    ui = sources.ui_of("victim")
    te = signals.crossings(t, vck)
    te = te[(te > a) & (te < b)]
    ph = np.unwrap(((te - sources.IDLE) % ui) / ui * 2 * np.pi) / (2 * np.pi) * ui
    return te, ph


def channel_delay(w):
    """The channel's delay: the first time the latches' input passes half its data level,
    less the first bit's start (IDLE)."""
    t, vd = w["time"], w["vd"]
    sel = (t > sources.IDLE) & (t < sources.IDLE + SPAN1 * sources.UI)
    lvl = np.median(np.abs(vd[sel][len(vd[sel]) // 2:]))
    k = np.nonzero(sel & (np.abs(vd) > lvl / 2))[0]
    if not len(k):
        raise spice.SimError("idle: no data reached the latches")
    return float(t[k[0]] - sources.IDLE)


def idle_figures(w, c, delay):
    """The detector's drift over the idle at the receiver (its span: the gap at the source
    plus the channel's delay)."""
    ui = sources.ui_of("victim")
    t, vc, vck = w["time"], w["v(vctrl)"], w["vck"]
    t_gap = sources.IDLE + SPAN1 * ui + delay
    t_end = sources.IDLE + (SPAN1 + GAP) * ui + delay
    if t[-1] < t_end:
        raise spice.SimError("idle: the run ends before the idle does")
    lp = signals.rx_lane_params()
    ct = (lp["lf_c1"] + lp["lf_c2"]) * c["cscale"]
    a, b = t_gap + SKIP, t_gap + SKIP + FIT
    sel = (t >= a) & (t <= b)
    k, _ = np.polyfit(t[sel], vc[sel], 1)
    sel_d = (t >= t_gap - FIT) & (t <= t_gap)
    v0 = float(np.mean(vc[sel_d]))          # the pump's kicks through R averaged
    v1 = float(np.interp(t_end, t, vc))
    sel_i = (t >= t_gap) & (t <= t_end)
    # how long ERR and REF stand high over the idle (time fractions)
    dt = np.diff(t[sel_i])
    err = (w["v(xrx.err)"] > w["v(xrx.errb)"])[sel_i][:-1]
    ref = (w["v(xrx.ref)"] > w["v(xrx.refb)"])[sel_i][:-1]
    # data-on reference: the last FIT before the idle (the loop locked on data)
    k_d, _ = np.polyfit(t[sel_d], vc[sel_d], 1)
    te, ph = _phase(t, vck, t_gap - 256 * ui, t_gap)
    return dict(
        channel_delay_ns=delay * 1e9,
        pre_idle_ring_ferr_pct=_ring_ferr(t, vck, t_gap - FWIN, t_gap, "before the idle"),
        pre_idle_phase_drift_ps=abs(np.mean(ph[-128:]) - np.mean(ph[:128])) * 1e12,
        pre_idle_slope_mv_per_ns=k_d * 1e3 * 1e-9,
        idle_vctrl_start_v=v0,
        idle_slope_mv_per_ns=k * 1e3 * 1e-9,
        idle_pump_ua=k * ct * 1e6,
        idle_mean_slope_mv_per_ns=(v1 - v0) / (t_end - t_gap) * 1e3 * 1e-9,
        idle_vctrl_end_v=v1,
        idle_vctrl_max_v=float(np.max(vc[sel_i])),
        idle_vctrl_min_v=float(np.min(vc[sel_i])),
        idle_ring_ferr_end_pct=_ring_ferr(t, vck, t_end - FEND - FWIN, t_end - FEND,
                                          "at the idle's end"),
        idle_err_high_frac=float(np.sum(dt[err]) / np.sum(dt)),
        idle_ref_high_frac=float(np.sum(dt[ref]) / np.sum(dt))), (t_gap, t_end, k, v0)


def relock_figures(w, c, delay):
    """After the data returns: lane.measure on the run from the return on, its time shifted
    so that the return stands where the lane's first bit does (bit SPAN1 + GAP is the
    pattern's bit 0, on the same grid). Returns figures and the reason it did not relock."""
    ui = sources.ui_of("victim")
    t_ret = sources.IDLE + (SPAN1 + GAP) * ui
    shift = t_ret - sources.IDLE
    sel = w["time"] >= shift
    ws = {k: v[sel] for k, v in w.items()}
    ws["time"] = ws["time"] - shift
    t, vck = w["time"], w["vck"]
    out = dict(end_ring_ferr_pct=_ring_ferr(t, vck, t[-1] - FWIN, t[-1], "at the run's end"))
    te, ph = _phase(t, vck, t[-1] - 256 * ui, t[-1])
    out["end_phase_drift_ps"] = abs(np.mean(ph[-128:]) - np.mean(ph[:128])) * 1e12
    try:
        figs, samp = lane.measure(ws, c, SPAN2)
    except spice.SimError as e:
        out["relocked"] = 0.0
        return out, str(e)
    out["relocked"] = 1.0
    out["relock_ns"] = (samp["ts"][0] - sources.IDLE - delay) * 1e9   # data at the latches to
    for k in ("settle_bit", "bit_errors", "bits_checked", "phase_drift_ps",  # the settle edge
              "eye_height_mv", "start_ferr_pct", "sample_errors"):
        out[f"relock_{k}"] = figs[k]
    return out, None


def _print(figs):
    for k, v in figs.items():
        spice.fig(k, v)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True, help="tt, ss or ff")
    ap.add_argument("--dir", required=True, help="run folder")
    ap.add_argument("--check-ns", type=float, default=None,
                    help="run the deck only this far (ns): a check of the deck, no figures")
    ap.add_argument("--latch-trims", default=None, metavar="E,O",
                    help="etrim and otrim (L1's and L2's trims) as signed LSB counts, e.g. 1,-1: "
                         "residual offsets of opposite signs (the lane's own: 0,0)")
    a = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_NETLIST"):
        print("idle: a designer's run, never under signoff", file=sys.stderr)
        return 2
    for v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[v] = "1"
    t0 = os.times()
    try:
        c = spice.read_corner(a.corner)
        rd = Path(a.dir).resolve()
        rd.mkdir(parents=True, exist_ok=True)
        ov = lane._behavioural()
        print(f"idle: stimulus {sources.describe()}; {SPAN1} bits, {GAP} idle, {SPAN2} bits",
              file=sys.stderr)
        code, vc, curve, cpu = lane.start_point(rd, c, ov)
        print(f"start_band = {code}")
        print(f"start_vctrl_v = {vc:.4f}")
        print(f"kvco_ghz_per_v = {lane.vco_model.kvco(curve, vc) / 1e9:.3f}", flush=True)
        ui = sources.ui_of("victim")
        tstop = sources.IDLE + (NB + 1) * ui
        t_mid = sources.IDLE + (SPAN1 + GAP) * ui + 3e-9     # the idle's end at the receiver
        if a.check_ns is not None:
            tstop = a.check_ns * 1e-9
            t_mid = tstop / 2
        trims = None
        if a.latch_trims:
            trims = tuple(int(x) for x in a.latch_trims.split(","))
            if len(trims) != 2:
                raise spice.SimError("idle: --latch-trims takes two codes, E,O")
            print(f"latch_trims = {trims[0]}, {trims[1]}", file=sys.stderr)
        d, solver = deck(rd, c, ov, code, vc, tstop, t_mid, trims)
        _, log, dc = spice.run(rd, d, timeout_s=4 * 3600)
        cpu += dc
        if solver == "klu" and "Using KLU" not in log:
            raise spice.SimError("idle: the deck asked for KLU and ngspice did not use it")
        if "Reducing trtol to 1" in log:
            raise spice.SimError("idle: ngspice cut trtol to 1 (XSPICE 'A' devices)")
        for name, key in (("tran_points", "Transient timepoints"),
                          ("tran_rejected", "Rejected timepoints"),
                          ("tran_iterations", "Transient iterations")):
            m = re.search(rf"^{key}\s*=\s*(\d+)", log, re.M)
            if not m:
                raise spice.SimError(f"idle: '{key}' missing from the solver's rusage")
            print(f"{name} = {int(m.group(1))}", flush=True)
        w = spice.read_wrdata(rd / "idle.dat")
        if not w["time"][-1] >= 0.999 * tstop:
            raise spice.SimError(f"idle: the run stopped at {w['time'][-1] * 1e9:.2f} ns")
        print(f"run_ns = {w['time'][-1] * 1e9:.3f}\nngspice_cpu_s = {dc:.1f}")
        if a.check_ns is None:
            delay = channel_delay(w)
            figs, _ = idle_figures(w, c, delay)
            _print(figs)
            figs, why = relock_figures(w, c, delay)
            _print(figs)
            if why:
                print(f"idle: the phase loop did not relock by the lane's rule: {why}",
                      file=sys.stderr)
    except spice.SimError as e:
        print(f"idle: FAILED: {e}", file=sys.stderr)
        return 1
    t1 = os.times()
    own = (t1.user - t0.user) + (t1.system - t0.system)
    print(f"cpu_s = {own + cpu:.1f}", flush=True)
    return 0


def model_run(corner, trims=None, seed=1):
    """model/cdr.py's Lane on this bench's timeline: TRACK (selection off, the filter free) at
    the start band, SPAN1 bits, set_idle for GAP bits, SPAN2 bits; trims as --latch-trims.
    The same figures as the run's idle (no channel: the idle starts at the source's time)."""
    from model import cdr
    p = cdr.corner_params(corner)
    lane = cdr.Lane(p, seed=seed)
    lane.set_controls(band=cdr.start_band(p), cps_en=False, lf_hold=False)
    if trims is not None:
        lane.set_controls(trims={"even": (1 if trims[0] > 0 else 0, abs(trims[0])),
                                 "odd": (1 if trims[1] > 0 else 0, abs(trims[1]))})
    ui = cdr.UI
    t_gap, t_end = SPAN1 * ui, (SPAN1 + GAP) * ui
    tr = []
    while lane.t < (NB + 1) * ui:
        if not lane.idle and t_gap <= lane.t < t_end:
            lane.set_idle(True)
        elif lane.idle and lane.t >= t_end:
            lane.set_idle(False)
        lane._quarter()
        tr.append((lane.t, lane.vctrl, lane.f_ring(), lane.phase_ui))
    t, vc, f, ph = np.array(tr).T
    sel = (t >= t_gap + SKIP) & (t <= t_gap + SKIP + FIT)
    k, _ = np.polyfit(t[sel], vc[sel], 1)
    v0 = float(np.mean(vc[(t >= t_gap - FIT) & (t <= t_gap)]))
    v1 = float(np.interp(t_end, t, vc))
    ct = p.c1 + p.c2
    late = t >= t[-1] - 32e-9
    return dict(model_idle_vctrl_start_v=v0, model_idle_slope_mv_per_ns=k * 1e-6,
                model_idle_pump_ua=k * ct * 1e6,
                model_idle_mean_slope_mv_per_ns=(v1 - v0) / (t_end - t_gap) * 1e-6,
                model_idle_vctrl_end_v=v1,
                model_idle_ring_ferr_end_pct=(np.interp(t_end, t, f) / cdr.F_TARGET - 1) * 100,
                model_end_ring_ferr_pct=(np.mean(f[late]) / cdr.F_TARGET - 1) * 100,
                model_end_phase_drift_ps=float(np.ptp(np.convolve(ph[late], np.ones(64) / 64,
                                                                  "valid"))) * ui * 1e12)


def offline(rundir, corner, dat="idle.dat"):
    """The figures from a saved run folder (idle.dat, or idle_mid.dat for the idle only)."""
    c = spice.read_corner(corner)
    w = spice.read_wrdata(Path(rundir) / dat)
    delay = channel_delay(w)
    figs, _ = idle_figures(w, c, delay)
    if dat == "idle.dat":
        figs.update(relock_figures(w, c, delay)[0])
    return figs


def compare(argv):
    """The model beside a saved run: .venv/bin/python3 -m benches.idle --compare RUNDIR
    --corner tt [--latch-trims E,O] [--mid] (--mid: the run's idle_mid.dat, the idle only)."""
    ap = argparse.ArgumentParser(description=compare.__doc__)
    ap.add_argument("--compare", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--latch-trims", default=None)
    ap.add_argument("--mid", action="store_true")
    a = ap.parse_args(argv)
    trims = tuple(int(x) for x in a.latch_trims.split(",")) if a.latch_trims else None
    try:
        _print(offline(a.compare, a.corner, "idle_mid.dat" if a.mid else "idle.dat"))
    except spice.SimError as e:
        print(f"idle: FAILED: {e}", file=sys.stderr)
        return 1
    _print(model_run(a.corner, trims))
    return 0


if __name__ == "__main__":
    sys.exit(compare(sys.argv[1:]) if "--compare" in sys.argv else main())

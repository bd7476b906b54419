"""Bench `acquire`: the whole transistor lane started 4 % off with clock phase selection on,
cps_en dropped on the bench's own rule, then the bits counted after the handover.

    python3 -m benches.acquire [--sign +|-]      (under signoff, or --corner tt|ss|ff)

The lane deck and its measures are the lane bench's (benches/lane.py). ngspice runs in one
interactive session on one thread: the bench stops it every CHUNK_BITS bits, reads the
recovered clock and cksel, and once the rule holds it drops cps_en's driver input, as the
logic would, and lets the run go on until the lane's settle rule and the count are met.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

from benches import lane, signals, sources, spice
from model import vco as vco_model

START_PCT = 4.0            # the start's offset of the ring from the data's half rate
START_TOL_PCT = 0.15       # the measured start lands in [4.0, 4.15] % (a count of tries below)
START_TRIES = 3            # ring decks to place the start (one Newton step each)
CHUNK_BITS = 32            # the bench reads the run every 32 bits (4 ns)
RULE_BITS = 256            # rule: the recovered clock within RULE_PPM of the data's half
RULE_PPM = 1000            # rate over 256 bits ...
QUIET_BITS = 128           # ... and no cksel change over the last 128
AT_FALL_BITS = 32          # the phase at cps_en's fall: its mean over the 32 bits before
PULL_MAX_BITS = 1600       # no pull-in by this bit: the lane did not pull in (a finding)
COUNT_BITS = 508           # bits counted after the settle that follows the handover
AFTER_MAX_BITS = 1000      # from the handover to the end of the count, at most
PIPE_S = 6e-9              # the demultiplexer's pipeline (lane.measure counts from settle + 6 ns)
ARRIVE_V = 0.05           # V at the latches' input: the data has arrived (idle ripple < 5 mV)
TRACE_DT = 0.25e-9         # the training trace's step (docs' plot)

# cps_en from its driver (the deck's ctl_drv inverter): the input at 0 V gives cps_en high;
# the bench moves the input to vdd through 1 kohm into 5 fF (a 5 ps edge at the inverter)
CPS_DRIVE = """Vcpsin cpsdrv 0 0
Rcpsin cpsdrv cpsin 1k
Ccpsin cpsin 0 5f
Xcps cpsin cps_en vdd 0 ctl_drv
.save v(cps_en)"""
CHECK_VECS = "vd vck v(cksel) v(vctrl) v(cps_en)"
FULL_VECS = ("vd vck idd v(vctrl) v(cksel) v(clk_word) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) "
             "v(d6) v(d7) v(cps_en)")
LETS = ("let vd = v(xrx.dp) - v(xrx.dn)", "let vck = v(xrx.ckp) - v(xrx.ckn)",
        "let idd = -i(vdd)")


class Session:
    """One interactive ngspice session in run folder rd (stdin commands, a marker after each)."""

    def __init__(self, rd, deck):
        self.rd, self.n, self.log = rd, 0, []
        self.t0 = os.times()
        self.p = subprocess.Popen(["ngspice", "-p"], cwd=rd, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  bufsize=1)
        self.cmd(f"source {deck.name}")

    def cmd(self, *lines):
        """Send lines, wait for their marker; return the output and fail on a solver error."""
        self.n += 1
        mark = f"@@acquire_{self.n}"
        for ln in lines + (f"echo {mark}",):
            self.p.stdin.write(ln + "\n")
        self.p.stdin.flush()
        out = []
        while True:
            ln = self.p.stdout.readline()
            if not ln:
                self._save()
                raise spice.SimError(f"acquire: ngspice ended during '{lines[0]}'; log "
                                     f"{self.rd / 'acquire.log'}")
            if ln.strip() == mark:
                break
            out.append(ln)
        text = "".join(out)
        self.log.append(text)
        m = spice._ERR.search(text)
        if m:
            self._save()
            raise spice.SimError(f"acquire: ngspice said '{m.group(0).strip()}' during "
                                 f"'{lines[0]}'; log {self.rd / 'acquire.log'}")
        return text

    def wave(self, name, vecs):
        (self.rd / name).unlink(missing_ok=True)
        self.cmd(*LETS, f"wrdata {name} {vecs}")
        if not (self.rd / name).exists():
            raise spice.Unmeasured(f"acquire: {name} not written")
        w = spice.read_wrdata(self.rd / name)
        # each stop and resume repeats a time point: keep the later one
        keep = np.append(np.diff(w["time"]) > 0, True)
        return {k: v[keep] for k, v in w.items()}

    def close(self):
        """Quit; return the session's CPU seconds."""
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            rest = self.p.communicate(timeout=600)[0]
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.p.kill()
            rest = ""
        self.log.append(rest or "")
        self._save()
        t1 = os.times()
        return (t1.children_user - self.t0.children_user) + \
            (t1.children_system - self.t0.children_system)

    def _save(self):
        (self.rd / "acquire.log").write_text("".join(self.log))


def place_start(rd, c, ov, code, curve, sign):
    """vctrl that puts the ring START_PCT off 4 GHz on band code, from the start point's
    measured curve, then measured on the ring deck and moved by the local slope until the
    offset lands in [START_PCT, START_PCT + START_TOL_PCT] (START_TRIES decks at most)."""
    target = lane.F_TARGET * (1 + sign * START_PCT / 100)
    v = vco_model.vctrl_for(curve, lane.F_TARGET * (1 + sign * (START_PCT + START_TOL_PCT / 2) / 100))
    kv = vco_model.kvco(curve, v)
    cpu = 0.0
    for _ in range(START_TRIES):
        f, dc = lane.ring_freq(rd, code, v, c, ov)
        cpu += dc
        pct = (f / lane.F_TARGET - 1) * 100
        if START_PCT <= sign * pct <= START_PCT + START_TOL_PCT:
            return v, pct, cpu
        v += (target * (1 + sign * START_TOL_PCT / 200) - f) / kv
    raise spice.SimError(f"acquire: the start did not land within {START_PCT}..."
                         f"{START_PCT + START_TOL_PCT} % in {START_TRIES} ring decks "
                         f"(last {pct:+.3f} % at vctrl {v:.4f})")


def arrival(w):
    """The data's arrival at the latches: the first time their input exceeds ARRIVE_V."""
    i = np.nonzero(np.abs(w["vd"]) > ARRIVE_V)[0]
    return float(w["time"][i[0]]) if len(i) else None


def rule_time(w, t_arr, ui):
    """The first recovered-clock rising edge at which the rule holds over a window that
    starts after the data's arrival at the latches, or None."""
    t = w["time"]
    te = signals.crossings(t, w["vck"], 0.0, +1)
    ts, _ = signals.threshold_crossings(t, w["v(cksel)"], 0.5 * float(np.max(w["v(cps_en)"])))
    n = RULE_BITS // 2
    for k in range(n, len(te)):
        if te[k - n] < t_arr:
            continue
        f = n / (te[k] - te[k - n])
        if abs(f * 2 * ui - 1) < RULE_PPM * 1e-6 and \
                not np.any((ts > te[k] - QUIET_BITS * ui) & (ts <= te[k])):
            return float(te[k])
    return None


def settled_end(w, t_from, ui):
    """The time by which the lane's settle rule (after t_from) and the count are covered,
    or None while they are not."""
    t = w["time"]
    te = signals.crossings(t, w["vck"])
    te = te[te > t_from]
    ph = np.unwrap(((te - sources.IDLE) % ui) / ui * 2 * np.pi) / (2 * np.pi) * ui
    need = lane.SETTLE_MEAN + lane.SETTLE_WINDOW + lane.SETTLE_HOLD
    if len(ph) < need:
        return None
    m = np.convolve(ph, np.ones(lane.SETTLE_MEAN) / lane.SETTLE_MEAN, mode="valid")
    small = np.abs(m[lane.SETTLE_WINDOW:] - m[:-lane.SETTLE_WINDOW]) < lane.SETTLE_PS * 1e-12
    run = np.convolve(small.astype(int), np.ones(lane.SETTLE_HOLD, int), mode="valid")
    ok = np.nonzero(run == lane.SETTLE_HOLD)[0]
    if len(ok) == 0:
        return None
    t_set = te[int(ok[0]) + lane.SETTLE_MEAN // 2]
    return t_set + PIPE_S + (COUNT_BITS + 24) * ui     # three words beyond the count


def model_pull_in(c, sign, pct, trace=None):
    """The loop model's pull-in at this corner from the same start (ring pct off, selection
    on, the bench's rule): (ns from the data's first edge, cksel toggles), or (None, ...).
    trace: a list that takes (ns from the first edge, vctrl, cksel) at every ring period."""
    from model import cdr
    try:
        p = cdr.corner_params(c["name"])
    except KeyError:
        return None, None
    band = cdr.start_band(p)
    vs = np.linspace(p.vlo, p.vhi, 2001)
    fs = np.array([p.f(band, v) for v in vs])
    L = cdr.Lane(p, seed=1)
    L.set_controls(band=band, cps_en=True, lf_hold=False, cal_en=False)
    L.vavg, L.u = float(np.interp(lane.F_TARGET * (1 + pct / 100), fs, vs)), 0.0
    L._clamp()
    ts, cyc, tog = [], [], []
    n = RULE_BITS // 2
    while L.t < PULL_MAX_BITS * sources.UI:
        L._quarter()
        if L.m % 4:
            continue
        ts.append(L.t)
        cyc.append(L.m / 4 - L.sel / 4)          # the recovered clock's cycles
        tog.append(L.cksel_toggles)
        if trace is not None:
            trace.append(((L.t - max(L.t0, 0.0)) * 1e9, L.vctrl, L.cksel))
        if len(ts) > n and abs((cyc[-1] - cyc[-1 - n]) / (ts[-1] - ts[-1 - n]) /
                               lane.F_TARGET - 1) < RULE_PPM * 1e-6 and \
                tog[-1] == tog[-1 - n // 2]:
            return (L.t - max(L.t0, 0.0)) * 1e9, L.cksel_toggles
    return None, L.cksel_toggles


def acquire(rd, c, sign=None, hold=False):
    ov = lane._behavioural()
    ui = sources.ui_of("victim")
    (rd / "figures.txt").unlink(missing_ok=True)
    code, vc, curve, cpu = lane.start_point(rd, c, ov)
    if sign is None:
        # the sign that the loop model finds harder at this corner (the longer pull-in)
        tp, _ = model_pull_in(c, +1, START_PCT)
        tm, _ = model_pull_in(c, -1, -START_PCT)
        sign = -1 if (tm or 1e9) > (tp or 1e9) else +1
    v0, pct, dc = place_start(rd, c, ov, code, curve, sign)
    cpu += dc
    show(rd, dict(sign=sign, start_band=code, start_vctrl_v=v0, start_offset_pct=pct))

    nb = PULL_MAX_BITS + AFTER_MAX_BITS
    src = rd / "acquire_sources.inc"
    src.write_text(sources.spice_source("victim", "vsp", "vsn", nb) +
                   sources.spice_source("aggressor", "asp", "asn", nb + 2))
    band = "\n".join(f"Xb{i} {'0' if (code >> i) & 1 else 'vdd'} band{i} vdd 0 ctl_drv" for i in range(5))
    vcm = c["vdd"] * 11 / 14
    ic = [f"v(vctrl)={v0:.4f}", f"v(xrx.xlf.nz)={v0:.4f}", lane._ic_ring("xrx.xring", c["vdd"], ov),
          f"v(xrx.vcm)={vcm:.4f} v(padp)={vcm:.4f} v(padn)={vcm:.4f} v(rvp)=0 v(rvn)=0",
          "v(cpsin)=0"]
    tstop = sources.IDLE + (nb + 1) * ui
    body = spice.deck_text("lane", "lane", CHANNEL=spice.ROOT / "channel" / "stripline.sp",
                           SOURCES=src, AGG_RX="Rt1 rap 0 50\nRt2 ran 0 50", BAND=band,
                           IC=" ".join(ic), TSTOP=f"{tstop:.5e}", SOLVER="", CPS=CPS_DRIVE,
                           RUN="* the bench drives the run (benches/acquire.py)")
    d = spice.write_deck(rd, "acquire", body, c,
                         parents=["ctle", "ring", "pd", "demux", "rx_lane"], overrides=ov)
    s = Session(rd, d)
    t_chk, t_rule, t_drop, t_end = sources.IDLE, None, None, None
    started = False
    try:
        while True:
            t_chk += CHUNK_BITS * ui
            if t_chk > tstop:
                break
            s.cmd("delete all", f"stop when time > {t_chk:.6e}", "resume" if started else "run")
            started = True
            w = s.wave("check.dat", CHECK_VECS)
            if w["time"][-1] < t_chk:
                raise spice.SimError(f"acquire: the run stopped at {w['time'][-1]*1e9:.2f} ns")
            t_arr = arrival(w)
            if t_arr is None:
                continue
            if t_rule is None:
                t_rule = rule_time(w, t_arr, ui)
                if t_rule is None:
                    if t_chk > sources.IDLE + PULL_MAX_BITS * ui:
                        break
                    continue
                # the rule holds: cps_en's driver input to vdd, as the logic drops it
                # (held: the designer's run without the handover, for its counterfactual)
                t_drop = t_chk
                if not hold:
                    s.cmd(f"alter vcpsin dc = {c['vdd']:.4f}")
                continue
            if t_end is None:
                t_end = settled_end(w, t_drop, ui)
            if t_end is not None and t_chk >= t_end:
                break
            if t_chk > t_drop + AFTER_MAX_BITS * ui:
                break
        w = s.wave("acquire.dat", FULL_VECS)
        ru = s.cmd("rusage all")
    finally:
        cpu += s.close()
    t = w["time"]
    t_arr = arrival(w)
    if t_arr is None:
        raise spice.Unmeasured("acquire: no data reached the latches")
    write_trace(rd / "acquire_trace.csv", w, t_arr, ui, c)
    vh = 0.5 * float(np.max(w["v(cps_en)"]))
    tsel, _ = signals.threshold_crossings(t, w["v(cksel)"], vh)
    model_t, model_tog = model_pull_in(c, sign, pct)
    figs = dict(start_offset_abs_pct=abs(pct), start_lane_pct=_free_run_pct(w, t_arr, ui))
    if model_t is not None:
        figs["model_pull_in_ns"] = model_t
        figs["model_cksel_toggles"] = float(model_tog)
    for name, key in (("tran_points", "Transient timepoints"), ("tran_iterations", "Transient iterations")):
        m = re.search(rf"^{key}\s*=\s*(\d+)", ru, re.M)
        if not m:
            raise spice.SimError(f"acquire: '{key}' missing from the solver's rusage")
        figs[name] = float(m.group(1))
    if t_rule is None:
        figs["cksel_toggles_pull"] = float(np.sum(tsel > t_arr))
        figs["vctrl_end_v"] = float(w["v(vctrl)"][-1])
        show(rd, figs)
        raise spice.SimError(f"acquire: no pull-in by bit {PULL_MAX_BITS} (the rule never held)")
    tc, fall = signals.threshold_crossings(t, w["v(cps_en)"], vh)
    t_fall = float(tc[(tc > t_drop) & ~fall][0]) if np.any((tc > t_drop) & ~fall) else None
    if hold:
        t_fall = t_drop                  # where the handover would have been
        figs["held_selection"] = 1.0
        figs["cksel_toggles_held"] = float(np.sum(tsel > t_drop))
    elif t_fall is None:
        raise spice.SimError("acquire: cps_en did not fall after the bench dropped its input")
    figs.update(pull_in_ns=(t_rule - t_arr) * 1e9, cps_en_fall_ns=t_fall * 1e9,
                cksel_toggles_pull=float(np.sum((tsel > t_arr) & (tsel <= t_rule))),
                cksel_toggles_after=float(np.sum((tsel > t_rule) & (tsel <= t_fall))))
    figs.update(handover(w, t_fall, ui))
    if t_end is None or t[-1] < t_end:
        show(rd, figs)
        raise spice.SimError(f"acquire: the lane did not settle and count {COUNT_BITS} bits within "
                             f"{AFTER_MAX_BITS} bits of the handover")
    m, _ = lane.measure(w, c, nb, t_from=t_drop)
    figs.update(bits_checked=m["bits_checked"], bit_errors=m["bit_errors"],
                eye_height_mv=m["eye_height_mv"], eye_width_ui=m["eye_width_ui"],
                settle_ns=_settle_ns(w, t_drop, m["settle_bit"]) + (t_drop - t_fall) * 1e9,
                phase_drift_ps=m["phase_drift_ps"])
    show(rd, figs)
    return cpu


def show(rd, figs):
    """Print figures as signoff reads them, and add them to the run folder's figures.txt
    (the datasheet's plot reads it)."""
    lane._print(figs)
    with open(rd / "figures.txt", "a") as f:
        for k, v in figs.items():
            f.write(f"{k} = {v:.6g}\n")


def _settle_ns(w, t_from, n0):
    """ns from t_from to the settle edge n0 (counted from t_from, as lane.measure counts)."""
    te = signals.crossings(w["time"], w["vck"])
    te = te[te > t_from]
    return (te[int(n0)] - t_from) * 1e9


def _free_run_pct(w, t_arr, ui):
    """The lane's recovered clock against 4 GHz over the last 1.5 ns before the data's first
    edge reaches the latches (the idle detector has moved vctrl by then: for information)."""
    te = signals.crossings(w["time"], w["vck"], 0.0, +1)
    x = te[(te > t_arr - 1.5e-9) & (te < t_arr)]
    if len(x) < 3:
        raise spice.Unmeasured("acquire: the ring did not run before the data arrived")
    return ((len(x) - 1) / (x[-1] - x[0]) * 2 * ui - 1) * 100


def _phase(w, ui):
    """Each recovered-clock edge's phase against the sent grid, unwrapped (s)."""
    te = signals.crossings(w["time"], w["vck"])
    ph = np.unwrap(((te - sources.IDLE) % ui) / ui * 2 * np.pi) / (2 * np.pi) * ui
    return te, ph


def handover(w, t_fall, ui):
    """The phase and vctrl steps that follow cps_en falling: the phase at the fall (its mean
    over the AT_FALL_BITS before it, shorter than the loop's time constant) against its mean
    over bits 256-512 after (the new lock point), and its largest excursion in the 256 bits
    after; the phase's move over the 128 bits before the fall (the pull-in still settling);
    vctrl's 1 ns mean against its mean over the 128 bits before."""
    te, ph = _phase(w, ui)
    te, ph = te[te > t_fall - 400 * ui], ph[te > t_fall - 400 * ui]
    pre = ph[(te > t_fall - AT_FALL_BITS * ui) & (te <= t_fall)]
    earlier = ph[(te > t_fall - (QUIET_BITS + AT_FALL_BITS) * ui) & (te <= t_fall - QUIET_BITS * ui)]
    post = ph[(te > t_fall + 256 * ui) & (te <= t_fall + 512 * ui)]
    near = ph[(te > t_fall) & (te <= t_fall + 256 * ui)]
    if len(pre) < AT_FALL_BITS // 2 or len(earlier) < AT_FALL_BITS // 2 or len(post) < 64 \
            or len(near) < 64:
        raise spice.Unmeasured("acquire: too few clock edges around the handover")
    p0 = float(np.mean(pre))
    t, v = w["time"], w["v(vctrl)"]
    g = np.arange(t_fall - QUIET_BITS * ui, min(t[-1], t_fall + 512 * ui), 0.05e-9)
    vg = np.interp(g, t, v)
    k = int(round(1e-9 / 0.05e-9))
    vm = np.convolve(vg, np.ones(k) / k, mode="same")
    v0 = float(np.mean(vg[g <= t_fall]))
    after = (g > t_fall) & (g <= t_fall + 256 * ui)
    dv = vm[after] - v0
    return dict(handover_step_ps=(float(np.mean(post)) - p0) * 1e12,
                handover_drift_ps=(p0 - float(np.mean(earlier))) * 1e12,
                handover_peak_ps=float(np.max(np.abs(near - p0))) * 1e12,
                handover_vctrl_mv=float(dv[np.argmax(np.abs(dv))]) * 1e3,
                handover_vctrl_settled_mv=(float(np.mean(vg[(g > t_fall + 256 * ui)])) - v0) * 1e3)


def write_trace(path, w, t_arr, ui, c):
    """The training trace (generated by this bench, for the datasheet's plot): vctrl, cksel,
    cps_en and the clock's phase against the sent grid every TRACE_DT."""
    t = w["time"]
    g = np.arange(0.0, t[-1], TRACE_DT)
    te, ph = _phase(w, ui)
    rows = np.column_stack([g * 1e9, np.interp(g, t, w["v(vctrl)"]),
                            np.interp(g, t, w["v(cksel)"]) / c["vdd"],
                            np.interp(g, t, w["v(cps_en)"]) / c["vdd"],
                            np.interp(g, te, ph) / ui])
    np.savetxt(path, rows, fmt="%.5g", delimiter=",",
               header=f"generated by benches/acquire.py at {c['name']}; data at the latches from "
                      f"{t_arr*1e9:.3f} ns\ntime_ns,vctrl_v,cksel,cps_en,phase_ui", comments="# ")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--sign", choices=["+", "-"], default=None,
                    help="the ring fast (+) or slow (-) at the start; default: the sign the "
                         "loop model finds harder at the corner")
    ap.add_argument("--corner", default=None, help="tt, ss or ff outside signoff")
    ap.add_argument("--dir", default=None, help="run folder outside signoff")
    ap.add_argument("--hold-selection", action="store_true",
                    help="a designer's run: cps_en kept high after the rule holds (the "
                         "handover's counterfactual); refused under signoff")
    a = ap.parse_args()
    sign = None if a.sign is None else (+1 if a.sign == "+" else -1)
    if a.hold_selection and os.environ.get("SIGNOFF_NETLIST"):
        print("acquire: --hold-selection is a designer's run, never under signoff", file=sys.stderr)
        return 2
    return spice.bench_main("acquire", lambda rd, c: acquire(rd, c, sign, a.hold_selection),
                            designer=a.corner,
                            folder=None if "SIGNOFF_DIR" in os.environ else a.dir)


if __name__ == "__main__":
    sys.exit(main())

"""Bench `lane`: the whole transistor lane at signoff's corner (start point, closed-loop run,
eye, decision point, the model's and the AMI model's eyes).

    python3 -m benches.lane                 (a saved run: --from RUNDIR --corner tt, offline())
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import signals, sources, spice
from model import ctle as ctle_model
from model import pda
from model import vco as vco_model

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DECKS = HERE / "decks" / "lane"

# Bits simulated: counting starts 6 ns (the demultiplexer's pipeline) after the settle edge
# and needs 64 word-clock edges (>= 508 bits); with 960 bits a settle up to edge ~370 still
# counts them, inside the Architecture's settle budget of 400 bits and run budget of 1000.
NBITS = 960
# Linear solver of the lane deck: ngspice's default, Sparse 1.3 (KLU, ARA_SOLVER=klu, is a
# designer's option: it is not shown to leave the eye unchanged).
SOLVER = "sparse"
F_TARGET = 4.0e9
SETTLE_WINDOW = 128        # bits: counting starts once the phase drifts < 1 ps over 128 bits
SETTLE_MEAN = 256          # bits: the phase is taken as its mean over this window, centred on
                           # each edge (with both aggressors on, a 128-bit mean wanders
                           # +-1.5 ps after lock)
SETTLE_HOLD = 64           # edges: the rule must hold this long (not a single flat window at
                           # the turn of an overshoot)
SETTLE_PS = 1.0
FIT_MAX_DB = 0.5           # the CTLE's pole-zero fit must hold the measured response this
                           # close to 8 GHz, or the model's eye is not the lane's CTLE's

# Ring start state: stage k (1..4) at full swing with 45 degrees a stage.
RING_STAGES = ["s1", "s2", "s3", "s4"]
SWING = 0.30


def _behavioural():
    """Cells taken from benches/behavioural/ (a designer's run only, never under signoff)."""
    names = [c for c in os.environ.get("ARA_BEHAVIOURAL", "").split(",") if c]
    if names and os.environ.get("SIGNOFF_NETLIST"):
        raise spice.SimError("ARA_BEHAVIOURAL is set under signoff: stand-ins are never signed off")
    return {c: HERE / "behavioural" / f"{c}.sp" for c in names}


def _ic_ring(prefix, vdd, ov):
    lines = []
    for k, s in enumerate(RING_STAGES):
        a = SWING * np.cos(np.pi / 4 * k)
        if "vco_cell" in ov:
            lines.append(f"v({prefix}.x{k+1}.s)={2*a:.3f}")
        else:
            lines.append(f"v({prefix}.{s}p)={vdd - SWING/2 + a/2:.3f} "
                         f"v({prefix}.{s}n)={vdd - SWING/2 - a/2:.3f}")
    return " ".join(lines)


RING_T0 = 0.15e-9          # first crossing read at a held level (the op starts the ring)
RING_HOLD = 2.2e-9         # a band point: ~8 periods at 4 GHz, 5 at the lowest band
SWEEP_HOLD = 1.2e-9        # a vctrl level of the sweep: >= 3 periods read at 3.4 GHz
SWEEP_SETTLE = 0.3e-9      # after each 30 ps step of vctrl, before periods are read


def _ring_deck(rd, name, code, vctrl_src, tstop, c, ov):
    band = "\n".join(f"Vb{i} b{i} 0 {c['vdd'] if (code >> i) & 1 else 0}" for i in range(5))
    # KLU: the default solver's operating point failed at nb_cml at some bands. Largest
    # step 4 ps, the whole lane's own, so that the start point is read at the lane's step.
    body = spice.deck_text("common", "ring_curve", STIMULUS=f"Vvc vctrl 0 {vctrl_src}\n{band}",
                           IC=_ic_ring("xring", c["vdd"], ov), SOLVER="klu",
                           TSTOP=f"{tstop:.4e}", TMAX="4p", DAT="ring.dat", SAVE="vi")
    d = spice.write_deck(rd, name, body, c, parents=["ring"], overrides=ov)
    _, _, cpu = spice.run(rd, d)
    w = spice.read_wrdata(rd / "ring.dat")
    return signals.crossings(w["time"], w["vi"], 0.0, +1), cpu


def _freq(tc, a, b, what):
    x = tc[(tc >= a) & (tc <= b)]
    if len(x) < 3:
        raise spice.SimError(f"{what}: ring did not oscillate ({len(x)} rising crossings)")
    return (len(x) - 1) / (x[-1] - x[0])


def ring_freq(rd, code, vctrl, c, ov):
    """Frequency of one band at one held vctrl."""
    name = f"ring_b{code:02d}_v{int(round(vctrl*1000)):03d}"
    tc, cpu = _ring_deck(rd, name, code, f"{vctrl:.4f}", RING_HOLD, c, ov)
    return _freq(tc, RING_T0, RING_HOLD, name), cpu


def ring_sweep(rd, code, levels, c, ov):
    """Frequencies of one band at several vctrl levels in one deck (vctrl stepped)."""
    pts, t = [], 0.0
    for k, v in enumerate(levels):
        if k:
            pts.append((t + 30e-12, v))
        else:
            pts.append((0.0, v))
        t += SWEEP_HOLD
        pts.append((t, v))
    pwl = "PWL(" + " ".join(f"{a:.4e} {v:.4f}" for a, v in pts) + ")"
    tc, cpu = _ring_deck(rd, f"ring_b{code:02d}_sweep", code, pwl, t, c, ov)
    out = []
    for k, v in enumerate(levels):
        a = k * SWEEP_HOLD + (SWEEP_SETTLE if k else RING_T0)
        out.append(_freq(tc, a, (k + 1) * SWEEP_HOLD, f"ring band {code} at vctrl {v:.3f}"))
    return out, cpu


def start_point(rd, c, ov):
    """Band and vctrl for 4.000 GHz from measured points (model/vco.py decides)."""
    cpu = 0.0
    cache = {}

    def meas(code, v):
        nonlocal cpu
        key = (code, round(v, 4))
        if key not in cache:
            cache[key], dc = ring_freq(rd, code, v, c, ov)
            cpu += dc
        return cache[key]
    vmid = c["vdd"] / 2
    code = vco_model.pick_band(lambda b: meas(b, vmid), F_TARGET)
    vpts = vco_model.vctrl_points(c["vdd"])
    rest = [v for v in vpts if (code, round(v, 4)) not in cache]
    fs, dc = ring_sweep(rd, code, rest, c, ov)
    cpu += dc
    cache.update({(code, round(v, 4)): f for v, f in zip(rest, fs)})
    curve = [(v, cache[(code, round(v, 4))]) for v in vpts]
    vc = vco_model.vctrl_for(curve, F_TARGET)
    return code, vc, curve, cpu


def _knob(name):
    """A designer's knob: None under signoff (where setting it is an error)."""
    v = os.environ.get(name)
    if v and os.environ.get("SIGNOFF_NETLIST"):
        raise spice.SimError(f"{name} is set under signoff: the signed-off lane uses the bench's own value")
    return v or None


# the deck's cps_en (selection off: its driver's input at vdd) and its run to the end
CPS_OFF = "Xcps vdd cps_en vdd 0 ctl_drv"
RUN = """run
let vd = v(xrx.dp) - v(xrx.dn)
let vck = v(xrx.ckp) - v(xrx.ckn)
let idd = -i(vdd)
wrdata lane.dat vd vck idd v(vctrl) v(cksel) v(clk_word) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
* the solver's own counts (time points, rejected points, iterations) for the cost record
rusage all"""


def lane(rd, c):
    ov = _behavioural()
    try:
        stim = sources.describe()
    except sources.KnobError as e:
        raise spice.SimError(str(e)) from e
    print(f"lane: stimulus {stim}", file=sys.stderr)
    code, vc, curve, cpu = start_point(rd, c, ov)
    kvco = vco_model.kvco(curve, vc)
    print(f"start_band = {code}")
    print(f"start_vctrl_v = {vc:.4f}")
    print(f"kvco_ghz_per_v = {kvco/1e9:.3f}")
    # detector gain: 0.2 uA/ps per pump unit with alternating data (detector bench),
    # half that with PRBS7's transition density
    lp = signals.rx_lane_params()
    kpd = 0.1e-6 / 1e-12 * lp["cp_n"]
    fn, zeta = vco_model.loop(kvco, F_TARGET, kpd, lp["lf_r"] * c["rscale"],
                              lp["lf_c1"] * c["cscale"])
    print(f"loop_fn_mhz = {fn/1e6:.1f}")
    print(f"loop_damping = {zeta:.2f}")

    nb = int(_knob("ARA_NBITS") or NBITS)      # a designer's other length, never signed off
    solver = (_knob("ARA_SOLVER") or SOLVER).lower()
    if solver not in ("klu", "sparse"):
        raise spice.SimError(f"ARA_SOLVER={solver}: klu or sparse")
    src = rd / "lane_sources.inc"
    text = sources.spice_source("victim", "vsp", "vsn", nb)
    text += sources.spice_source("aggressor", "asp", "asn", nb + 2)
    if c["near_aggressor"]:
        # the near-end aggressor: a third source (PRBS31) at the receiver's end of the
        # aggressor pair, in place of that end's termination
        text += sources.spice_source("near", "nsp", "nsn", nb + 2)
        agg_rx = "Rn1 nsp rap 50\nRn2 nsn ran 50\nCn1 rap 0 150f\nCn2 ran 0 150f"
    else:
        agg_rx = "Rt1 rap 0 50\nRt2 ran 0 50"
    src.write_text(text)
    # band pins through the deck's CMOS inverters: input at 0 V gives a 1
    band = "\n".join(f"Xb{i} {'0' if (code >> i) & 1 else 'vdd'} band{i} vdd 0 ctl_drv" for i in range(5))
    vcm = c["vdd"] * 11 / 14                     # rx_term's divider
    ic = [f"v(vctrl)={vc:.4f}", f"v(xrx.xlf.nz)={vc:.4f}", _ic_ring("xrx.xring", c["vdd"], ov),
          f"v(xrx.vcm)={vcm:.4f} v(padp)={vcm:.4f} v(padn)={vcm:.4f} v(rvp)=0 v(rvn)=0"]
    tstop = sources.IDLE + (nb + 1) * sources.ui_of("victim")
    subs = dict(CHANNEL=ROOT / "channel" / "stripline.sp", SOURCES=src, AGG_RX=agg_rx,
                BAND=band, IC=" ".join(ic), TSTOP=f"{tstop:.5e}",
                SOLVER="klu" if solver == "klu" else "", CPS=CPS_OFF, RUN=RUN)
    body = spice.deck_text("lane", "lane", **subs)
    d = spice.write_deck(rd, "lane", body, c,
                         parents=["ctle", "ring", "pd", "demux", "rx_lane"], overrides=ov)
    _, log, dc = spice.run(rd, d, timeout_s=4 * 3600)
    if solver == "klu" and "Using KLU" not in log:
        raise spice.SimError("lane: the deck asked for KLU and ngspice did not use it")
    cpu += dc
    # the solver's own counts, from the deck's rusage: the cost record
    # of every run; and the time-step control the deck's comparison was made with (ngspice's
    # trtol, not the 1 that XSPICE 'A' devices impose: see the deck)
    if "Reducing trtol to 1" in log:
        raise spice.SimError("lane: ngspice cut trtol to 1 (XSPICE 'A' devices); the deck's xtrtol did not hold")
    for name, key in (("tran_points", "Transient timepoints"), ("tran_rejected", "Rejected timepoints"),
                      ("tran_iterations", "Transient iterations")):
        m = re.search(rf"^{key}\s*=\s*(\d+)", log, re.M)
        if not m:
            raise spice.SimError(f"lane: '{key}' missing from the solver's rusage")
        print(f"{name} = {int(m.group(1))}", flush=True)
    w = spice.read_wrdata(rd / "lane.dat")
    figs, samp = measure(w, c, nb)
    # where the latches decide: the decision deck at this corner, at
    # this lane's edge slope and level; no figure is printed unless it and the eye's centre
    # are measured
    f = samp["fold"]
    dec, dc = decision_point(rd, c, ov, f["level"], f["slope"], f["ck_slope"])
    cpu += dc
    figs.update(decision_eye(w, samp, dec))
    figs["cpu_decision_s"] = dc
    _print(figs)
    # the model's eye on the same bits (Specification, Part 2, model_eye)
    mfigs, dc, detail = model_eye(rd, c, ov, w, samp, nb, figs["eye_height_mv"])
    _print(mfigs)
    # the AMI model's eye on the same bits (Specification, Part 2, ami_eye)
    _print_ami(c, detail, samp, nb, figs["eye_height_mv"])
    return cpu + dc


def _print(figs):
    for k, v in figs.items():
        if v is None or not np.isfinite(v):
            raise spice.SimError(f"lane: {k} could not be measured")
        print(f"{k} = {v:.5g}", flush=True)


def model_eye(rd, c, ov, w, samp, nb, h_lane, ac_dat=None):
    """The Python model's eye against the lane's (row model_eye). The lane's own AC deck
    (pads to latch inputs, at this corner) gives the CTLE response, which model/ctle.py
    fits with poles and zeros, and the receiver's input impedance; model/pda.py takes the
    same victim and aggressor bits through the channel and the fitted CTLE by
    superposition. The model is sampled at the lane's mean sampling phase of this run:
    each counted bit at its start plus the mean, over the counted edges, of the recovered
    clock's crossing after the start of the bit it samples; its eye height there is
    model_eye_height_mv. ac_dat: a saved ctle_ac.dat to use instead of running the deck
    (the designer's offline entry only). Returns (figures, CPU-s of ngspice, detail for
    the plots)."""
    cpu = 0.0
    if ac_dat is None:
        d = spice.write_deck(rd, "ctle_ac", spice.deck_text("lane", "ctle_ac"), c,
                             parents=["ctle", "pd"], overrides=ov)
        acf, _, cpu = spice.run(rd, d)
        ac_dat = rd / "ctle_ac.dat"
        noise = acf.get("ac_noise_rms_v")
    else:
        log = Path(ac_dat).with_name("ctle_ac.log").read_text()
        noise = dict((k, float(v)) for k, v in spice._FIG.findall(log)).get("ac_noise_rms_v")
    if noise is None:
        raise spice.SimError("ctle_ac: no ac_noise_rms_v in its log")
    try:
        f, h, zin = ctle_model.read_ac(ac_dat)
    except (OSError, ValueError) as e:
        raise spice.SimError(f"ctle_ac: {e}") from e
    fit = ctle_model.fit(f, h, corner=c["name"], source=str(ac_dat))
    if not fit.err_db <= FIT_MAX_DB:
        raise spice.SimError(f"ctle_ac: the pole-zero fit misses the measured response by "
                             f"{fit.err_db:.2f} dB (> {FIT_MAX_DB} dB) below 8 GHz")
    zf, g_in, c_in, zerr = pda.zin_fit(f, zin)
    ui = sources.ui_of("victim")
    p = pda.pulses(fit, zf, ui, near_on=bool(c["near_aggressor"]))
    streams = [("victim", sources.bits_for("victim", nb), sources.IDLE, ui)]
    _, _, _, off = sources.source("aggressor")
    ua = sources.ui_of("aggressor")
    streams.append(("far", sources.bits_for("aggressor", nb + 2), sources.IDLE + off * ua, ua))
    if c["near_aggressor"]:
        streams.append(("near", sources.bits_for("near", nb + 2), sources.IDLE, sources.ui_of("near")))
    tm, vm = pda.waveform(p, streams, w["time"][-1])
    ts, bits, idx = samp["ts"], samp["bits"], samp["idx"]
    start = sources.IDLE + idx * ui                 # start of each sampled bit at the source
    tau = float(np.mean(ts - start))                # the lane's mean sampling phase
    h_model = pda.eye_height(tm, vm, start + tau, bits)
    # the model at its own best phase, and the lane's waveform at its mean phase
    taus = tau + np.arange(-0.5, 0.5001, 1 / 125) * ui
    hs = np.array([pda.eye_height(tm, vm, start + x, bits) for x in taus])
    ib = int(np.argmax(hs))
    h_lane_fixed = pda.eye_height(w["time"], w["vd"], start + tau, bits)
    figs = dict(ctle_dc_gain_db=20 * np.log10(abs(fit.k)),
                ctle_gain_4g_db=20 * np.log10(abs(fit.h(4e9))),
                ctle_fit_err_db=fit.err_db, ctle_fit_err_deg=fit.err_deg,
                ctle_zin_ohm=1 / g_in, ctle_zin_ff=c_in * 1e15, ctle_zin_err_pct=zerr * 100,
                model_sample_phase_ps=tau * 1e12,
                model_eye_height_mv=h_model * 1e3,
                model_eye_error_pct=abs(h_model * 1e3 - h_lane) / h_lane * 100,
                model_eye_best_mv=hs[ib] * 1e3, model_best_phase_ps=(taus[ib] - tau) * 1e12,
                eye_height_mean_phase_mv=h_lane_fixed * 1e3)
    figs.update(pda.budget(p, tau, off, c["name"], fit.k, noise))
    print(f"lane: model CTLE {fit.describe()}", file=sys.stderr)
    # margin scan for the plot: the lane's eye at fixed phases, the model's, and the
    # peak-distortion worst case
    hl = np.array([pda.eye_height(w["time"], w["vd"], start + x, bits) for x in taus])
    hp = np.array([2 * (h0 - isi - xt) for h0, isi, xt in
                   (pda.peak_distortion(p, x, off) for x in taus)])
    detail = dict(fit=fit, f=f, h=h, lane=(w["time"], w["vd"]), model=(tm, vm), ts_lane=ts,
                  ts_model=start + tau, scan=(taus - tau, hl, hs, hp),
                  zin=zf, streams=streams, tstop=float(w["time"][-1]),
                  near_on=bool(c["near_aggressor"]))
    return figs, cpu, detail


AMI_IMPULSE_N = 1 << 14    # Init's impulse for the CTLE check: 4.1 ns at pda.DT, 244 MHz a bin
AMI_START_PHASE = 0.5      # UI: the AMI ring's first rising crossing. On this channel a start at
                           # 0 samples within 10 ps of the eye's centre, so a loop that did
                           # nothing would still give the lane's eye; from half a UI off, the
                           # loop must pull in before the counted bits (on the model's waveform
                           # it does so before bit 200)


def ami_eye(c, detail, samp, nb, h_lane):
    """The IBIS-AMI model's eye against the lane's (row ami_eye). The built library (through
    pyibis-ami, at this corner, started at 4 GHz as the lane starts from the model's band
    and vctrl, half a UI off its lock: AMI_START_PHASE) takes the pads' differential waveform of the same victim and aggressor bits
    (model/pda.py's pad_waveform: the channel and this run's measured input impedance, no
    CTLE) at pda.DT; its GetWave output is folded on its own clock times, and the inner eye
    over the lane's counted bits is ami_eye_height_mv (ami/eye.py). First the library's CTLE,
    its AMI_Init on an ideal impulse, is held to this run's measured response up to 8 GHz
    (ami_ctle_err_db, within FIT_MAX_DB as the model's fit). Returns (figures, detail for
    the plot); raises ami.eye.AmiError when the model cannot run or its CTLE is not this
    corner's."""
    from ami import eye as ami
    t0 = os.times()
    dt = pda.DT
    ui = sources.ui_of("victim")
    model, cfg = ami.load()
    imp = np.zeros(AMI_IMPULSE_N)
    imp[0] = 1 / dt
    rows, _ = ami.init(model, cfg, dt, c["name"], ui, impulse=imp)
    f, h = detail["f"], detail["h"]
    band = (f > 0) & (f <= ctle_model.F_BAND)
    h_lib = np.interp(f[band], np.fft.rfftfreq(AMI_IMPULSE_N, dt), np.fft.rfft(rows) * dt)
    ctle_err = float(np.max(np.abs(20 * np.log10(np.abs(h_lib / h[band])))))
    if not ctle_err <= FIT_MAX_DB:
        raise ami.AmiError(f"the library's CTLE at {c['name']} misses this run's measured response "
                           f"by {ctle_err:.2f} dB (> {FIT_MAX_DB} dB) below 8 GHz: corners.h is "
                           f"not this corner's CTLE (python3 -m ami.corners_gen)")
    t, v = pda.pad_waveform(detail["zin"], ui, detail["streams"], detail["tstop"],
                            near_on=detail["near_on"])
    r = ami.eye_height(v, dt, c["name"], sources.bits_for("victim", nb), idx=samp["idx"],
                       t_bit0=sources.IDLE, t0=float(t[0]), ui=ui, start_tuned=True,
                       start_phase=AMI_START_PHASE)
    ts, vs, k = r["samples"]
    h_ami = r["eye_height"]
    t1 = os.times()
    figs = dict(ami_ctle_err_db=ctle_err,
                ami_eye_height_mv=h_ami * 1e3,
                ami_eye_error_pct=abs(h_ami * 1e3 - h_lane) / h_lane * 100,
                ami_sample_phase_ps=float(np.mean(ts - (sources.IDLE + k * ui))) * 1e12,
                ami_bits_counted=float(r["counted"]),
                ami_cpu_s=(t1.user - t0.user) + (t1.system - t0.system))
    print(f"lane: AMI {r['msg']}; {r['params_out']}", file=sys.stderr)
    return figs, dict(pads=(t, v), out=r["out"], ts_ami=ts, h=h_ami, corner=c["name"])


def _print_ami(c, detail, samp, nb, h_lane):
    """ami_eye's figures, or none (the row then has no figure and fails) with the reason on
    stderr: the lane's other figures stand. Returns ami_eye's detail, or None."""
    try:
        figs, d = ami_eye(c, detail, samp, nb, h_lane)
    except Exception as e:      # any failure of the AMI step: its row fails, the others stand
        print(f"lane: ami_eye: FAILED, no AMI figure: {type(e).__name__}: {e}", file=sys.stderr)
        return None
    _print(figs)
    return d


def measure(w, c, nb, t_from=None):
    """The lane's figures from its waveforms w over nb sent bits; the settle rule is applied
    to the clock edges after t_from (default: 4 ns after the data starts)."""
    ui = sources.ui_of("victim")
    t = w["time"]
    vd, vck = w["vd"], w["vck"]
    sent = sources.bits_for("victim", nb)
    # sampling edges: every zero crossing of ckrec (L1 samples on falling, L2 on rising)
    te = signals.crossings(t, vck)
    te = te[te > (sources.IDLE + 4e-9 if t_from is None else t_from)]
    if len(te) < SETTLE_MEAN + SETTLE_WINDOW + SETTLE_HOLD + 2 * SETTLE_WINDOW:
        raise spice.SimError("lane: too few recovered-clock edges")
    ph = ((te - sources.IDLE) % ui) / ui * 2 * np.pi
    ph = np.unwrap(ph) / (2 * np.pi) * ui           # phase of each edge against the sent grid
    # start frequency error: the ring's half-period before the first data edge reaches the
    # receiver (idle 2 ns plus the channel's 2.2 ns; no data edges, so the pump is quiet),
    # after the bias lines have come up, against one UI
    t_idle = signals.crossings(t, vck)
    t_idle = t_idle[(t_idle > sources.IDLE + 0.5e-9) & (t_idle < sources.IDLE + 2.0e-9)]
    if len(t_idle) < 4:
        raise spice.SimError("lane: the ring did not run during the idle time")
    start_ferr = (sources.UI / np.mean(np.diff(t_idle)) - 1) * 100   # against 8 Gb/s
    # settle (Specification, Part 2, bits_checked): the phase's mean over
    # SETTLE_MEAN bits centred on an edge moves < 1 ps over the next SETTLE_WINDOW bits, at
    # every one of SETTLE_HOLD edges in a row; the settle edge is the centre of the first
    # of those windows. m[k] is the mean of ph[k : k + SETTLE_MEAN], centred on k + 128.
    m = np.convolve(ph, np.ones(SETTLE_MEAN) / SETTLE_MEAN, mode="valid")
    drift = np.abs(m[SETTLE_WINDOW:] - m[:-SETTLE_WINDOW])
    small = drift < SETTLE_PS * 1e-12
    run = np.convolve(small.astype(int), np.ones(SETTLE_HOLD, int), mode="valid")
    ok = np.nonzero(run == SETTLE_HOLD)[0]
    if len(ok) == 0:
        raise spice.SimError("lane: the loop never settled (the 256-bit mean phase drifts"
                             " >= 1 ps over 128 bits)")
    ok = ok + SETTLE_MEAN // 2
    n0 = int(ok[0])
    tc0 = te[n0]
    cnt = te[n0:-2]
    phc = ph[n0:-2]
    if len(cnt) < 2 * SETTLE_WINDOW:
        raise spice.SimError(f"lane: settled at edge {n0}, too late to count")
    phase_drift = abs(np.mean(phc[-SETTLE_WINDOW:]) - np.mean(phc[:SETTLE_WINDOW]))
    # where the loop holds the data edges (the cps bench's quiet run spreads its edges over
    # this range): every zero crossing of the latches' input over
    # the counted edges, against the centre between the two recovered-clock crossings
    # around it (+ = after the centre)
    td = signals.crossings(t, vd)
    td = td[(td > cnt[0]) & (td < cnt[-1])]
    kk = np.searchsorted(te, td)
    edge_off = td - 0.5 * (te[kk - 1] + te[kk])
    if len(edge_off) < 64:
        raise spice.SimError(f"lane: {len(edge_off)} data edges over the counted bits")
    # eye folded on the recovered clock: which sent bit each counted edge samples
    vs0 = np.interp(cnt, t, vd)
    dec = (vs0 > 0).astype(int)
    k0 = np.round((cnt - sources.IDLE) / ui).astype(int)
    best = None
    for lag in range(-40, 1):
        idx = k0 + lag
        good = (idx >= 0) & (idx < nb)
        if good.sum() < 100:
            continue
        e = np.mean(dec[good] != sent[idx[good]])
        if best is None or e < best[0]:
            best = (e, lag)
    if best is None:
        raise spice.SimError("lane: cannot align samples with the sent bits")
    idx = k0 + best[1]
    good = (idx >= 0) & (idx < nb)
    bits = sent[idx[good]]
    cg = cnt[good]
    # eye height: inner opening (lowest 1 minus highest 0) at the sampling edge;
    # eye width: the span of phase around the sampling edge over which
    # the eye stays open at 0 V, i.e. the lowest 1 above 0 and the highest 0 below 0
    # (Specification, Part 2), its ends interpolated between 1/125 UI steps. The fold spans
    # +-0.75 UI so that an eye 0.8 UI wide whose centre lies 10-15 ps from the crossing
    # (the latches' lead) still closes inside it
    taus = np.arange(-0.75, 0.7501, 1 / 125) * ui
    lo1, hi0 = [], []
    for tau in taus:
        v = np.interp(cg + tau, t, vd)
        lo1.append(np.min(v[bits == 1]))
        hi0.append(np.max(v[bits == 0]))
    lo1, hi0 = np.array(lo1), np.array(hi0)
    i0 = int(np.argmin(np.abs(taus)))
    eye_h = lo1[i0] - hi0[i0]
    m0 = np.minimum(lo1, -hi0)              # > 0 where the eye is open at 0 V
    if m0[i0] > 0:
        lo = i0
        while lo > 0 and m0[lo - 1] > 0:
            lo -= 1
        hi = i0
        while hi < len(m0) - 1 and m0[hi + 1] > 0:
            hi += 1
        t_lo = taus[lo] if lo == 0 else taus[lo] - (taus[lo] - taus[lo - 1]) * m0[lo] / (m0[lo] - m0[lo - 1])
        t_hi = taus[hi] if hi == len(m0) - 1 else taus[hi] + (taus[hi + 1] - taus[hi]) * m0[hi] / (m0[hi] - m0[hi + 1])
        eye_w = (t_hi - t_lo) / ui
    else:
        eye_w = 0.0
    # the width as inner opening positive at any threshold, printed beside it for
    # comparison only
    hgt = lo1 - hi0
    lo = hi = i0
    while hgt[i0] > 0 and lo > 0 and hgt[lo - 1] > 0:
        lo -= 1
    while hgt[i0] > 0 and hi < len(hgt) - 1 and hgt[hi + 1] > 0:
        hi += 1
    eye_w_inner = (taus[hi] - taus[lo]) / ui if hgt[i0] > 0 else 0.0
    # demultiplexed bits at every clk_word edge (d0 earliest), against the sent PRBS7
    vdd = c["vdd"]
    cw = signals.crossings(t, w["v(clk_word)"], vdd / 2)
    cw = cw[(cw > tc0 + 6e-9) & (cw < t[-1] - 0.3e-9)]
    if len(cw) < 8:
        raise spice.SimError("lane: too few word-clock edges after settling")
    dv = np.array([np.interp(cw, t, w[f"v(d{i})"]) for i in range(8)]) > vdd / 2
    rx = dv.T.reshape(-1).astype(int)
    period = 127
    ref = sources.bits_for("victim", nb + 2 * period)
    errs = []
    for off in range(period):
        seg = ref[off:off + len(rx)]
        if len(seg) < len(rx):
            seg = np.resize(ref[off % period:], len(rx))
        errs.append(int(np.sum(seg[:len(rx)] != rx)))
    bit_errors = min(errs)
    # word timing: clk_word edges against d transitions over the counted words
    trans = np.concatenate([signals.crossings(t, w[f"v(d{i})"], vdd / 2) for i in range(8)])
    trans = trans[(trans > cw[0] - 1e-9) & (trans < cw[-1] + 1e-9)]
    margin = min(np.min(np.abs(trans[:, None] - cw[None, :])) if len(trans) else 1e-9, 1e-9)
    # energy over the counted bits
    sel = (t >= tc0) & (t <= cnt[-1])
    tt_, ii = t[sel], w["idd"][sel]
    imean = np.trapezoid(ii, tt_) / (tt_[-1] - tt_[0])
    energy = imean * vdd / 8e9
    return dict(eye_height_mv=eye_h * 1e3, eye_width_ui=eye_w, eye_width_inner_ui=eye_w_inner,
                energy_pj_per_bit=energy * 1e12, supply_ma=imean * 1e3,
                bit_errors=float(bit_errors), bits_checked=float(len(rx)),
                phase_drift_ps=phase_drift * 1e12, word_margin_ps=margin * 1e12,
                settle_bit=float(n0), start_ferr_pct=start_ferr,
                data_edge_mean_ps=float(np.mean(edge_off)) * 1e12,
                data_edge_min_ps=float(np.min(edge_off)) * 1e12,
                data_edge_max_ps=float(np.max(edge_off)) * 1e12,
                sample_errors=float(round(best[0] * len(cg)))), \
        dict(ts=cg, bits=bits, idx=idx[good],
             fold=dict(taus=taus, lo1=lo1, hi0=hi0,
                       falling=np.interp(cg + 1e-12, t, vck) < np.interp(cg - 1e-12, t, vck),
                       level=float(np.median(np.abs(vs0))),
                       slope=float(np.median(np.abs(np.interp(td, t, np.gradient(vd, t))))),
                       ck_slope=float(np.median(np.abs(np.interp(cnt, t, np.gradient(vck, t)))))))


# ---------------------------------------------------------------- the decision instant
# The latches decide before their clock pins cross, so the lane's eye
# read at the crossing is not the eye the lane decides on. A short deck (decision: the pd
# as rx_lane loads it, the clock through clk_mux and clk_buf) sweeps data edges across each
# latch's sampling crossing, one offset a crossing, at this lane's own edge slope and level;
# the data edge's time (its zero crossing at the latch inputs, against the clock pins'
# crossing) at which the latch's held decision flips is where that latch decides. L1 (on
# the clock's falling crossings) and L2 (rising), each with rising and falling data.
DEC_T0 = 2.0e-9            # from 0 V (uic): bias_gen and the clock path settle before
                           # the first edge (the lane's idle time)
DEC_PATH = 20e-12          # clock path delay, ring stage 1 -> latch clock pins (clk_buf,
                           # clk_mux, clk_buf), to place the coarse sweep; each sweep is
                           # read against the crossings it measures
DEC_COARSE = (-36e-12, +12e-12, 3e-12)   # first sweep: edge against the crossing (from,
                                         # to, step); it must bracket every flip
DEC_FINE = (-3e-12, 3e-12, 0.5e-12)      # second sweep, around each flip the first found
                                         # (held levels are +-0.4 V either side, so the
                                         # first places it within about half its step)
DEC_READ = 0.25            # the held decision is read this many clock periods after the
                           # crossing (mid-hold: the latch holds half a period)
DEC_TMAX = "2p"            # largest time step (smaller steps move no flip noticeably)
DEC_RAMP_MAX = 0.8         # the data ramp (2 level / slope) may take at most this many UI:
                           # each ramp ends before the next edge's begins
DEC_KEYS = (("l1", +1), ("l1", -1), ("l2", +1), ("l2", -1))
DEC_AMPS = (0.08, 0.11, 0.14, 0.17, 0.20, 0.23)   # V a side: the ring stages' swings that the
                           # clock-slope run steps through (the lane's clock slope at the pins
                           # must fall inside the slopes they give)
DEC_AMP_HOLD = 0.75e-9     # each swing held three clock periods; slopes read over the last two


def _dec_pwl(plan, level, slope):
    """PWL points of the data source: start at the level the first edge leaves, then each
    edge a linear ramp of the lane's slope through 0 V at its time."""
    h = level / slope
    pts = [(0.0, -plan[0][2] * level)]
    for te, _, sign, _ in plan:
        pts += [(te - h, -sign * level), (te + h, sign * level)]
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise spice.SimError("decision: the data ramps overlap (edge too slow for one a crossing)")
    return " ".join(f"{a:.9e} {v:.5f}" for a, v in pts)


def _dec_plan(offsets, centre, path):
    """Edges for one sweep: one edge at each clock crossing, L2 (rising crossing) and L1
    (falling) in turn. First L2 falling and L1 rising data, one crossing with no edge, then
    L1 falling and L2 rising: each of the four at every offset. centre[(latch, sign)] and
    path[latch]: the crossings' place (s, after I's) and where each sweep is centred.
    Returns [(edge time, latch, sign, nominal crossing)], the stop time."""
    tp = 1 / F_TARGET                       # clock period
    j = int(np.ceil(DEC_T0 / (tp / 2)))
    j += j % 2                              # start on a rising crossing (L2)
    plan = []
    for seg in (0, 1):
        for x in offsets:
            for latch in (("l2", "l1") if seg == 0 else ("l1", "l2")):
                sign = (-1 if latch == "l2" else +1) * (1 if seg == 0 else -1)
                tc = j * tp / 2 + path[latch]
                plan.append((tc + centre[(latch, sign)] + x, latch, sign, tc))
                j += 1
        j += 1                              # one crossing with no edge: the signs swap
    return plan, j * tp / 2 + tp


def _dec_body(data, amp, amp_note, tstop, step):
    return spice.deck_text("lane", "decision", DATA=data, AMP=amp, AMP_NOTE=amp_note,
                           TSTOP=f"{tstop:.5e}", TMAX=DEC_TMAX, T0=f"{DEC_T0 * 1e9:g} ns",
                           STEP=step, LSB=f"{signals.rx_lane_params()['lt_lsb']:g}",
                           NCP=int(signals.rx_lane_params()["cp_n"]))


def _dec_clock(rd, c, ov, target):
    """The ring stages' swing (V a side) at which the clock's slope at the latches' pins is
    the lane's (target, V/s): one run of the decision deck with the data held and the
    swing stepped through DEC_AMPS, the slope at the pins' crossings read at each."""
    pts, t = [(0.0, DEC_AMPS[0])], DEC_T0
    for k, a in enumerate(DEC_AMPS):
        if k:
            pts.append((t + 10e-12, a))      # a 10 ps step to the next swing
        pts.append((t + DEC_AMP_HOLD, a))
        t += DEC_AMP_HOLD
    amp = " ".join(f"{a:.5e} {v:.4f}" for a, v in pts)
    body = _dec_body("0 0.1", amp, "swing stepped", t, "(none)")
    d = spice.write_deck(rd, "decision_clock", body, c, parents=["pd"], overrides=ov)
    _, _, cpu = spice.run(rd, d)
    w = spice.read_wrdata(rd / "decision.dat")
    (rd / "decision.dat").rename(rd / "decision_clock.dat")
    tt, ck = w["time"], w["v(ckd)"]
    tx = signals.crossings(tt, ck)
    g = np.gradient(ck, tt)
    sl = []
    for k in range(len(DEC_AMPS)):
        a = DEC_T0 + k * DEC_AMP_HOLD
        x = tx[(tx > a + DEC_AMP_HOLD / 3) & (tx < a + DEC_AMP_HOLD)]
        if len(x) < 3:
            raise spice.SimError("decision_clock: the clock did not run at the pins")
        sl.append(float(np.median(np.abs(np.interp(x, tt, g)))))
    sl = np.array(sl)
    if np.any(np.diff(sl) <= 0) or not sl[0] <= target <= sl[-1]:
        raise spice.SimError(f"decision_clock: the lane's clock slope {target * 1e-9:.1f} mV/ps is not "
                             f"inside the deck's {sl[0] * 1e-9:.1f}..{sl[-1] * 1e-9:.1f} mV/ps "
                             f"(monotonic over the swings)")
    return float(np.interp(target, sl, DEC_AMPS)), cpu


def _dec_run(rd, c, ov, name, offsets, centre, path, level, slope, amp):
    """One sweep of the decision deck: for each of the four (latch, data sign), the edge's
    time against its crossing, the held decision times the new bit's sign (> 0: the new
    bit taken), and the crossing's delay after I's; and the deck's edge and clock slopes."""
    plan, tstop = _dec_plan(offsets, centre, path)
    body = _dec_body(_dec_pwl(plan, level, slope), f"0 {amp:.4f}",
                     f"{amp:.3f} V a side, set for the lane's clock slope", tstop,
                     f"{(offsets[1] - offsets[0]) * 1e12:g} ps")
    d = spice.write_deck(rd, name, body, c, parents=["pd"], overrides=ov)
    _, _, cpu = spice.run(rd, d)
    w = spice.read_wrdata(rd / "decision.dat")
    (rd / "decision.dat").rename(rd / f"{name}.dat")
    t, ck, dd = w["time"], w["v(ckd)"], w["v(dd)"]
    tp = 1 / F_TARGET
    tcr, tcf = signals.crossings(t, ck, 0.0, +1), signals.crossings(t, ck, 0.0, -1)
    tdr, tdf = signals.crossings(t, dd, 0.0, +1), signals.crossings(t, dd, 0.0, -1)
    pts = {k: [] for k in DEC_KEYS}
    for te, latch, sign, tc in plan:
        cr = tcf if latch == "l1" else tcr
        tk = cr[np.argmin(np.abs(cr - tc))]
        ed = tdr if sign > 0 else tdf
        if not len(ed):
            raise spice.SimError(f"{name}: no data edges at the latch inputs")
        td = ed[np.argmin(np.abs(ed - te))]
        if abs(td - te) > 0.2 * sources.UI or abs(tk - tc) > 0.25 * tp:
            raise spice.SimError(f"{name}: an edge or a crossing is not where it was placed "
                                 f"(edge {(td - te) * 1e12:+.1f} ps, crossing {(tk - tc) * 1e12:+.1f} ps)")
        held = np.interp(tk + DEC_READ * tp, t, w[f"v({latch})"])
        pts[(latch, sign)].append((td - tk, sign * held, tk - (tc - path[latch])))
    # the deck's own edge and clock slopes at their crossings, beside the lane's
    tds = np.array([p[0] for p in plan])
    dsl = float(np.median(np.abs(np.interp(tds, t, np.gradient(dd, t)))))
    tks = np.concatenate((tcr, tcf))
    csl = float(np.median(np.abs(np.interp(tks[tks > DEC_T0], t, np.gradient(ck, t)))))
    return pts, cpu, dsl, csl


def _flip(p, what):
    """Edge time (against the crossing) at which the held decision turns from the new
    value (edge early) to the old (edge late); fails unless the sweep brackets one flip."""
    p = sorted(p)
    x = np.array([a for a, _, _ in p])
    f = np.array([b for _, b, _ in p])
    if not (f[0] > 0 and f[-1] < 0):
        raise spice.SimError(f"decision: the sweep {x[0] * 1e12:+.1f}..{x[-1] * 1e12:+.1f} ps "
                             f"does not bracket {what}'s flip (held {f[0]:+.3f} .. {f[-1]:+.3f} V)")
    ch = np.nonzero(np.sign(f[:-1]) != np.sign(f[1:]))[0]
    if len(ch) != 1:
        raise spice.SimError(f"decision: {what}'s decision flips {len(ch)} times over the sweep")
    k = ch[0]
    return float(x[k] + f[k] * (x[k + 1] - x[k]) / (f[k] - f[k + 1]))


def decision_point(rd, c, ov, level, slope, ck_slope):
    """Where L1 and L2 decide against their clock pins' crossing, at this corner: a coarse
    sweep over DEC_COARSE, then a fine one around each flip. Returns the figures and the
    CPU-s."""
    if not (level > 0 and slope > 0):
        raise spice.SimError("decision: the lane's data level or slope is not measured")
    if 2 * level / slope > DEC_RAMP_MAX * sources.UI:
        raise spice.SimError(f"decision: the lane's edge ({2 * level / slope * 1e12:.0f} ps) "
                             f"is too slow for one edge a crossing")
    amp, cpu = _dec_clock(rd, c, ov, ck_slope)
    zero = {k: 0.0 for k in DEC_KEYS}
    path = {"l1": DEC_PATH, "l2": DEC_PATH}
    a, b, s = DEC_COARSE
    pts, dc, _, _ = _dec_run(rd, c, ov, "decision_coarse", np.arange(a, b + s / 2, s), zero,
                             path, level, slope, amp)
    cpu += dc
    coarse = {k: _flip(pts[k], "/".join((k[0].upper(), "rising" if k[1] > 0 else "falling")))
              for k in DEC_KEYS}
    # the crossings as measured (I to the clock pins), for the fine sweep's placement
    path = {lt: float(np.median([z for k in DEC_KEYS if k[0] == lt for _, _, z in pts[k]]))
            for lt in ("l1", "l2")}
    a, b, s = DEC_FINE
    pts, dc, dsl, csl = _dec_run(rd, c, ov, "decision_fine", np.arange(a, b + s / 2, s), coarse,
                                 path, level, slope, amp)
    cpu += dc
    fine = {k: _flip(pts[k], "/".join((k[0].upper(), "rising" if k[1] > 0 else "falling")))
            for k in DEC_KEYS}
    return dict(flips=fine, coarse=coarse, deck_slope=dsl, deck_ck_slope=csl, amp=amp,
                path=float(np.mean(list(path.values())))), cpu


def _open_span(taus, lo1, hi0):
    """The widest span of the fold's phase over which the eye is open at 0 V (the lowest 1
    above 0 and the highest 0 below it), its ends interpolated as eye_width's; None if the
    eye is open nowhere or the span reaches the fold's end (its edges unseen)."""
    m0 = np.minimum(lo1, -hi0)
    open_ = m0 > 0
    best = None
    k = 0
    while k < len(m0):
        if not open_[k]:
            k += 1
            continue
        lo = k
        while k + 1 < len(m0) and open_[k + 1]:
            k += 1
        hi = k
        k += 1
        if best is None or hi - lo > best[1] - best[0]:
            best = (lo, hi)
    if best is None or best[0] == 0 or best[1] == len(m0) - 1:
        return None
    lo, hi = best
    t_lo = taus[lo] - (taus[lo] - taus[lo - 1]) * m0[lo] / (m0[lo] - m0[lo - 1])
    t_hi = taus[hi] + (taus[hi + 1] - taus[hi]) * m0[hi] / (m0[hi] - m0[hi + 1])
    return float(t_lo), float(t_hi)


def decision_eye(w, samp, dec):
    """The eye at the decision instant against the eye at the clock pins' crossing. The
    eye's centre: the midpoint of the span over which the folded eye (the
    fold of eye_width, on the latches' clock crossings) is open at 0 V. The decision
    instant: each crossing plus its own latch's decision offset (L1 on falling crossings,
    L2 on rising; each the mean of its two data signs), from the decision deck at this
    corner. sample_offset_ps: the mean decision instant against the centre (+ = after it).
    The eye at the decision: its height with each bit read at its own latch's decision
    instant; its width, twice the margin to the nearer end of the open span (the width of
    the eye centred on the decision: the open span itself is the same wherever it is read,
    so the figure that moves with the decision instant is its nearer margin)."""
    fold = samp["fold"]
    ui = sources.ui_of("victim")
    span = _open_span(fold["taus"], fold["lo1"], fold["hi0"])
    if span is None:
        raise spice.SimError("lane: the folded eye has no open span at 0 V inside the fold: "
                             "no eye centre")
    t_lo, t_hi = span
    centre = 0.5 * (t_lo + t_hi)
    f = dec["flips"]
    d1 = 0.5 * (f[("l1", +1)] + f[("l1", -1)])
    d2 = 0.5 * (f[("l2", +1)] + f[("l2", -1)])
    di = np.where(fold["falling"], d1, d2)
    t_dec = float(np.mean(di))
    v = np.interp(samp["ts"] + di, w["time"], w["vd"])
    bits = samp["bits"]
    h = float(np.min(v[bits == 1]) - np.max(v[bits == 0]))
    early, late = t_dec - t_lo, t_hi - t_dec
    out = {f"latch_decision_{k[0]}_{'rise' if k[1] > 0 else 'fall'}_ps": f[k] * 1e12
           for k in DEC_KEYS}
    out.update(latch_decision_ps=t_dec * 1e12,
               latch_decision_spread_ps=(max(f.values()) - min(f.values())) * 1e12,
               decision_fine_coarse_ps=max(abs(f[k] - dec["coarse"][k]) for k in DEC_KEYS) * 1e12,
               decision_level_mv=fold["level"] * 1e3,
               lane_edge_slope_mv_per_ps=fold["slope"] * 1e-9,
               decision_edge_slope_mv_per_ps=dec["deck_slope"] * 1e-9,
               lane_clock_slope_mv_per_ps=fold["ck_slope"] * 1e-9,
               decision_clock_slope_mv_per_ps=dec["deck_ck_slope"] * 1e-9,
               decision_ring_swing_mv=dec["amp"] * 1e3,
               decision_clock_path_ps=dec["path"] * 1e12,
               eye_open_from_ps=t_lo * 1e12, eye_open_to_ps=t_hi * 1e12,
               eye_centre_ps=centre * 1e12,
               sample_offset_ps=(t_dec - centre) * 1e12,
               sample_offset_abs_ps=abs(t_dec - centre) * 1e12,
               eye_height_decision_mv=h * 1e3,
               eye_width_decision_ui=max(0.0, 2 * min(early, late)) / ui,
               eye_margin_early_ps=early * 1e12, eye_margin_late_ps=late * 1e12)
    return out


def offline(argv):
    """A designer's entry: the lane's figures and the model's eye from a saved run folder.

        python3 -m benches.lane --from RUNDIR --corner tt [--ac] [--plot DIR]

    RUNDIR holds the lane's lane.dat; the AC deck runs in RUNDIR/model (again with --ac,
    else the saved ctle_ac.dat of RUNDIR/model or RUNDIR is used when there). Run it under the stimulus knobs and
    corner of the lane run it reads. With --plot, the AMI eye over the lane's too
    (ami_eye_<corner>.png; the library from `make ami`)."""
    import argparse
    ap = argparse.ArgumentParser(description=offline.__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--from", dest="rundir", required=True)
    ap.add_argument("--corner", default=None, help="tt, ss or ff: the corner of the run read")
    ap.add_argument("--ac", action="store_true", help="run the AC deck even if saved")
    ap.add_argument("--plot", default=None,
                    help="folder for model_eye_<corner>.png and ami_eye_<corner>.png")
    ap.add_argument("--note", default="",
                    help="the lane run that ami_eye's plot names (command, commit, date)")
    a = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_NETLIST"):
        print("lane --from is a designer's entry, never under signoff", file=sys.stderr)
        return 2
    try:
        c = spice.read_corner(a.corner)
        src = Path(a.rundir).resolve()
        w = spice.read_wrdata(src / "lane.dat")
        nb = int(round((w["time"][-1] - sources.IDLE) / sources.ui_of("victim"))) - 1
        figs, samp = measure(w, c, nb)
        md = src / "model"
        md.mkdir(exist_ok=True)
        f = samp["fold"]
        dec, _ = decision_point(md, c, _behavioural(), f["level"], f["slope"], f["ck_slope"])
        figs.update(decision_eye(w, samp, dec))
        _print(figs)
        saved = md / "ctle_ac.dat"
        if not saved.exists() and (src / "ctle_ac.dat").exists():
            saved = src / "ctle_ac.dat"          # the lane run's own AC deck (bench lane)
        mfigs, _, detail = model_eye(md, c, _behavioural(), w, samp, nb, figs["eye_height_mv"],
                                     ac_dat=None if a.ac or not saved.exists() else saved)
        _print(mfigs)
        d_ami = _print_ami(c, detail, samp, nb, figs["eye_height_mv"])
        if a.plot:
            from benches import plots
            out = Path(a.plot)
            out.mkdir(parents=True, exist_ok=True)
            plots.model_eye(out, c["name"], detail,
                            f"lane {figs['eye_height_mv']:.1f} mV, model "
                            f"{mfigs['model_eye_height_mv']:.1f} mV ({c['name']})")
            if d_ami is not None:
                plots.ami_eye(out, c["name"], detail, d_ami,
                              f"lane {figs['eye_height_mv']:.1f} mV, AMI {d_ami['h'] * 1e3:.1f} mV "
                              f"({c['name']}, same bits)" + (f"\n{a.note}" if a.note else ""))
    except spice.SimError as e:
        print(f"lane: FAILED: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(offline(sys.argv[1:]))
    sys.exit(spice.bench_main("lane", lane))

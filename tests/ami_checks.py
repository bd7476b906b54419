"""Checks of the IBIS-AMI model as a board team loads it: build/ami/ through pyibis-ami.

    python3 -m tests.ami_checks     (after `make ami`; prints a line a check, exits 1 on a miss)
"""
import os
import sys
import time
from ctypes import c_double
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = ROOT / "build" / "ami"
S8P = ROOT / "build" / "channel" / "stripline.s8p"
UI = 125e-12
SPB = 32                      # samples a UI: 3.906 ps
TS = UI / SPB
NBITS = 20000
BLOCK = 1000                  # samples a call in the many-call run: 31.25 bits, so that call
                              # boundaries fall inside bits and between ring edges
AGG_OFFSET = 0.37             # the far-end aggressor's bit clock, UI after the victim's
SWING = 0.225                 # V into a matched load: 0.45 Vppd
IDLE_BITS = 64                # 0 V before the first bit
# "Spaced 2 UI" (the half-rate clock: one clock time a ring period, two bits) is judged after
# Ignore_Bits in two ways:
# - each spacing is 2 UI within SPACING_TOL (1 %, 2.5 ps). At lock a transition off the
#   detector's zero adds a charge of a few 0.1 fC; C2 turns it into a frequency step of
#   ~0.1 % that decays within about one ring period, and a run of edges one way (PRBS7)
#   adds a few: a working loop's largest is 0.2-0.35 % here. A missed or doubled edge, or a
#   clock a UI apart, is off by 50 % or more;
# - each clock time lies within PHASE_TOL (0.1 UI, 12.5 ps) of the 2 UI grid through their
#   mean: the clock follows the data's bit rate and holds its phase. A working loop wanders
#   2.5-3.5 ps either side (ISI and crosstalk move the data edges); a ring that runs free at
#   its band's centre (0.4-0.7 % off 4 GHz) slips 1-1.8 ps a period and leaves the window
#   within about 12 periods.
SPACING_TOL = 0.01
PHASE_TOL = 0.1
SETTLE_PS = 1.0               # the lane's settle rule: drift < 1 ps over 128 bits
INIT_TOL = 0.01               # Init's pulse against the fitted H(s) in frequency, of its peak

results = []


def check(name, ok, detail=""):
    results.append(bool(ok))
    print(f"{'PASS' if ok else 'FAIL'}: {name}" + (f" ({detail})" if detail else ""), flush=True)
    return ok


def channel():
    """Victim Sdd21 and FEXT Sdd23 (aggressor's far end to victim's receiver) as impulses
    (1/s) on the FFT grid of the Touchstone file's step at TS, and that grid's spectra."""
    import skrf as rf
    nw = rf.Network(str(S8P))
    if nw.nports != 8:
        raise RuntimeError(f"{S8P}: {nw.nports} ports, not 8")
    df = nw.f[0]
    if not np.allclose(nw.f, df * np.arange(1, len(nw.f) + 1), rtol=1e-9):
        raise RuntimeError(f"{S8P}: frequencies are not a uniform grid from its step")
    n = int(round(1 / (df * TS)))
    if abs(n * df * TS - 1) > 1e-9 or len(nw.f) > n // 2:
        raise RuntimeError(f"{S8P}: its step {df:.4g} Hz does not fit the {TS:.4g} s grid")
    mm = nw.copy()
    mm.se2gmm(p=4)                              # d1 victim far end, d2 victim receiver, d3 aggressor far end
    spec = {}
    for name, (i, j) in (("victim", (1, 0)), ("fext", (1, 2))):
        s = np.zeros(n // 2 + 1, complex)
        s[1:len(nw.f) + 1] = mm.s[:, i, j]
        s[0] = mm.s[0, i, j].real               # DC from the lowest point (flat there)
        spec[name] = s
    imp = {k: np.fft.irfft(v, n) / TS for k, v in spec.items()}
    return imp, spec, np.fft.rfftfreq(n, TS)


def stimulus(imp):
    """Pad waveform (V, differential) and the victim's bits: PRBS7 through Sdd21 plus the
    PRBS15 aggressor through Sdd23."""
    from scipy.signal import fftconvolve
    from benches import sources
    vb = sources.prbs(7, NBITS, 0x7F)
    ab = sources.prbs(15, NBITS + 2, 0x1ACE)
    lead = IDLE_BITS * SPB
    n = lead + NBITS * SPB
    v = np.zeros(n)
    v[lead:] = np.repeat(np.where(vb == 1, SWING, -SWING), SPB)
    a = np.zeros(n)
    off = lead + int(round(AGG_OFFSET * SPB))
    a[off:] = np.repeat(np.where(ab == 1, SWING, -SWING), SPB)[:n - off]
    wave = (fftconvolve(v, imp["victim"])[:n] + fftconvolve(a, imp["fext"])[:n]) * TS
    return wave, vb


def cpu():
    t = os.times()
    return t.user + t.system


def main():
    t_start = cpu()
    from ami import corners_gen, eye
    from pyibisami.ami.parser import parse_ami_file_contents
    from pyibisami.ibis.file import IBISModel
    from pyibisami.ibis.model import RX_MODEL_TYPES

    # ---- the files a board team loads
    for f in ("rx_ami.so", "rx.ami", "rx.ibs"):
        if not check(f"build/ami/{f} exists", (KIT / f).exists(), "make ami"):
            return finish(t_start)
    err, warn, root, _, res, ms = parse_ami_file_contents((KIT / "rx.ami").read_text())
    check("rx.ami parses without errors or warnings", not err and not warn, "; ".join(err + warn))
    check("rx.ami: GetWave_Exists and Init_Returns_Impulse True",
          res["GetWave_Exists"].pvalue is True and res["Init_Returns_Impulse"].pvalue is True)
    check("rx.ami: corner is a List of tt ss ff",
          ms["corner"].pformat == "List" and list(ms["corner"].pvalue) == ["tt", "ss", "ff"])
    ignore_bits = int(res["Ignore_Bits"].pvalue)
    ib = IBISModel(str(KIT / "rx.ibs"), model_types=RX_MODEL_TYPES)
    check("rx.ibs parses (pyibis-ami's IBISModel)", ib.ibis_parsing_errors == "Success!",
          ib.ibis_parsing_errors)
    m_ibs = ib.model
    check("rx.ibs: Input model, C_comp 150 fF, 50 ohm termination",
          m_ibs.mtype == "Input" and np.allclose(m_ibs.ccomp, 150e-15) and abs(m_ibs.zin - 50) < 0.1,
          f"{m_ibs.mtype}, {m_ibs.ccomp}, {m_ibs.zin:.2f} ohm")
    check("rx.ibs names the built library and rx.ami",
          (KIT / m_ibs.dll_file).resolve() == (KIT / "rx_ami.so").resolve() and
          (KIT / m_ibs.ami_file).resolve() == (KIT / "rx.ami").resolve(),
          f"{m_ibs.dll_file}, {m_ibs.ami_file}")
    hdr = corners_gen.read_header()
    check("ami/corners.h says GENERATED in its first line",
          corners_gen.OUT.read_text().startswith("// GENERATED"))

    # ---- a failed AMI_Init is an error, never a silent default
    model, cfg = eye.load()
    try:
        eye.init(model, cfg, TS, "xx")
        check("AMI_Init at corner xx fails", False, "it passed")
    except eye.AmiError as e:
        _, clk_bad, _ = eye.getwave(model, np.zeros(4096), TS)
        check("AMI_Init at corner xx fails and GetWave gives no clock",
              "unknown corner" in str(e) and len(clk_bad) == 0, str(e))

    if not check("build/channel/stripline.s8p exists", S8P.exists(), "make channel"):
        return finish(t_start)
    imp, spec, f = channel()
    wave, vb = stimulus(imp)
    print(f"stimulus: {NBITS} bits PRBS7 + PRBS15 aggressor, {len(wave)} samples at {TS*1e12:.4g} ps")
    figures = {}
    for corner in ("tt", "ss", "ff"):
        row = hdr[corner]
        # ---- statistical mode: Init's rows against the fitted H(s) in frequency
        model, cfg = eye.load()
        rows_in = np.concatenate([imp["victim"], imp["fext"]])
        rows, msg = eye.init(model, cfg, TS, corner, impulse=rows_in, aggressors=1)
        n = len(imp["victim"])
        errs = []
        for k, name in enumerate(("victim", "fext")):
            ref = np.fft.irfft(spec[name] * row["fit"].h(f), n) / TS
            box = np.ones(SPB)                          # one UI's pulse
            p_ami = np.convolve(rows[k * n:(k + 1) * n], box)[:n] * TS
            p_ref = np.convolve(ref, box)[:n] * TS
            errs.append(np.max(np.abs(p_ami - p_ref)) / np.max(np.abs(p_ref)))
        check(f"{corner}: Init's victim and FEXT pulses match the fitted CTLE within {INIT_TOL:.0%}",
              max(errs) < INIT_TOL, f"{100*errs[0]:.3f} %, {100*errs[1]:.3f} %")

        # ---- GetWave in one call
        c0 = cpu()
        out1, clk1, pout = eye.getwave(model, wave, TS)
        cpu_one = cpu() - c0
        # ---- and in calls of BLOCK samples, from a new Init
        model2, _ = eye.load()
        eye.init(model2, cfg, TS, corner, impulse=rows_in, aggressors=1)
        outn, clkn, _ = eye.getwave(model2, wave, TS, block=BLOCK)
        same = len(clk1) == len(clkn) and np.array_equal(clk1, clkn) and np.array_equal(out1, outn)
        check(f"{corner}: one call and {-(-len(wave)//BLOCK)} calls of {BLOCK} samples agree exactly",
              same, f"{len(clk1)} and {len(clkn)} clock times, largest wave difference "
              f"{np.max(np.abs(out1 - outn)) if len(out1) == len(outn) else float('nan'):.3g} V")

        # ---- the clock
        d = np.diff(clk1)
        for name, ck in (("one call", clk1), (f"calls of {BLOCK} samples", clkn)):
            check(f"{corner}: clock times are >= 0 and rise monotonically ({name})",
                  len(ck) > 100 and ck[0] >= 0 and np.all(np.diff(ck) > 0),
                  f"{len(ck)} clock times, smallest step {np.min(np.diff(ck))/UI:+.3f} UI")
        g = np.array(row["tune_g"])
        f_lo, f_hi = row["f_centre"] * g[0], row["f_centre"] * g[-1]
        check(f"{corner}: every spacing within the ring's reach over the pump's window",
              np.all((d >= 1 / f_hi) & (d <= 1 / f_lo)),
              f"{d.min()/UI:.4f} to {d.max()/UI:.4f} UI; window {1/f_hi/UI:.3f} to {1/f_lo/UI:.3f} UI")
        t_ign = (IDLE_BITS + ignore_bits) * UI
        late = clk1[1:] > t_ign
        dl = d[late] / (2 * UI) - 1
        check(f"{corner}: after Ignore_Bits ({ignore_bits}) every spacing is 2 UI within "
              f"{SPACING_TOL:.0%}", late.sum() > 1000 and np.max(np.abs(dl)) <= SPACING_TOL,
              f"largest {100*np.max(np.abs(dl)):.3f} %")
        cl = clk1[clk1 > t_ign]
        r = cl - 2 * UI * np.arange(len(cl))
        r -= np.mean(r)
        check(f"{corner}: after Ignore_Bits every clock time within {PHASE_TOL} UI of the 2 UI grid",
              len(cl) > 1000 and np.max(np.abs(r)) <= PHASE_TOL * UI,
              f"{r.min()*1e12:+.2f} to {r.max()*1e12:+.2f} ps over {len(cl)} clock times")
        # settle, by the lane's rule: the clock's phase against the bit grid, its mean over
        # 256 bits (128 clock times), moves < 1 ps over the next 128 bits at 64 clock times
        # in a row (settled at the first window's centre), and so on after Ignore_Bits
        ph = np.unwrap(((clk1 - IDLE_BITS * UI) % UI) / UI * 2 * np.pi) / (2 * np.pi) * UI
        mph = np.convolve(ph, np.ones(128) / 128, mode="valid")
        drift = np.abs(mph[64:] - mph[:-64])
        first_ok = np.nonzero(np.convolve(drift < SETTLE_PS * 1e-12, np.ones(64), "valid") == 64)[0]
        settle_bit = 2 * (int(first_ok[0]) + 64) if len(first_ok) else None
        after = clk1[:len(drift)] > t_ign
        check(f"{corner}: the loop settles before Ignore_Bits and stays settled",
              settle_bit is not None and settle_bit < ignore_bits and
              np.all(drift[after] < SETTLE_PS * 1e-12),
              f"settled at bit {settle_bit}, largest drift after Ignore_Bits "
              f"{np.max(drift[after])*1e12:.3f} ps")

        # ---- the eye, folded on the model's own clock
        ts, vs = eye.samples(out1, TS, clk1)
        k, lag, nerr = eye.align(ts, vs, vb, IDLE_BITS * UI)
        keep = (ts > t_ign) & (k >= 0) & (k < NBITS)
        b, v = vb[k[keep]], vs[keep]
        h = float(np.min(v[b == 1]) - np.max(v[b == 0])) if keep.sum() else float("nan")
        wrong = int(np.sum((v > 0) != (b == 1)))
        check(f"{corner}: the eye after Ignore_Bits is open, no wrong decision",
              h > 0 and wrong == 0 and keep.sum() > NBITS - ignore_bits - 100,
              f"{h*1e3:.1f} mV over {keep.sum()} samples, {wrong} wrong")
        figures[corner] = (h, cpu_one, settle_bit, pout)
    for corner, (h, c1, sb, pout) in figures.items():
        print(f"ami_{corner}_eye_mv = {h*1e3:.2f}")
        print(f"ami_{corner}_getwave_cpu_s = {c1:.3f}")
        print(f"ami_{corner}_settle_bit = {sb}")
        print(f"ami_{corner}_params_out = {pout}")
    return finish(t_start)


def finish(t_start):
    t = cpu() - t_start
    passed = sum(results)
    failed = len(results) - passed
    print(f"cpu_s = {t:.1f}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not results else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as e:              # a check that cannot run fails
        import traceback
        traceback.print_exc()
        results.append(False)
        print(f"FAIL: the checks could not run: {e}")
        sys.exit(finish(0.0) or 1)

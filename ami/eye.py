"""The AMI model's eye: GetWave of the built library (through pyibis-ami) folded on its own clock.

    from ami import eye; r = eye.eye_height(v_pads, dt, "tt", bits, idx, t_bit0)
"""
from ctypes import c_double
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = ROOT / "build" / "ami"          # `make ami`: the library beside its .ami and .ibs files
LIB = KIT / "rx_ami.so"
AMI = KIT / "rx.ami"
UI = 125e-12
LAGS = range(-40, 1)


class AmiError(RuntimeError):
    """The model could not run: no library, a failed AMI_Init, no clock."""


def load(lib=LIB, ami=AMI):
    """(AMIModel, AMIParamConfigurator) of the built library and its parameter file."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel
    for p in (lib, ami):
        if not Path(p).exists():
            raise AmiError(f"{p} does not exist: build it with `make ami`")
    cfg = AMIParamConfigurator(Path(ami).read_text())
    if cfg.ami_parsing_errors:
        raise AmiError(f"{ami}: {cfg.ami_parsing_errors}")
    return AMIModel(str(lib)), cfg


def init(model, cfg, dt, corner, ui=UI, impulse=None, aggressors=0, **params):
    """AMI_Init at a corner. impulse: the rows (victim, then aggressors) of row_size each,
    in 1/s (an ideal impulse when None). Returns the rows as the model gave them back."""
    from pyibisami.ami.model import AMIModelInitializer
    ap = dict(cfg.input_ami_params)
    ap.update(corner=corner, **params)
    if impulse is None:
        impulse = np.zeros(128)
        impulse[0] = 1 / dt
    impulse = np.asarray(impulse, float).ravel()
    row = len(impulse) // (aggressors + 1)
    ini = AMIModelInitializer(ap, info_params=cfg.info_ami_params,
                              channel_response=(c_double * len(impulse))(*impulse),
                              row_size=row, num_aggressors=aggressors,
                              sample_interval=c_double(dt), bit_time=c_double(ui))
    model.initialize(ini)
    msg = (model.msg or b"").decode()
    if "error" in msg or not msg:
        raise AmiError(f"AMI_Init: {msg or 'no message'}")
    return np.array(model.initOut[:len(impulse)]), msg


def clocks_of(buf):
    """The valid clock times of one GetWave call's buffer (up to its -1)."""
    buf = np.asarray(buf)
    end = np.nonzero(buf == -1.0)[0]
    if not len(end):
        raise AmiError("GetWave's clock times are not terminated by -1")
    return buf[:end[0]]


def getwave(model, wave, dt, ui=UI, block=None):
    """GetWave over the whole wave in one call (block None) or in calls of `block` samples;
    returns (output, clock times, parameters out of the last call)."""
    wave = np.asarray(wave, float)
    spb = int(ui / dt)                          # as pyibis-ami counts samples a bit
    step = len(wave) if block is None else int(block)
    if step < 4 * spb:
        raise ValueError(f"calls of {step} samples: at least 4 bits ({4 * spb} samples) a call")
    cuts = list(range(0, len(wave), step)) + [len(wave)]
    if len(cuts) > 2 and cuts[-1] - cuts[-2] < 4 * spb:
        del cuts[-2]                            # a short tail joins the call before it
    out, clk, pout = [], [], ""
    for i, j in zip(cuts[:-1], cuts[1:]):
        w = wave[i:j]
        # one AMI_GetWave a call: pyibis-ami passes bits_per_call x spb samples at a time
        y, c, po = model.getWave(w, bits_per_call=-(-len(w) // spb))
        out.append(y)
        clk.append(clocks_of(c))
        pout = po[-1] if po else ""
    return np.concatenate(out), np.concatenate(clk), pout


def samples(out, dt, clocks, ui=UI):
    """Sample times (from the first sample) and values of both latches from the clock times."""
    c = np.asarray(clocks)
    ts = np.sort(np.concatenate([c + ui / 2, c + 3 * ui / 2]))
    ts = ts[ts <= (len(out) - 1) * dt]
    return ts, np.interp(ts, np.arange(len(out)) * dt, out)


def align(ts, vs, bits, t_bit0, ui=UI):
    """Bit index of each sample: nearest bit start plus the lag with the fewest wrong
    decisions (as the lane aligns its own samples). Returns (indices, lag, errors)."""
    bits = np.asarray(bits)
    k0 = np.round((ts - t_bit0) / ui).astype(int)
    dec = (vs > 0).astype(int)
    best = None
    for lag in LAGS:
        k = k0 + lag
        good = (k >= 0) & (k < len(bits))
        if good.sum() < 100:
            continue
        e = int(np.sum(dec[good] != bits[k[good]]))
        if best is None or e < best[0]:
            best = (e, lag)
    if best is None:
        raise AmiError("fewer than 100 samples fall on sent bits")
    return k0 + best[1], best[1], best[0]


def eye_height(wave, dt, corner, bits, idx=None, t_bit0=0.0, t0=0.0, ui=UI, block=None,
               start_tuned=True, **params):
    """The AMI eye of a pad waveform.

    wave, dt, t0: the pads' differential voltage, its time step and the time of its first
    sample. corner: tt, ss or ff. bits: the victim's sent bits, bit k starting at the far
    end at t_bit0 + k ui (the same time axis as the wave). idx: the bit indices to count
    (the lane's counted bits); all bits the clock samples when None. start_tuned: the ring
    starts at half the bit rate (as the lane starts from the model's band and vctrl);
    params: other AMI parameters (start_phase, hysteresis).
    Returns dict(eye_height (V), clock_times (on the wave's time axis), samples (times, values,
    bit indices of the counted samples), out (time, GetWave's output), lag, errors (wrong
    decisions among all samples), counted, msg, params_out)."""
    model, cfg = load()
    _, msg = init(model, cfg, dt, corner, ui, start_tuned=start_tuned, **params)
    out, clk, pout = getwave(model, wave, dt, ui, block)
    if len(clk) < 2:
        raise AmiError(f"GetWave gave {len(clk)} clock times")
    ts, vs = samples(out, dt, clk, ui)
    k, lag, err = align(ts + t0, vs, bits, t_bit0, ui)
    keep = (k >= 0) & (k < len(bits))
    if idx is not None:
        keep &= np.isin(k, np.asarray(idx))
    b = np.asarray(bits)[k[keep]]
    if not (np.any(b == 1) and np.any(b == 0)):
        raise AmiError("the counted samples do not hold both bit values")
    v = vs[keep]
    h = float(np.min(v[b == 1]) - np.max(v[b == 0]))
    return dict(eye_height=h, clock_times=clk + t0, samples=(ts[keep] + t0, v, k[keep]),
                out=(t0 + np.arange(len(out)) * dt, out),
                lag=lag, errors=err, counted=int(keep.sum()), msg=msg, params_out=pout)

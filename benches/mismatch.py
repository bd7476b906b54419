"""Bench `mismatch`: offsets after trim and the detector's lock point over the 64 mismatch seeds
(delvtrand on every device of the drawn slice), at signoff's corner.

    python3 -m benches.mismatch
"""
import math
import os
import re
import subprocess
import sys
import threading
import queue

import numpy as np

from benches import signals, spice
from model import calibration as cal

SEEDS = list(range(1, 65))            # Specification, Part 2: seeds 1 to 64, fixed
SIGMA_1FIN = 0.030                    # V: sigma of one fin (30 mV / sqrt(nfin nf))
POOLED_SIGMA = 0.0303                 # V: the pooled set is scaled to this
SESSIONS = 2                          # ngspice processes at a time (slices split in two)
CUT = ("bias_gen", "ctle_stage", "trim_dac", "cml_latch", "pd_xor", "cml2cmos",
       "chargepump", "cps_bleed")                                      # drawn leaves
SETTLE_CELLS = ("bias_gen", "ctle_stage", "trim_dac", "cml_latch", "cml2cmos")  # start_settle
SLICE_TYPES = ("bias_gen", "ctle", "pd", "trim_dac", "chargepump", "cps_bleed")  # from rx_lane
NOT_IN_CAL = ("pd_xor", "chargepump", "cps_bleed")  # left out of the calibration's slices
OFF_IN_TRACK = {"cps_bleed": "cps_en"}  # this input of that cell tied to vss (TRACK)
OP_CELLS = ("bias_gen", "chargepump", "cps_bleed")  # their nodes start at their own DC
TRIMS = ("ctrim", "etrim", "otrim")   # rx_lane's trim ports: ctle, even (L1), odd (L2)
TRIM_OF = {"ctle": "ctrim", "even": "etrim", "odd": "otrim"}
FULL_SCALE = 2 ** cal.BITS - 1

TSTEP = "2p"                          # print step of the transients
TMAX = "2p"                           # largest time step of the transients (3 ps and
                                      # more end in "Timestep too small" at bias_gen's
                                      # nb_cml at some corner)
PERIOD = 250e-12                      # 4 GHz clock
T_SAMPLE = {"even": 12.5e-12, "odd": 137.5e-12}   # L1 / L2 sample at these + n PERIOD
T_READ = 87.5e-12                     # converter output read this long after the sample,
T_CHECK = 10e-12                      # and this long before, at the same CMOS level
SETTLE_FIRST = 700e-12                # from the start state to the first decision
SETTLE_SHORT = 150e-12                # trims moved by less than BIG_CODE LSB
SETTLE_LONG = 400e-12                 # trims moved by BIG_CODE or more, input by BIG_VIN
BIG_CODE = 8                          # LSB
BIG_VIN = 0.004                       # V at the pads
T_START = 10e-9                       # power-up of the start deck (40 clock periods)
START_SETTLE = 1e-3                   # V: largest change over its last period allowed

RES_RANGE = 0.016                     # V: bisection range at the pads, +-
RES_STEPS = 5                         # 32 mV / 2^5 = 1 mV at the end; the middle is taken

LOCK_PHASES = (65e-12, 95e-12)        # s: first pass of the slice without mismatch, data
                                      # edge at the pads against the clock
LOCK_WINDOW = (50e-12, 118e-12)       # s: its reach: the detector is linear there at
                                      # every corner (sweeps below)
LOCK_SPAN = (14e-12, 16e-12)          # s: the seeds' first pass, before / after its lock
                                      # (with the pump not drawn every seed lies within)
T_HOLD = 20e-12                       # s: mirror references held after a uic start
LOCK_REACH = (28e-12, 30e-12)         # s: phases searched before / after the nominal lock:
                                      # the detector's current is linear from where ERR
                                      # saturates before it to the wrap after it
LOCK_HALF = 6e-12                     # s: half the bracket of a later pass
LOCK_PASSES = 3                       # passes at most (each a batch transient of its slices)
LOCK_SETTLE = 500e-12                 # before the first average; LOCK_SWITCH after the
LOCK_SWITCH = 250e-12                 # change of phase before the second
LOCK_AMP = 0.100                      # V: peak-to-peak differential data at the pads
LOCK_EDGE = 30e-12                    # s: 0 to 100 % edge of the data
UI = 125e-12


# ------------------------------------------------------------------ netlist reading
num = signals.si                     # a SPICE number with its scale suffix


def evaluate(expr, ctx):
    """Value of a SPICE parameter expression ({...} or a number) in ctx {name: float}."""
    e = expr.strip()
    if e.startswith("{") and e.endswith("}"):
        e = e[1:-1]
    try:
        return num(e)
    except ValueError:
        pass
    e = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])\b",
               lambda m: repr(num(m.group(0))), e, flags=re.I).replace("^", "**")
    env = {"floor": np.floor, "ceil": np.ceil, "sqrt": np.sqrt, "abs": abs, "min": min,
           "max": max, "int": np.trunc, "nint": np.rint, "round": np.rint}
    names = set(re.findall(r"[A-Za-z_]\w*", e)) - set(env)
    missing = [n for n in names if n.lower() not in ctx]
    if missing:
        raise spice.SimError(f"mismatch: cannot evaluate '{expr}': unknown {missing}")
    env.update({n: ctx[n.lower()] for n in names})
    return float(eval(e, {"__builtins__": {}}, env))


class Sub:
    """One .subckt: name, ports, default parameters (text), body lines (joined)."""

    def __init__(self, name, ports, params, body):
        self.name, self.ports, self.params, self.body = name, ports, params, body


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise spice.SimError("mismatch: continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(text):
    subs, cur = {}, None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            tok = line.split()
            ports, params = [], {}
            for t in tok[2:]:
                if t.lower() == "params:":
                    continue
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
                else:
                    ports.append(t.lower())
            cur = Sub(tok[1].lower(), ports, params, [])
        elif low.startswith(".ends"):
            if cur is None:
                raise spice.SimError("mismatch: .ends without .subckt")
            subs[cur.name] = cur
            cur = None
        elif cur is not None:
            if line[0] in "$;":
                continue
            cur.body.append(line)
    return subs


def split_instance(line):
    """X line -> (name, nodes, cell, params {k: text})."""
    tok = line.split()
    params = {}
    while "=" in tok[-1]:
        k, v = tok.pop().split("=", 1)
        params[k.lower()] = v
    return tok[0], [n.lower() for n in tok[1:-1]], tok[-1].lower(), params


def leaf_text(c):
    """The leaf cells as this run has them at corner c: signoff's netlist, else rx/."""
    net = c["netlist"]
    if net:
        return open(net).read()
    return "".join((spice.ROOT / "rx" / f"{c}.sp").read_text() for c in spice.leaf_cells())


def slice_sub(subs):
    """The part of rx_lane that the bench draws and drives: its bias_gen, ctle, pd, latch
    trims, chargepump and cps_bleed instances as rx_lane writes them (with rx_lane's
    parameter defaults; the bleed's cps_en on vss, as in TRACK), and the demultiplexer's
    converters on even and odd, with the demux's ports mapped onto rx_lane's nets. Ports: inp inn ckp ckn, the 18 trim bits, vctrl, ev, od
    (the converters' CMOS outputs), vdd, vss."""
    lane = subs["rx_lane"]
    body, pd_nodes = [], None
    for line in lane.body:
        if line[0] in "xX":
            name, nodes, cell, pr = split_instance(line)
            if cell in OFF_IN_TRACK:
                # held off as in TRACK: its enable on vss (rx_lane drives it from cps_en)
                k = subs[cell].ports.index(OFF_IN_TRACK[cell])
                nodes = nodes[:k] + ["vss"] + nodes[k + 1:]
                line = " ".join([name] + nodes + [cell] + [f"{a}={v}" for a, v in pr.items()])
            if cell in SLICE_TYPES:
                body.append(line)
            if cell == "pd":
                pd_nodes = dict(zip(subs["pd"].ports, nodes))
    if pd_nodes is None:
        raise spice.SimError("mismatch: rx_lane has no pd instance")
    even, odd = pd_nodes.get("evp"), pd_nodes.get("odp")
    outs = {}
    for line in lane.body:
        if line[0] in "xX" and split_instance(line)[2] == "demux":
            _, nodes, _, _ = split_instance(line)
            dmx = subs["demux"]
            amap = dict(zip(dmx.ports, nodes))
            for dl in dmx.body:
                if dl[0] in "xX" and split_instance(dl)[2] == "cml2cmos":
                    n, dn, c, pr = split_instance(dl)
                    mapped = [amap.get(x, "dmx_" + x) for x in dn]
                    if mapped[0] in (even, odd):
                        outs["even" if mapped[0] == even else "odd"] = mapped[2]
                        body.append(" ".join([f"{n}_dmx"] + mapped + [c] +
                                             [f"{k}={v}" for k, v in pr.items()]))
    types = [split_instance(l)[2] for l in body]
    for need in SLICE_TYPES + ("cml2cmos",):
        if need not in types:
            raise spice.SimError(f"mismatch: rx_lane (or its demux) has no {need} instance")
    if set(outs) != {"even", "odd"}:
        raise spice.SimError("mismatch: no converter on the demultiplexer's even and odd inputs")
    trim_ports = [f"{t}{s}" for t in TRIMS for s in ("_s", "0", "1", "2", "3", "4")]
    lane_ports = set(lane.ports)
    for p in trim_ports + ["vctrl", "vdd", "vss"]:
        if p not in lane_ports:
            raise spice.SimError(f"mismatch: rx_lane has no port {p}")
    ports = ["inp", "inn", "ckp", "ckn"] + trim_ports + ["vctrl", outs["even"], outs["odd"],
                                                          "vdd", "vss"]
    # the demux's clock converter is left out, so rkp/rkn must not be needed
    return Sub("mm_slice", ports, dict(lane.params), body)


class Drawer:
    """Copies of the slice, one a seed plus one without mismatch (seed 0). In a seed's
    copy every leaf of CUT is renamed per instance path and each of its device lines
    carries delvtrand=@Dn@, a placeholder keyed by (seed, path, device) and filled once
    all seeds are drawn (so that the pooled set is scaled first, and so that both
    variants of the slice carry the same value on the same device). Leaves not in CUT
    keep their names. drop: cells left out (their nets tied to vss by 1 Gohm); the
    instance paths left out are collected in `dropped` (relative to the slice), so that
    the start state gives no .ic to their nodes."""

    def __init__(self, subs):
        self.subs = subs
        self.key = {}         # (seed, path, device) -> placeholder n
        self.fins = []        # nfin * nf of placeholder n
        self.seed_of = []
        self.defs = []
        self.dropped = set()
        self.analog = set()       # instance paths of the drawn analog leaves

    def copy(self, sub, ctx, path, seed, drop, nets, tag):
        """Copy sub (parameter values ctx) for seed (0: without mismatch); nets maps its
        ports and nets to global node names. Returns the copy's name."""
        local = dict(ctx)
        lines = []
        for line in sub.body:
            c0 = line[0].lower()
            if line.lower().startswith(".param"):
                for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                    local[k.lower()] = evaluate(v, local)
                lines.append(line)
            elif c0 == "x":
                name, nodes, cell, pr = split_instance(line)
                if cell not in self.subs:
                    raise spice.SimError(f"mismatch: {sub.name} uses {cell}, which no netlist holds")
                if cell in drop:
                    self.dropped.add(nets["@prefix"][len(f"x{tag}"):] + "." + name.lower())
                    gnd = sub.ports[-1]
                    for k, nd in enumerate(dict.fromkeys(nodes)):
                        if nd not in ("vdd", gnd, "0"):
                            lines.append(f"Rdrop_{name}_{k} {nd} {gnd} 1e9")
                    continue
                child = self.subs[cell]
                cctx = {k: evaluate(v, local) for k, v in child.params.items()}
                cctx.update({k: evaluate(v, local) for k, v in pr.items()})
                for g in ("vdd", "rscale", "cscale", "wire"):
                    cctx[g] = local[g]
                prefix = nets["@prefix"] + "." + name.lower()
                cnets = {"@prefix": prefix}
                for pt, nd in zip(child.ports, nodes):
                    cnets[pt] = nets.get(nd, nets["@prefix"] + "." + nd)
                if cell in SETTLE_CELLS:
                    self.analog.add(prefix[len(f"x{tag}"):])
                if cell in CUT or any(l[0] in "xX" for l in child.body):
                    newname = self.copy(child, cctx, f"{path}_{name.lower()}", seed, drop,
                                        cnets, tag)
                else:
                    newname = cell                      # not drawn: the cell as given
                lines.append(" ".join([name] + nodes + [newname] +
                                      [f"{k}={v}" for k, v in pr.items()]))
            elif c0 == "n" and seed and sub.name in CUT:
                tok = line.split()
                kv = {t.split("=", 1)[0].lower(): t.split("=", 1)[1] for t in tok if "=" in t}
                if "delvtrand" in kv:
                    raise spice.SimError(f"mismatch: {sub.name} already sets delvtrand")
                if "m" in kv:
                    raise spice.SimError(f"mismatch: {sub.name}'s {tok[0]} has a multiplier m, "
                                         "which the drawing law (sigma / sqrt(nfin nf)) does not name")
                nfin = evaluate(kv.get("nfin", "1"), local)
                nf = evaluate(kv.get("nf", "1"), local)
                keep = [t for t in tok if not t.lower().startswith(("nfin=", "nf="))]
                key = (seed, path, tok[0].lower())
                if key not in self.key:
                    self.key[key] = len(self.fins)
                    self.fins.append(nfin * nf)
                    self.seed_of.append(seed)
                extra = f" nf={nf:g}" if "nf" in kv else ""
                lines.append(" ".join(keep) + f" nfin={nfin:g}{extra} delvtrand=@D{self.key[key]}@")
            else:
                lines.append(line)
        newname = f"{sub.name}_s{seed}{path}"
        head = f".subckt {newname} " + " ".join(sub.ports)
        if sub.params:
            head += " params: " + " ".join(f"{k}={v}" for k, v in sub.params.items())
        self.defs.append("\n".join([head] + lines + [f".ends {newname}"]))
        return newname


TAGS = ["n"] + [f"s{s}" for s in SEEDS]
SEED_OF_TAG = {"n": 0, **{f"s{s}": s for s in SEEDS}}


def groups():
    """The slices split over the SESSIONS ngspice processes."""
    k = math.ceil(len(TAGS) / SESSIONS)
    return [TAGS[i:i + k] for i in range(0, len(TAGS), k)]


def draw(fins, seed_of):
    """The Specification's mismatch law: delvtrand of device n (nfin x nf = fins[n], of seed
    seed_of[n]), drawn seed by seed (default_rng(seed), devices in netlist order), sigma
    30 mV / sqrt(fins), the pooled one-fin-scaled set then scaled to POOLED_SIGMA (ddof = 1)."""
    fins = np.asarray(fins, dtype=float)
    seed_of = np.asarray(seed_of)
    z = np.empty(len(fins))
    for s in np.unique(seed_of):
        idx = np.nonzero(seed_of == s)[0]
        z[idx] = np.random.default_rng(int(s)).standard_normal(len(idx))
    dvt = z * SIGMA_1FIN / np.sqrt(fins)
    return dvt * POOLED_SIGMA / np.std(dvt * np.sqrt(fins), ddof=1)


def build_netlists(rd, c):
    """Write slices_VARIANT_gK.sp (variant cal: no XOR, no pump; lock: all) holding the
    copies of session K's slices. Returns ({variant: [path of session K]}, {variant:
    instance paths left out}); slices_lock_all.sp holds every drawn value (offset_sigma)."""
    leaves = parse_subckts(leaf_text(c))
    missing = [x for x in CUT + ("bias_gen", "chargepump") if x not in leaves]
    if missing:
        raise spice.SimError(f"mismatch: the leaf netlist lacks {missing}")
    subs = dict(leaves)
    subs.update(parse_subckts("".join((spice.ROOT / "rx" / f"{p}.sp").read_text()
                                      for p in ("ctle", "pd", "demux", "rx_lane"))))
    sl = slice_sub(subs)
    subs["mm_slice"] = sl
    ctx = {k: evaluate(v, {}) for k, v in sl.params.items()}
    ctx.update(vdd=c["vdd"], rscale=c["rscale"], cscale=c["cscale"], wire=c["wire"])
    dr = Drawer(subs)
    texts, dropped = {}, {}
    for variant, drop in (("lock", ()), ("cal", NOT_IN_CAL)):
        dr.dropped = set()
        for tag in TAGS:
            dr.defs = []
            nets = {"@prefix": f"x{tag}"}
            nets.update(zip(sl.ports, slice_nodes(tag)))
            dr.copy(sl, ctx, "", SEED_OF_TAG[tag], drop, nets, tag)
            texts[(variant, tag)] = "\n".join(dr.defs)
        dropped[variant] = set(dr.dropped)
    dvt = draw(dr.fins, dr.seed_of)
    fill = {k: re.sub(r"@D(\d+)@", lambda m: f"{dvt[int(m.group(1))]:.6e}", t)
            for k, t in texts.items()}
    paths = {}
    for variant in ("lock", "cal"):
        paths[variant] = []
        for k, grp in enumerate(groups()):
            p = rd / f"slices_{variant}_g{k}.sp"
            p.write_text(f"* rx_lane slices ({variant}) {', '.join(grp)} (bench mismatch; "
                         "n: without mismatch, sK: seed K with drawn delvtrand)\n" +
                         "\n".join(fill[(variant, t)] for t in grp) + "\n")
            paths[variant].append(p)
    everything = rd / "slices_lock_all.sp"
    everything.write_text("".join(p.read_text() for p in paths["lock"]))
    paths["all"] = everything
    dropped["analog"] = set(dr.analog)
    op = [split_instance(l) for l in sl.body if split_instance(l)[2] in OP_CELLS]
    if sorted(x[2] for x in op) != sorted(OP_CELLS):
        raise spice.SimError(f"mismatch: the slice holds {[x[2] for x in op]}, not one each of {OP_CELLS}")
    pump = [x for x in op if x[2] == "chargepump"][0]
    ports = {nd: pt for pt, nd in zip(subs["chargepump"].ports, pump[1])
             if pt not in ("nb", "vdd", "vss")}      # slice net -> the pump's port name
    paths["op"] = (op, ports, dict(sl.params))
    return paths, dropped


def written_sigma(path):
    """sigma_1fin from a netlist as written: delvtrand x sqrt(nfin nf) of every device."""
    vals = []
    for line in logical_lines(path.read_text()):
        if line[0] in "nN" and "delvtrand=" in line:
            kv = dict(t.split("=", 1) for t in line.split() if "=" in t)
            vals.append(float(kv["delvtrand"]) * np.sqrt(float(kv["nfin"]) * float(kv.get("nf", 1))))
    if len(vals) < 2:
        raise spice.Unmeasured("no delvtrand written")
    return float(np.std(vals, ddof=1)), len(vals)


# ------------------------------------------------------------------ decks
def read_raw(path):
    """ngspice binary raw file (one real analysis) -> {name: array}, names lower case,
    node voltages as v(NODE)."""
    data = path.read_bytes()
    k = data.find(b"Binary:\n")
    if k < 0:
        raise spice.Unmeasured(f"{path.name}: not a binary raw file")
    head = data[:k].decode(errors="replace").splitlines()
    nv = npt = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nv = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npt = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for v in head[i + 1:i + 1 + nv]:
                tok = v.split()
                n, kind = tok[1].lower(), tok[2]
                if kind == "voltage" and not n.startswith("v("):
                    n = f"v({n})"
                names.append(n)
    if nv is None or npt is None or len(names) != nv:
        raise spice.Unmeasured(f"{path.name}: unreadable raw header")
    arr = np.frombuffer(data[k + 8:k + 8 + 8 * nv * npt], dtype="<f8")
    if arr.size != nv * npt:
        raise spice.Unmeasured(f"{path.name}: raw file cut short")
    arr = arr.reshape(npt, nv)
    return {n: arr[:, j] for j, n in enumerate(names)}


def slice_nodes(tag):
    """Top-level nodes on the slice's ports (slice_sub's order)."""
    trim_nodes = [f"{t}{s}_{tag}" for t in TRIMS for s in ("_s", "0", "1", "2", "3", "4")]
    return [f"inp_{tag}", f"inn_{tag}", "ck", "ckb"] + trim_nodes + \
        [f"vctrl_{tag}", f"ev_{tag}", f"od_{tag}", "vdd", "0"]


def slice_inst(tag, codes, vdd):
    """Trim sources and the slice instance of one tag: codes {'ctle'|'even'|'odd': (s, m)}."""
    out = []
    for trim, port in TRIM_OF.items():
        for b, nm in zip(cal.code_bits(*codes[trim]), ("_s", "0", "1", "2", "3", "4")):
            out.append(f"V{port}{nm}_{tag} {port}{nm}_{tag} 0 {vdd if b else 0}")
    out.append(f"X{tag} " + " ".join(slice_nodes(tag)) + f" mm_slice_s{SEED_OF_TAG[tag]}")
    out.append(f"Vct_{tag} vctrl_{tag} 0 {{vdd/2}}")
    return out


def clock():
    """Ideal CML clock, each side between vdd and vdd - 0.3 V, 25 ps edges; ck starts high
    and falls from 0 to 25 ps: L1 samples at 12.5 ps + n 250 ps, L2 at 137.5 ps + n 250 ps."""
    return ("VCK ck 0 pulse({vdd} {vdd-0.3} 0 25p 25p 100p 250p)\n"
            "VCKB ckb 0 pulse({vdd-0.3} {vdd} 0 25p 25p 100p 250p)")


def input_lines(tag, drive):
    """The CTLE input of one slice around vcm: inp/inn = vcm +- drive / 2."""
    return [f"Bip_{tag} inp_{tag} 0 v = v(vcm) + ({drive}) / 2",
            f"Bin_{tag} inn_{tag} 0 v = v(vcm) - ({drive}) / 2"]


def ic_lines(state, tags, dropped, codes, vdd, over):
    """.ic of every node of the slices `tags` from the start state (the slice without
    mismatch, tag n): its nodes xn.* and *_n renamed for each tag, the supply and clock
    nodes once. Left out: the devices' internal nodes (no .ic reaches them), vcm (an
    ideal source that the inputs read), nodes under instances that this variant leaves
    out. Trim-bit nodes take the values of `codes` {tag: codes}, as their sources do,
    and the nodes of `over` {node: V} (each slice's own bias lines) its values."""
    bits = {}
    for tag in tags:
        for trim, port in TRIM_OF.items():
            for b, nm in zip(cal.code_bits(*codes[tag][trim]), ("_s", "0", "1", "2", "3", "4")):
                bits[f"{port}{nm}_{tag}"] = vdd if b else 0.0
    out = []
    for name, val in state.items():
        node = name[2:-1]
        if "#" in node or node == "vcm":
            continue
        if node.startswith("xn."):
            rel = node[2:]
            if any(rel.startswith(d + ".") for d in dropped):
                continue
            out += [f".ic v(x{tag}{rel})={over.get(f'x{tag}{rel}', val):.6g}" for tag in tags]
        elif node.endswith("_n"):
            for tag in tags:
                nd = node[:-2] + f"_{tag}"
                out.append(f".ic v({nd})={bits.get(nd, val):.6g}")
        else:
            out.append(f".ic v({node})={val:.6g}")
    return out


def read_start(path, analog):
    """Start state (last point) and its settling: the largest change over the last clock
    period of a node inside the drawn analog leaves (CTLE stages, trims, latches,
    converters; the devices' internal nodes left out; instance paths `analog`). Nodes
    between stacked devices of static gates, which only leakage sets, are not counted."""
    w = read_raw(path)
    t = w["time"]
    if t[-1] < T_START * (1 - 1e-9) or t[0] > T_START - PERIOD:
        raise spice.Unmeasured(f"{path.name}: start transient cut short")
    state, worst, where = {}, 0.0, None
    for n, v in w.items():
        if not n.startswith("v("):
            continue
        state[n] = float(v[-1])
        node = n[2:-1]
        if "#" in node or not any(node[2:].startswith(d + ".") for d in analog):
            continue
        ch = abs(float(v[-1]) - float(np.interp(t[-1] - PERIOD, t, v)))
        if ch > worst:
            worst, where = ch, node
    return state, worst, where


class Session:
    """One ngspice process in pipe mode on one deck: the bench sends commands, each batch
    ending in an echo of a marker, and reads ngspice's answer up to it. Everything that
    ngspice says goes to NAME.log; an error in it stops the bench."""
    MARK = "@@mismatch_done@@"

    def __init__(self, rd, name, deck):
        self.name, self.rd = name, rd
        self.logf = open(rd / f"{name}.log", "w")
        self.p = subprocess.Popen(["ngspice", "-p", deck.name], cwd=rd, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  bufsize=1)
        self.running = False

    def send(self, lines):
        try:
            self.p.stdin.write("\n".join(lines) + f"\necho {self.MARK}\n")
            self.p.stdin.flush()
        except BrokenPipeError as e:
            raise spice.SimError(f"{self.name}: ngspice has ended; log {self.rd / self.name}.log") from e

    def collect(self):
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                self.logf.write("".join(out))
                self.logf.flush()
                raise spice.SimError(f"{self.name}: ngspice ended (exit {self.p.poll()}); log "
                                     f"{self.rd / self.name}.log\n" + "".join(out[-15:]))
            if line.strip() == self.MARK:
                break
            out.append(line)
        text = "".join(out)
        self.logf.write(text)
        self.logf.flush()
        m = spice._ERR.search(text)
        if m:
            raise spice.SimError(f"{self.name}: ngspice says '{m.group(0).strip()}'; log "
                                 f"{self.rd / self.name}.log\n" + "".join(out[-15:]))
        return text

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.p.stdout.read()
        self.logf.write(rest)
        self.logf.close()
        self.p.wait()


_VAL = re.compile(r"^\s*(\S+)\[k\]\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class Bench:
    def __init__(self, rd, c):
        self.rd, self.c, self.cpu = rd, c, 0.0
        self.n = 0                   # decisions taken
        self.now = 0.0               # session time of the last change
        self.applied = {}            # tag -> codes as the sources hold them
        self.vin = {}                # tag -> V at the pads
        self.sessions = []
        self.bias = {}               # node -> V: each slice's supply cells (supply_op)

    def run(self, name, text):
        d = spice.write_deck(self.rd, name, text, self.c)
        figs, _, cpu = spice.run(self.rd, d)
        self.cpu += cpu
        return figs

    def vcm_levels(self):
        """rx_term's vcm with cal_en = 1 and = 0 (deck vcm_level)."""
        f = self.run("vcm_level", spice.deck_text("mismatch", "vcm_level"))
        try:
            return {True: f["vcm_cal_v"], False: f["vcm_mission_v"]}
        except KeyError as e:
            raise spice.Unmeasured(f"vcm_level: {e} not measured")

    def supply_levels(self, paths):
        """Each slice's drawn bias_gen, chargepump and cps_bleed alone at their operating
        point (deck supply_op, one a slice; the pump's err and ref at 1, vctrl at vdd/2): {node: V} for
        every node of theirs in the slices (x<tag>.<net>, x<tag>.<instance>.<node>)."""
        op, ports, params = paths["op"]
        vdd = self.c["vdd"]
        level = {"err": vdd, "errb": 0.0, "ref": vdd, "refb": 0.0, "vctrl": vdd / 2}
        if set(ports.values()) != set(level):
            raise spice.SimError(f"mismatch: the chargepump's ports {sorted(ports.values())} are "
                                 f"not {sorted(level)}")
        out = {}
        for tag in TAGS:     # one deck a slice: all 65 in one deck found no operating
            seed = SEED_OF_TAG[tag]   # point ('Timestep too small' at xn.nb_cp), each alone did
            defs, body = [], []
            head = f".subckt mm_op_s{seed} " + " ".join(list(ports) + ["vdd", "vss"])
            if params:
                head += " params: " + " ".join(f"{k}={v}" for k, v in params.items())
            lines = [" ".join([nm] + nd + [f"{cell}_s{seed}_{nm.lower()}"] +
                              [f"{k}={v}" for k, v in pr.items()]) for nm, nd, cell, pr in op]
            defs.append("\n".join([head] + lines + [f".ends mm_op_s{seed}"]))
            for net, pt in ports.items():
                body.append(f"Vop_{net}_{tag} {net}_{tag} 0 {level[pt]:.6f}")
            body.append(f"X{tag} " + " ".join(f"{net}_{tag}" for net in ports) + f" vdd 0 mm_op_s{seed}")
            raw = self.rd / f"supply_op_{tag}.raw"
            self.run(f"supply_op_{tag}", spice.deck_text(
                "mismatch", "supply_op", SLICES=paths["lock"][[tag in g for g in groups()].index(True)],
                DEFS="\n".join(defs), INSTANCES="\n".join(body), RAW=raw.name))
            w = read_raw(raw)
            raw.unlink()
            for n, v in w.items():
                node = n[2:-1] if n.startswith("v(") else ""
                if "#" not in node and node.startswith(f"x{tag}."):
                    out[node] = float(v[0])
        missing = [t for t in TAGS if not any(k.startswith(f"x{t}.") for k in out)]
        if missing:
            raise spice.Unmeasured(f"supply_op: no node read for {missing}")
        return out

    def hold_lines(self, tags, dropped):
        """Every node of each slice's bias_gen, chargepump and cps_bleed held at its
        supply_op level through 1 ohm (a B source, no extra node) for the first T_HOLD.
        With `uic` the devices' internal nodes start at 0 V, and the first step pulled
        the pump's stacks off their .ic (its down sink's drain sd from 0.29 to 0.02 V, its
        PMOS reference pb from 0.37 to 0.57-0.93 V), whence the stacks' capacitance took
        several ns back on their own currents."""
        out = [f"Vhold hold 0 pwl(0 1 {T_HOLD:.4e} 1 {T_HOLD + 5e-12:.4e} 0)"]
        for tag in tags:
            for k, (node, v) in enumerate(n for n in self.bias.items() if n[0].startswith(f"x{tag}.")):
                rel = node[len(f"x{tag}"):]
                if any(rel.startswith(d + ".") for d in dropped):
                    continue
                out.append(f"Bh{k}_{tag} {node} 0 i = v(hold) * (v({node}) - {v:.6g})")
        return out

    def start(self, paths, dropped):
        """Deck start: the slice without mismatch powered up from 0 V."""
        zero = {t: (0, 0) for t in cal.ORDER}
        body = slice_inst("n", zero, self.c["vdd"]) + input_lines("n", "0") 
        body = [l.replace("v(vcm)", "v(vcm) * v(vdd) / {vdd}") if l.startswith("Bi") else l
                for l in body]
        text = spice.deck_text("mismatch", "start", SLICES=paths["lock"][0], INSTANCES="\n".join(body),
                               VCM=f"{self.vcm[True]:.6f}", CLOCK=clock(), TSTEP=TSTEP, TMAX=TMAX,
                               TSTOP=f"{T_START:.6e}", TSAVE=f"{T_START - PERIOD - 10e-12:.6e}",
                               RAW="start.raw")
        self.run("start", text)
        raw = self.rd / "start.raw"
        state, worst, where = read_start(raw, dropped["analog"])
        raw.unlink()                                 # waveforms are not kept
        return state, worst, where

    # ---- calibration and flip points: two ngspice sessions in pipe mode
    def open_sessions(self, paths, dropped, state):
        c = self.c
        zero = {t: (0, 0) for t in cal.ORDER}
        t0 = os.times()
        decks = []
        for k, grp in enumerate(groups()):
            body, save = [], []
            for tag in grp:
                body += slice_inst(tag, zero, c["vdd"])
                body.append(f"Vin_{tag} din_{tag} 0 0")
                body += input_lines(tag, f"v(din_{tag})")
                save += [f"v(ev_{tag})", f"v(od_{tag})"]
                self.applied[tag] = dict(zero)
                self.vin[tag] = 0.0
            body += self.hold_lines(grp, dropped["cal"])
            ic = ic_lines(state, grp, dropped["cal"], {t: zero for t in grp}, c["vdd"], self.bias)
            text = spice.deck_text("mismatch", "offset_session", SLICES=paths["cal"][k],
                                   VCM=f"{self.vcm[True]:.6f}", CLOCK=clock(),
                                   INSTANCES="\n".join(body), IC="\n".join(ic),
                                   SAVE=".save " + " ".join(save))
            decks.append((spice.write_deck(self.rd, f"offset_session_{k}", text, c), grp))
        # every deck written before any session starts: outside signoff, write_deck
        # rewrites the leaf netlist that a starting session reads
        for deck, grp in decks:
            s = Session(self.rd, deck.stem, deck)
            s.tags = grp
            self.sessions.append(s)
        self.t0 = t0
        self.tstop = (SETTLE_FIRST + 2 * PERIOD * (6 * len(cal.ORDER) + 2 * (RES_STEPS + 1)) + 4 * PERIOD)

    def close_sessions(self):
        for s in self.sessions:
            s.close()
        t1 = os.times()
        self.cpu += (t1.children_user - self.t0.children_user) + (t1.children_system - self.t0.children_system)
        self.sessions = []

    def advance(self, t, cmds_of):
        """Run every session to time t (first accepted point after it); before that,
        send cmds_of(session). Returns {tag: (ev, od)} at that point."""
        for s in self.sessions:
            go = "resume" if s.running else f"tran {TSTEP} {self.tstop:.6e} 0 {TMAX} uic"
            s.running = True
            prints = [f"print time[k] " + " ".join(f"v(ev_{g})[k] v(od_{g})[k]" for g in s.tags[i:i + 8])
                      for i in range(0, len(s.tags), 8)]
            s.send(["delete all"] + cmds_of(s) + [f"stop when time > {t:.6e}", go,
                                                  "let k = length(time) - 1"] + prints)
        out = {}
        for s in self.sessions:
            text = s.collect()
            vals = {}
            for name, v in _VAL.findall(text):
                vals[name.lower()] = float(v)
            tt = vals.get("time")
            if tt is None or tt < t or tt > t + 20e-12:
                raise spice.Unmeasured(f"{s.name}: the transient did not stop just after "
                                       f"{t * 1e12:.1f} ps (time {tt})")
            for g in s.tags:
                try:
                    out[g] = (vals[f"v(ev_{g})"], vals[f"v(od_{g})"])
                except KeyError as e:
                    raise spice.Unmeasured(f"{s.name}: {e} not read at {t * 1e12:.1f} ps")
        return out

    def decide(self, name, latch, codes, vin, vcm, settle):
        """Apply codes {tag: codes}, vin {tag: V at the pads} and vcm; take the next
        decision of `latch` at least `settle` later in every slice. Returns {tag: 0/1}."""
        vdd = self.c["vdd"]
        alters = {}
        for s in self.sessions:
            cmds = []
            for tag in s.tags:
                for trim, port in TRIM_OF.items():
                    new, old = codes[tag][trim], self.applied[tag][trim]
                    if new != old:
                        for b, b0, nm in zip(cal.code_bits(*new), cal.code_bits(*old),
                                             ("_s", "0", "1", "2", "3", "4")):
                            if b != b0:
                                cmds.append(f"alter v{port}{nm}_{tag} dc={vdd if b else 0}")
                if vin.get(tag, 0.0) != self.vin[tag]:
                    cmds.append(f"alter vin_{tag} dc={vin.get(tag, 0.0):.6e}")
            if vcm is not None:
                cmds.append(f"alter vvcm dc={vcm:.6f}")
            alters[s.name] = cmds
        for tag in codes:
            self.applied[tag] = dict(codes[tag])
            self.vin[tag] = vin.get(tag, 0.0)
        ts = T_SAMPLE[latch]
        n = math.ceil((self.now + settle - ts) / PERIOD - 1e-9)
        t_read = ts + n * PERIOD + T_READ
        if t_read > self.tstop:
            raise spice.SimError(f"{name}: past the sessions' end ({self.tstop * 1e9:.2f} ns)")
        before = self.advance(t_read - T_CHECK, lambda s: alters[s.name])
        after = self.advance(t_read, lambda s: [])
        self.now = t_read
        k = 0 if latch == "even" else 1
        half, lvl = vdd / 2, 0.4 * vdd
        dec = {}
        for tag in codes:
            v0, v1 = before[tag][k], after[tag][k]
            if abs(v1 - half) < lvl or abs(v0 - half) < lvl or (v0 > half) != (v1 > half):
                raise spice.Unmeasured(f"{name}: slice {tag}'s {latch} bit is not a settled CMOS "
                                       f"level at {(t_read - T_CHECK) * 1e12:.1f} and "
                                       f"{t_read * 1e12:.1f} ps ({v0:.3f}, {v1:.3f} V)")
            dec[tag] = 1 if v1 > half else 0
        self.n += 1
        print(f"mismatch: {name}: {latch} read at {t_read * 1e12:.1f} ps", file=sys.stderr, flush=True)
        return dec

    # ---- lock point: one batch transient a session
    def lock_currents(self, paths, dropped, state, codes, phases, name):
        """Mean pump current of the slices `phases` {tag: [s, ...]} (the same count for
        every tag), the phases taken one after the other in one batch transient a session
        (decks NAME_K). Returns {tag: [A at each phase]}, > 0 while sourcing into vctrl."""
        c = self.c
        a = LOCK_AMP / 4
        npha = {len(v) for v in phases.values()}
        if len(npha) != 1:
            raise spice.SimError(f"{name}: the slices have different numbers of phases")
        npha = npha.pop()
        # windows: the first after LOCK_SETTLE, each later one LOCK_SWITCH after its switch
        win, t_sw = [], []
        for j in range(npha):
            w0 = LOCK_SETTLE if j == 0 else win[-1][1] + LOCK_SWITCH
            if j:
                t_sw.append(win[-1][1])
            win.append((w0, w0 + 2 * UI))
        edges = [0.0] + t_sw + [None]
        src = []
        for j in range(npha):          # gate of phase j: 1 from its switch to the next
            pts = ["0 1"] if j == 0 else ["0 0", f"{edges[j]:.5e} 0", f"{edges[j] + 5e-12:.5e} 1"]
            if edges[j + 1] is not None:
                pts += [f"{edges[j + 1]:.5e} 1", f"{edges[j + 1] + 5e-12:.5e} 0"]
            src.append(f"Vg{j} g{j} 0 pwl({' '.join(pts)})")
        tags = list(phases)
        k = math.ceil(len(tags) / SESSIONS)
        decks = []
        for g, grp in enumerate(tags[i:i + k] for i in range(0, len(tags), k)):
            body, save, meas, names = list(src) + self.hold_lines(grp, dropped["lock"]), [], [], []
            for tag in grp:
                mix = []
                for j, ph in enumerate(phases[tag]):
                    td = (ph - LOCK_EDGE / 2) % (2 * UI)      # first edge in the first period
                    body.append(f"Vd{j}_{tag} d{j}_{tag} 0 pulse({-a:.4e} {a:.4e} {td:.5e} "
                                f"{LOCK_EDGE:.3e} {LOCK_EDGE:.3e} {UI - LOCK_EDGE:.5e} {2 * UI:.5e})")
                    mix.append(f"v(g{j}) * v(d{j}_{tag})")
                body.append(f"Bdat_{tag} dat_{tag} 0 v = " + " + ".join(mix))
                body += slice_inst(tag, codes[tag], c["vdd"]) + input_lines(tag, f"2 * v(dat_{tag})")
                save.append(f"i(vct_{tag})")
                for j, (w0, w1) in enumerate(win):
                    meas.append(f"meas tran ip{j}_{tag} avg i(vct_{tag}) from={w0:.5e} to={w1:.5e}")
                    names.append(f"ip{j}_{tag}")
            meas += [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]
            ic = ic_lines(state, grp, dropped["lock"], codes, c["vdd"], self.bias)
            text = spice.deck_text("mismatch", "lock_point", SLICES=paths["all"],
                                   VCM=f"{self.vcm[False]:.6f}", CLOCK=clock(),
                                   INSTANCES="\n".join(body), IC="\n".join(ic),
                                   SAVE=".save " + " ".join(save), TSTEP=TSTEP, TMAX=TMAX,
                                   TSTOP=f"{win[-1][1]:.6e}", MEAS="\n".join(meas))
            decks.append((spice.write_deck(self.rd, f"{name}_{g}", text, c), grp))
        res, errs = {}, []

        def one(deck, grp):
            try:
                figs, _, _ = spice.run(self.rd, deck)
                res[deck.stem] = (figs, grp)
            except spice.SimError as e:
                errs.append(e)
        t0 = os.times()
        th = [threading.Thread(target=one, args=d) for d in decks]
        for x in th:
            x.start()
        for x in th:
            x.join()
        t1 = os.times()
        self.cpu += (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
        if errs:
            raise errs[0]
        cur = {}
        for dname, (figs, grp) in res.items():
            for tag in grp:
                try:
                    cur[tag] = [figs[f"ip{j}_{tag}"] for j in range(npha)]
                except KeyError as e:
                    raise spice.Unmeasured(f"{dname}: {e} not measured")
        return cur


def calibrate_all(step):
    """calibration.calibrate() once a seed, in lock step: step(requests {seed: (trim,
    codes)}) -> {seed: decision} takes one decision of all of them."""
    inbox = queue.Queue()
    answer = {s: queue.Queue() for s in SEEDS}

    def worker(s):
        def decide(trim, codes):
            inbox.put(("ask", s, (trim, codes)))
            return answer[s].get()
        try:
            inbox.put(("done", s, cal.calibrate(decide)))
        except BaseException as e:     # reported to the main thread, never swallowed
            inbox.put(("error", s, e))

    for s in SEEDS:
        threading.Thread(target=worker, args=(s,), daemon=True).start()
    active, result = set(SEEDS), {}
    while active:
        asks = {}
        for _ in range(len(active)):
            kind, s, val = inbox.get()
            if kind == "error":
                raise spice.SimError(f"calibration of seed {s} failed: {val}")
            if kind == "done":
                result[s] = val
                active.discard(s)
            else:
                asks[s] = val
        if asks:
            dec = step(asks)
            for s in asks:
                answer[s].put(dec[s])
    return result


def code_move(a, b):
    """Largest move of any trim between two code sets, in LSB."""
    return max(abs(cal.signed(*a[t]) - cal.signed(*b[t])) for t in cal.ORDER)


def bracket(points, tag):
    """The two neighbouring phases between which the current changes sign, or None.
    More than one sign change stops the bench: the bench takes the current as monotone
    inside its reach, and a second zero would make the lock point ambiguous."""
    p = sorted(points)
    found = [((x0, i0), (x1, i1)) for (x0, i0), (x1, i1) in zip(p, p[1:])
             if np.sign(i0) != np.sign(i1)]
    if len(found) > 1:
        raise spice.Unmeasured(f"lock point of {tag}: the pump current changes sign "
                               f"{len(found)} times over {p}")
    return found[0] if found else None


def root(b):
    (x0, i0), (x1, i1) = b
    return x0 - i0 * (x1 - x0) / (i1 - i0)


def lock_search(B, paths, dropped, state, codes, first, lo, hi, name):
    """Lock points of the slices `first` {tag: [its first pass's two phases]}, bracketed,
    never extrapolated, inside the reach lo..hi (s). A slice whose current keeps its sign
    over its phases so far gets two more in the next pass, LOCK_HALF either side of the
    zero of the line through its two points of smallest current; a zero beyond the reach
    sends the pass to the reach's edge and a point 2 LOCK_HALF inside it. A slice whose
    current keeps its sign at the reach's edge has no lock point inside it: its lock point
    is that edge (a bound) and it is listed in the second value returned. After
    LOCK_PASSES passes a slice still without a bracket stops the bench. Returns ({tag: s},
    {tag: edge} of the slices without one, passes run)."""
    pts = {t: [] for t in first}
    todo = {t: list(v) for t, v in first.items()}
    none = {}
    for p in range(LOCK_PASSES):
        cur = B.lock_currents(paths, dropped, state, codes, todo, f"{name}_{p}")
        for t, ph in todo.items():
            pts[t] += list(zip(ph, cur[t]))
            print(f"mismatch: {name} pass {p}: {t} " + " ".join(
                f"{x * 1e12:.2f} ps {i * 1e6:+.3f} uA" for x, i in zip(ph, cur[t])), file=sys.stderr)
        nxt = {}
        for t in todo:
            if bracket(pts[t], t) is not None:
                continue
            near = sorted(pts[t], key=lambda q: abs(q[1]))[:2]
            if near[0][1] == near[1][1]:
                raise spice.Unmeasured(f"lock point of {t}: flat pump current {sorted(pts[t])}")
            est = root(near)
            if lo < est < hi:
                nxt[t] = [max(lo, est - LOCK_HALF), min(hi, est + LOCK_HALF)]
                continue
            edge, inward = (lo, 1) if est <= lo else (hi, -1)
            if any(abs(x - edge) < 1e-15 for x, _ in pts[t]):
                none[t] = edge                  # measured at the edge, no sign change
                print(f"mismatch: {t} has no lock point inside the reach "
                      f"{lo * 1e12:.1f}..{hi * 1e12:.1f} ps", file=sys.stderr)
                continue
            nxt[t] = [edge, min(hi, max(lo, edge + inward * 2 * LOCK_HALF))]
        todo = nxt
        if not todo:
            break
    if todo:
        raise spice.Unmeasured(f"lock point not bracketed after {LOCK_PASSES} passes: "
                               + "; ".join(f"{t} {sorted(pts[t])}" for t in todo))
    lp = {t: (none[t] if t in none else root(bracket(pts[t], t))) for t in first}
    return lp, none, p + 1


def lock_points(B, paths, dropped, state, codes):
    """The slice without mismatch first, alone, from LOCK_PHASES inside LOCK_WINDOW; then
    the seeds, their first pass at LOCK_SPAN around its lock point (nearly its own
    phases, so that a seed near it is interpolated over the same curve), inside the reach
    (LOCK_REACH before and after it). A seed with no lock point inside the reach counts
    the distance to the reach's edge as its shift (a bound, 28 or 30 ps: the row fails)
    and is counted in lock_points_none. Returns ({tag: s}, {tag: edge}, passes of the
    seeds)."""
    nom, out, _ = lock_search(B, paths, dropped, state, codes, {"n": list(LOCK_PHASES)},
                              LOCK_WINDOW[0], LOCK_WINDOW[1], "lock_nominal")
    if out:
        raise spice.Unmeasured(f"the slice without mismatch has no lock point inside "
                               f"{LOCK_WINDOW[0] * 1e12:.0f}..{LOCK_WINDOW[1] * 1e12:.0f} ps")
    x = nom["n"]
    first = {f"s{s}": [x - LOCK_SPAN[0], x + LOCK_SPAN[1]] for s in SEEDS}
    lp, none, passes = lock_search(B, paths, dropped, state, codes, first,
                                   x - LOCK_REACH[0], x + LOCK_REACH[1], "lock_point")
    lp["n"] = x
    return lp, none, passes


# ------------------------------------------------------------------ bench
def mismatch(rd, c):
    B = Bench(rd, c)
    # delvtrand on the instance line moves the threshold (one device of each type)
    f = B.run("delvtrand_check", spice.deck_text("mismatch", "delvtrand_check", DVT="0.03"))
    for k in ("dvt_nmos_mv", "dvt_pmos_mv"):
        if k not in f or abs(abs(f[k]) - 30.0) > 1.5:
            raise spice.Unmeasured(f"delvtrand_check: {k} = {f.get(k)}: a delvtrand of 30 mV "
                                   "does not move the threshold by 30 mV")
        spice.fig(k, f[k])

    paths, dropped = build_netlists(rd, c)
    sigma, ndev = written_sigma(paths["all"])
    spice.fig("seeds", len(SEEDS), "{:d}")
    spice.fig("devices_drawn", ndev, "{:d}")
    spice.fig("sigma_1fin_mv", sigma * 1e3, "{:.3f}")

    B.bias = B.supply_levels(paths)
    lines = [n for n in B.bias if n.startswith("xn.") and n.count(".") == 1]   # bias lines
    spice.fig("bias_shift_max_mv", 1e3 * max(abs(B.bias[f"x{t}{n[2:]}"] - B.bias[n])
                                            for n in lines for t in TAGS))
    B.vcm = B.vcm_levels()
    spice.fig("vcm_cal_v", B.vcm[True], "{:.4f}")
    spice.fig("vcm_mission_v", B.vcm[False], "{:.4f}")
    state, settle, where = B.start(paths, dropped)
    spice.fig("start_settle_mv", settle * 1e3, "{:.4f}")
    print(f"mismatch: start: largest change over the last period at {where}", file=sys.stderr)
    if settle > START_SETTLE:
        raise spice.SimError(f"start: node {where} still moves {settle * 1e3:.3f} mV a period "
                             f"after {T_START * 1e9:.0f} ns (limit {START_SETTLE * 1e3:.1f} mV)")

    zero = {t: (0, 0) for t in cal.ORDER}
    B.open_sessions(paths, dropped, state)
    first = [True]

    def step(asks):
        codes = {t: dict(B.applied[t]) for t in TAGS}
        latch = {cal.LATCH_OF[tr] for tr, _ in asks.values()}
        if len(latch) != 1:
            raise spice.SimError(f"calibration out of step: {latch}")
        for s, (_, cd) in asks.items():
            codes[f"s{s}"] = dict(cd)
        move = max(code_move(codes[t], B.applied[t]) for t in TAGS)
        settle = SETTLE_FIRST if first[0] else SETTLE_LONG if move >= BIG_CODE else SETTLE_SHORT
        first[0] = False
        dec = B.decide(f"offset_decision_{B.n:02d}", latch.pop(), codes, {}, None, settle)
        return {s: dec[f"s{s}"] for s in asks}

    try:
        res = calibrate_all(step)
        spice.fig("calibration_steps", B.n, "{:d}")
        codes = {"n": dict(zero)}
        for s in SEEDS:
            codes[f"s{s}"] = dict(res[s][0])
        used = [m for s in SEEDS for (_, m) in res[s][0].values()]
        spice.fig("max_trim_code", max(used), "{:d}")
        spice.fig("codes_at_full_scale", sum(m == FULL_SCALE for m in used), "{:d}")

        # residual: each data latch's flip point at the pads, by bisection (cal_en = 0)
        flips, bound = {}, []
        vcm = B.vcm[False]
        for latch in ("even", "odd"):
            lo = {t: -RES_RANGE for t in TAGS}
            hi = {t: RES_RANGE for t in TAGS}
            for k in range(RES_STEPS):
                mid = {t: (lo[t] + hi[t]) / 2 for t in TAGS}
                big = (vcm is not None or max(abs(mid[t] - B.vin[t]) for t in TAGS) >= BIG_VIN
                       or max(code_move(codes[t], B.applied[t]) for t in TAGS) >= 1)
                dec = B.decide(f"offset_flip_{latch}_{k}", latch, codes, mid, vcm,
                               SETTLE_LONG if big else SETTLE_SHORT)
                vcm = None
                for t in TAGS:
                    if dec[t]:
                        hi[t] = mid[t]
                    else:
                        lo[t] = mid[t]
            for t in TAGS:
                flips[(t, latch)] = (lo[t] + hi[t]) / 2
                if lo[t] == -RES_RANGE or hi[t] == RES_RANGE:
                    bound.append((t, latch))
                    flips[(t, latch)] = -RES_RANGE if lo[t] == -RES_RANGE else RES_RANGE
    finally:
        B.close_sessions()
    print(f"mismatch: calibration and flip points done, ngspice cpu so far {B.cpu:.0f} s",
          file=sys.stderr, flush=True)
    for t, latch in bound:
        print(f"mismatch: {t} {latch}: no flip inside +-{RES_RANGE * 1e3:.0f} mV; its figure "
              "is that bound", file=sys.stderr)
    for s in SEEDS:
        t = f"s{s}"
        print(f"seed {s:2d}: " + " ".join(f"{k} s{cd[0]} m{cd[1]:2d}" for k, cd in codes[t].items())
              + f"  flip even {flips[(t, 'even')] * 1e3:+6.2f} mV odd {flips[(t, 'odd')] * 1e3:+6.2f} mV",
              file=sys.stderr)
    worst = max(abs(flips[(f"s{s}", l)]) for s in SEEDS for l in ("even", "odd"))
    spice.fig("flip_nominal_even_mv", flips[("n", "even")] * 1e3)
    spice.fig("flip_nominal_odd_mv", flips[("n", "odd")] * 1e3)
    spice.fig("flip_resolution_mv", 2 * RES_RANGE / 2 ** RES_STEPS * 1e3)
    spice.fig("flips_out_of_range", len(bound), "{:d}")
    spice.fig("offset_residual_mv", worst * 1e3)

    # lock point of the detector, per seed, trims at the calibrated codes
    lp, none, passes = lock_points(B, paths, dropped, state, codes)
    shift = np.array([lp[f"s{s}"] - lp["n"] for s in SEEDS])
    spice.fig("lock_nominal_ps", lp["n"] * 1e12)
    spice.fig("lock_offset_ps", np.max(np.abs(shift)) * 1e12)
    spice.fig("lock_offset_sigma_ps", np.std(shift, ddof=1) * 1e12)
    spice.fig("lock_shift_min_ps", np.min(shift) * 1e12)
    spice.fig("lock_shift_max_ps", np.max(shift) * 1e12)
    spice.fig("lock_points_none", len(none), "{:d}")
    spice.fig("lock_passes", passes, "{:d}")
    return B.cpu


if __name__ == "__main__":
    sys.exit(spice.bench_main("mismatch", mismatch))

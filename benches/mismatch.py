"""Bench `mismatch` of ara-lock: offsets after trim and the detector's lock point over 64
mismatch seeds, at the corner that signoff gives (Specification, Part 2: offset_residual,
offset_seeds, offset_sigma; design review L1, L3, R5, R7; the project's row lock_offset).

    python3 -m benches.mismatch

1. Mismatch. The circuit under test is rx_lane's path from the CTLE input to the charge
   pump: both ctle_stage, the three trim_dac (CTLE, L1, L2), the four cml_latch, both
   pd_xor and the demultiplexer's data converters (cml2cmos on even and odd; the clock's
   converter decides no bit and sets no lock point, so it is left out). Each of their
   transistors gets delvtrand drawn from a normal law, sigma = 30 mV / sqrt(nfin * nf),
   seed by seed (numpy's default_rng(seed), seeds 1 to 64, devices in netlist order). The
   pooled set of one-fin-scaled offsets is then scaled so that its sample standard
   deviation (ddof = 1) is 30.3 mV (design review R5), and those values are written.
   Signoff hands the leaf cells over once, so each seed gets its own copy of every leaf
   instance (renamed per seed and instance path) made from $SIGNOFF_NETLIST as given; the
   parents (ctle, pd) and the slice of rx_lane around them are copied from rx/ with the
   leaf names replaced, and rx_lane's own parameter values. Deck delvtrand_check shows on
   one device of each type that BSIM-CMG through OSDI takes delvtrand on the instance line
   and moves the threshold by that amount (+x lowers |Vt| by x).
2. Calibration replayed. Every seed has its own slice with its own trim sources; the 65
   slices (64 seeds and one without mismatch) run in decks of GROUP slices, since
   ngspice's operating point costs more than in proportion to a deck's size.
   model/calibration.py's calibrate() runs once a seed, in lock step: each of its 18
   decisions is one short transient of all seeds (deck offset_decision), the input
   isolated as rx_term holds it with cal_en = 1 (inp = inn = vcm, at the level that
   rx_term makes with cal_en = 1, deck vcm_level), ideal 4 GHz CML clock. The calibration's slices leave out the XOR and the pump
   (nothing of the decision passes through them). A decision is the deciding latch's
   first bit, read as the demultiplexer sees it (L1 through L3 and its converter for
   "ctle" and "even", L2 through L4 for "odd"), the bench being noiseless: the operating
   point is found with every latch held at its clocked state (.ic: tail gates at the
   levels that deck clock_levels measures with the clock running, the drain of the tail
   that is off, and a holding latch's outputs at a held 1), so the deciding latch tracks
   its input with no held bit; the clock's first edge makes it sample, and its converter's
   output is read 87.5 ps later. Then, with cal_en = 0, for each seed and data latch,
   the differential input at which that latch flips is found by bisection over a fixed
   count of steps, applied at the CTLE's input around rx_term's mission vcm, which
   equals the pads at DC (rx_term's series switches carry no DC current). offset_residual_mv: worst magnitude over
   latches and seeds; max_trim_code: the largest trim magnitude used (R7: none may be at
   full scale).
3. Lock point (design review L1). The slices with their XOR and charge pump, trims at
   the calibrated codes, 8 Gb/s alternating data (100 mVppd, 30 ps edges) at the CTLE
   input, each charge pump into its own ideal vctrl source at vdd/2 (deck lock_point;
   the pump is not drawn). The lock point is the data phase at which the pump's mean
   current over one data period is zero, interpolated per seed between two phases
   around the lock of the slice without mismatch. lock_offset_ps: worst shift from it.
The slices without XOR and pump (calibration) and with them (lock point) carry the same
drawn values, device by device.
"""
import os
import queue
import re
import sys
import threading

import numpy as np

from benches import spice
from model import calibration as cal

SEEDS = list(range(1, 65))            # Specification, Part 2: seeds 1 to 64, fixed
SIGMA_1FIN = 0.030                    # V: sigma of one fin (30 mV / sqrt(nfin nf))
POOLED_SIGMA = 0.0303                 # V: the pooled set is scaled to this (R5)
GROUP = 8                             # slices a deck
CUT = ("ctle_stage", "trim_dac", "cml_latch", "pd_xor", "cml2cmos")   # drawn leaves
SLICE_TYPES = ("bias_gen", "ctle", "pd", "trim_dac", "chargepump")    # taken from rx_lane
NOT_IN_CAL = ("pd_xor", "chargepump")  # left out of the calibration's slices
TRIMS = ("ctrim", "etrim", "otrim")   # rx_lane's trim ports: ctle, even (L1), odd (L2)
TRIM_OF = {"ctle": "ctrim", "even": "etrim", "odd": "otrim"}
FULL_SCALE = 2 ** cal.BITS - 1

TSTEP = "2p"                          # largest time step of the transients
T_READ = 100e-12                      # the deciding latch samples at 12.5 ps; its bit is
T_STOP = "0.105n"                     # read on the converter output at 100 ps, where it
T_SETTLED = 10e-12                    # must have held its level for 10 ps

RES_RANGE = 0.016                     # V: bisection range at the pads, +-
RES_STEPS = 5                         # 32 mV / 2^5 = 1 mV at the end; the middle is taken

LOCK_PHASES = (65e-12, 90e-12)        # s: data edge at the pads against the clock (the
LOCK_REFINE = 0                       # slice without mismatch locks near 77 ps at tt);
                                      # regula-falsi steps per seed after the two
LOCK_AMP = 0.100                      # V: peak-to-peak differential data at the pads
LOCK_EDGE = 30e-12                    # s: 0 to 100 % edge of the data
UI = 125e-12


# ------------------------------------------------------------------ netlist reading
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def num(tok):
    m = _NUM.match(tok.strip())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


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


def leaf_text():
    """The leaf cells as this run has them: $SIGNOFF_NETLIST under signoff, else rx/."""
    net = os.environ.get("SIGNOFF_NETLIST")
    if net:
        return open(net).read()
    return "".join((spice.ROOT / "rx" / f"{c}.sp").read_text() for c in spice.leaf_cells())


def slice_sub(subs):
    """The part of rx_lane that the bench draws and drives: its bias_gen, ctle, pd, latch
    trims and chargepump instances as rx_lane writes them (with rx_lane's parameter
    defaults), and the demultiplexer's converters on even and odd, with the demux's ports
    mapped onto rx_lane's nets. Ports: inp inn ckp ckn, the 18 trim bits, vctrl, ev, od
    (the converters' CMOS outputs), vdd, vss."""
    lane = subs["rx_lane"]
    body, pd_nodes = [], None
    for line in lane.body:
        if line[0] in "xX":
            _, nodes, cell, _ = split_instance(line)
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
    keep their names. drop: cells left out (their nets tied to vss by 1 Gohm).
    latch_nodes collects, per slice tag, the global node names of every cml_latch's
    q, qb, clock input ck and the two tail gates its clock inputs couple to (for .ic)."""

    def __init__(self, subs):
        self.subs = subs
        self.key = {}         # (seed, path, device) -> placeholder n
        self.fins = []        # nfin * nf of placeholder n
        self.seed_of = []
        self.defs = []
        self.latch_nodes = {}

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
                if cell == "cml_latch":
                    gk, gkb, tk, tkb = clock_gates(child)
                    self.latch_nodes.setdefault(tag, []).append(dict(
                        q=cnets["q"], qb=cnets["qb"], ck=cnets["ck"],
                        gck=f"{prefix}.{gk}", gckb=f"{prefix}.{gkb}",
                        tck=cnets.get(tk, f"{prefix}.{tk}"), tckb=cnets.get(tkb, f"{prefix}.{tkb}")))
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


def clock_gates(latch):
    """The internal nodes that cml_latch's ck and ckb couple to (capacitors from the
    clock ports onto the tail gates), and the drains of the two tails they drive: the
    bench holds them at their clocked levels while the operating point is found."""
    found = {}
    for line in latch.body:
        tok = line.split()
        if tok[0][0] in "cC" and len(tok) >= 4:
            a, b = tok[1].lower(), tok[2].lower()
            for port in ("ck", "ckb"):
                if port in (a, b):
                    other = b if a == port else a
                    if other not in latch.ports:
                        found.setdefault(port, []).append(other)
    if len(found.get("ck", [])) != 1 or len(found.get("ckb", [])) != 1:
        raise spice.SimError("mismatch: cml_latch's clock inputs do not each couple to one "
                             f"tail gate by a capacitor ({found}): the bench's start needs it")
    gates = (found["ck"][0], found["ckb"][0])
    tails = []
    for g in gates:
        drains = [l.split()[1].lower() for l in latch.body
                  if l[0] in "nN" and len(l.split()) > 3 and l.split()[2].lower() == g]
        if len(drains) != 1:
            raise spice.SimError(f"mismatch: cml_latch's tail gate {g} drives {len(drains)} "
                                 "devices: the bench's start needs one tail a gate")
        tails.append(drains[0])
    return gates + tuple(tails)


def groups():
    """The slices split into decks of at most GROUP (the operating point's cost grows
    faster than the number of slices in one deck)."""
    return [TAGS[i:i + GROUP] for i in range(0, len(TAGS), GROUP)]


def build_netlists(rd, c):
    """Write slices_VARIANT_gK.sp (variant cal: no XOR, no pump; lock: all) holding the
    copies of group K's slices. Returns ({variant: [path of group K]}, {variant: {tag:
    [latch nodes]}}); slices_lock_all.sp holds every drawn value (offset_sigma)."""
    leaves = parse_subckts(leaf_text())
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
    texts, nodes = {}, {}
    for variant, drop in (("lock", ()), ("cal", NOT_IN_CAL)):
        dr.latch_nodes = {}
        for tag in TAGS:
            dr.defs = []
            nets = {"@prefix": f"x{tag}"}
            nets.update(zip(sl.ports, slice_nodes(tag)))
            dr.copy(sl, ctx, "", SEED_OF_TAG[tag], drop, nets, tag)
            texts[(variant, tag)] = "\n".join(dr.defs)
        nodes[variant] = dict(dr.latch_nodes)
    fins = np.array(dr.fins)
    seed_of = np.array(dr.seed_of)
    z = np.empty(len(fins))
    for s in SEEDS:
        idx = np.nonzero(seed_of == s)[0]
        z[idx] = np.random.default_rng(s).standard_normal(len(idx))
    dvt = z * SIGMA_1FIN / np.sqrt(fins)
    dvt *= POOLED_SIGMA / np.std(dvt * np.sqrt(fins), ddof=1)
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
    return paths, nodes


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


def ic_lines(nodes, lv, ck_high):
    """.ic of every slice's latches for the operating point: each latch's tail gates (and
    the drain of the tail that is off, which DC alone leaves all but floating) at the
    levels of its clock phase (ck high at t = 0: latches clocked on ck track, those
    on ckb hold; the reverse if ck is low), and a holding latch's outputs at a held 1
    (the levels of deck clock_levels). So the operating point has one solution (no latch
    is bistable, no converter or XOR sits at its balance), the deciding latch starts
    tracking its input with no held bit, and the clock's first edge (0 to 25 ps) makes it
    sample. The other data latch, going from hold to track at that edge, kicks its held
    1 back onto the CTLE output alike in every decision, calibrating or measuring."""
    out = {}
    for tag in TAGS:
        lines = []
        for l in nodes[tag]:
            tracking = (l["ck"] == "ck") == ck_high
            g = lv["track"] if tracking else lv["hold"]
            line = f".ic v({l['gck']})={g[0]:.5f} v({l['gckb']})={g[1]:.5f}"
            # the tail whose gate is low: its drain is all but floating at DC
            if tracking:
                line += f" v({l['tckb']})={lv['tail_off'][0]:.5f}"
            else:
                line += f" v({l['tck']})={lv['tail_off'][1]:.5f}"
            if not tracking:
                hq, hqb = lv["held"]
                line += f" v({l['q']})={hq:.5f} v({l['qb']})={hqb:.5f}"
            lines.append(line)
        out[tag] = "\n".join(lines)
    return out


def clock(ck_high):
    """Ideal CML clock, each side between vdd and vdd - 0.3 V, 25 ps edges, first edge at
    0 to 25 ps (crossing at 12.5 ps): ck_high, ck starts high and falls (L1 samples first),
    else ck starts low and rises (L2 samples first)."""
    lo, hi = "{vdd-0.3}", "{vdd}"
    a, b = (hi, lo) if ck_high else (lo, hi)
    return (f"VCK ck 0 pulse({a} {b} 0 25p 25p 100p 250p)\n"
            f"VCKB ckb 0 pulse({b} {a} 0 25p 25p 100p 250p)")


class Bench:
    def __init__(self, rd, c):
        self.rd, self.c, self.cpu, self.n = rd, c, 0.0, 0
        self.unresolved = 0
        self.retries = 0

    def run(self, name, text):
        d = spice.write_deck(self.rd, name, text)
        figs, _, cpu = spice.run(self.rd, d)
        self.cpu += cpu
        return figs

    def levels(self, paths, nodes):
        """Clocked levels of the latches in the slice without mismatch (deck
        clock_levels): 3 ps before L1 samples, with ck high, the tail gates of a latch
        whose ck input is on ck (tracking) and of one whose ck input is on ckb (holding),
        and the holding latch's output common mode."""
        c = self.c
        lat = nodes["cal"]["n"]
        trk = [l for l in lat if l["ck"] == "ck"]
        hld = [l for l in lat if l["ck"] == "ckb"]
        if not trk or not hld:
            raise spice.SimError("mismatch: the pd's latches are not clocked on both phases")
        a, b = trk[0], hld[0]
        vecs = [a["gck"], a["gckb"], b["gck"], b["gckb"], b["q"], b["qb"], a["tckb"], b["tck"]]
        body = "\n".join(slice_inst("n", {t: (0, 0) for t in cal.ORDER}, c["vdd"]) +
                         ["Bip_n inp_n 0 v = v(vcm)", "Bin_n inn_n 0 v = v(vcm)"])
        meas = "\n".join(f"meas tran lv{k} find v({v}) at=884.5p" for k, v in enumerate(vecs))
        text = spice.deck_text("mismatch", "clock_levels", SLICES=paths["cal"][0],
                               INSTANCES=body, MEAS=meas)
        f = self.run("clock_levels", text)
        try:
            v = [f[f"lv{k}"] for k in range(len(vecs))]
        except KeyError as e:
            raise spice.Unmeasured(f"clock_levels: {e} not measured")
        return dict(track=(v[0], v[1]), hold=(v[2], v[3]), cm=(v[4] + v[5]) / 2,
                    held=(max(v[4], v[5]), min(v[4], v[5])), tail_off=(v[6], v[7]))

    def vcm_levels(self):
        """rx_term's vcm with cal_en = 1 and = 0 (deck vcm_level)."""
        f = self.run("vcm_level", spice.deck_text("mismatch", "vcm_level"))
        try:
            return {True: f["vcm_cal_v"], False: f["vcm_mission_v"]}
        except KeyError as e:
            raise spice.Unmeasured(f"vcm_level: {e} not measured")

    def solve(self, gname, deck, tags, build, **subs):
        """Run deck for the slices `tags` (build(tags) -> (instance lines, .ic lines)).
        If ngspice finds no operating point, each half runs on its own, down to a lone
        slice, which runs once more with ngspice's plain Newton start first (noopiter
        off): one slice that the solver finds hard must not stop the others. A lone
        slice's second failure stops the bench. Returns [(tags, figures, waveforms)]."""
        body, ic = build(tags)
        text = spice.deck_text("mismatch", deck, INSTANCES="\n".join(body), IC="\n".join(ic),
                               RAW=f"{gname}.raw", **subs)
        try:
            figs = self.run(gname, text)
        except spice.SimError as e:
            if "operating point" not in str(e) and "initial timepoint" not in str(e):
                raise
            self.retries += 1
            if len(tags) > 1:
                h = len(tags) // 2
                print(f"mismatch: {gname}: no operating point; its slices run in halves",
                      file=sys.stderr, flush=True)
                return (self.solve(gname + "a", deck, tags[:h], build, **subs) +
                        self.solve(gname + "b", deck, tags[h:], build, **subs))
            print(f"mismatch: {gname}: no operating point; once more without noopiter",
                  file=sys.stderr, flush=True)
            figs = self.run(gname, text.replace(" noopiter", ""))
        w = read_raw(self.rd / f"{gname}.raw")
        (self.rd / f"{gname}.raw").unlink()       # waveforms are not kept
        return [(tags, figs, w)]

    def decide(self, name, paths, ics, latch, codes, vin, cal_en):
        """One transient of every slice (a deck a group); the first bit of `latch`
        ('even' or 'odd') of each. ics {latch: {tag: .ic lines}}, codes {tag: codes},
        vin {tag: V at the pads}. Returns {tag: 0 or 1}."""
        c = self.c
        out = "ev" if latch == "even" else "od"
        half = c["vdd"] / 2

        def build(tags):
            body, ic = [], []
            for tag in tags:
                body += slice_inst(tag, codes[tag], c["vdd"])
                v = vin.get(tag, 0.0)
                body.append(f"Bip_{tag} inp_{tag} 0 v = v(vcm) + {v / 2:.6e}")
                body.append(f"Bin_{tag} inn_{tag} 0 v = v(vcm) - {v / 2:.6e}")
                ic.append(ics[latch][tag])
            return body, ic

        dec = {}
        for k, grp in enumerate(groups()):
            parts = self.solve(f"{name}_g{k}", "offset_decision", grp, build,
                               SLICES=paths["cal"][k], TSTEP=TSTEP, TSTOP=T_STOP,
                               CLOCK=clock(latch == "even"), VCM=f"{self.vcm[cal_en]:.6f}")
            for tags, _, w in parts:
                t = w.get("time")
                if t is None or t[-1] < T_READ * (1 - 1e-6):
                    raise spice.Unmeasured(f"{name}_g{k}: transient missing or cut short")
                for tag in tags:
                    col = w.get(f"v({out}_{tag})")
                    if col is None:
                        raise spice.Unmeasured(f"{name}_g{k}: no vector {out}_{tag}")
                    v, v0 = np.interp([T_READ, T_READ - T_SETTLED], t, col)
                    if abs(v - half) < 0.4 * c["vdd"] or (v > half) != (v0 > half):
                        self.unresolved += 1      # not settled at a CMOS level when read
                    dec[tag] = 1 if v > half else 0
        self.n += 1
        print(f"mismatch: {name} done, ngspice cpu so far {self.cpu:.0f} s", file=sys.stderr, flush=True)
        return dec

    def lock_currents(self, name, paths, ics, codes, phase):
        """Mean pump current of every slice (a deck a group) with alternating data whose
        edges sit at phase[tag] + n UI at the pads. Returns {tag: A}, > 0 while sourcing
        into vctrl."""

        def build(tags):
            body, ic = [], []
            for tag in tags:
                body += slice_inst(tag, codes[tag], self.c["vdd"])
                td = (phase[tag] - LOCK_EDGE / 2) % (2 * UI)   # first edge in the first period
                a = LOCK_AMP / 4
                body.append(f"Vdat_{tag} dat_{tag} 0 pulse({-a:.4e} {a:.4e} {td:.5e} "
                            f"{LOCK_EDGE:.3e} {LOCK_EDGE:.3e} {UI - LOCK_EDGE:.5e} {2 * UI:.5e})")
                body.append(f"Bip_{tag} inp_{tag} 0 v = v(vcm) + v(dat_{tag})")
                body.append(f"Bin_{tag} inn_{tag} 0 v = v(vcm) - v(dat_{tag})")
                ic.append(ics["even"][tag])
            return body, ic

        cur = {}
        for k, grp in enumerate(groups()):
            parts = self.solve(f"{name}_g{k}", "lock_point", grp, build, SLICES=paths["lock"][k],
                               TSTEP=TSTEP, CLOCK=clock(True), VCM=f"{self.vcm[False]:.6f}")
            for tags, figs, w in parts:
                t = w.get("time")
                t0, t1 = figs.get("avg_from"), figs.get("avg_to")
                if t is None or t0 is None or t1 is None or t[-1] < t1 * (1 - 1e-6):
                    raise spice.Unmeasured(f"{name}_g{k}: averaging window missing")
                sel = (t >= t0) & (t <= t1 * (1 + 1e-9))
                for tag in tags:
                    col = w.get(f"i(vct_{tag})", w.get(f"vct_{tag}#branch"))
                    if col is None:
                        raise spice.Unmeasured(f"{name}_g{k}: no current of vct_{tag}")
                    cur[tag] = float(np.trapezoid(col[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        print(f"mismatch: {name} done, ngspice cpu so far {self.cpu:.0f} s", file=sys.stderr, flush=True)
        return cur


def calibrate_all(step):
    """calibration.calibrate() once a seed, in lock step: step(requests {seed: (trim,
    codes)}) -> {seed: decision} runs one transient for all of them."""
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


def bracket(points):
    """The two points nearest the zero of the current, sign change first."""
    p = sorted(points)
    for (x0, i0), (x1, i1) in zip(p, p[1:]):
        if np.sign(i0) != np.sign(i1):
            return (x0, i0), (x1, i1)
    return None


def root(b):
    (x0, i0), (x1, i1) = b
    return x0 - i0 * (x1 - x0) / (i1 - i0)


# ------------------------------------------------------------------ bench
def mismatch(rd):
    c = spice.corner_params()
    B = Bench(rd, c)
    # delvtrand on the instance line moves the threshold (one device of each type)
    f = B.run("delvtrand_check", spice.deck_text("mismatch", "delvtrand_check", DVT="0.03"))
    for k in ("dvt_nmos_mv", "dvt_pmos_mv"):
        if k not in f or abs(abs(f[k]) - 30.0) > 1.5:
            raise spice.Unmeasured(f"delvtrand_check: {k} = {f.get(k)}: a delvtrand of 30 mV "
                                   "does not move the threshold by 30 mV")
        spice.fig(k, f[k])

    paths, nodes = build_netlists(rd, c)
    sigma, ndev = written_sigma(paths["all"])
    spice.fig("seeds", len(SEEDS), "{:d}")
    spice.fig("devices_drawn", ndev, "{:d}")
    spice.fig("sigma_1fin_mv", sigma * 1e3, "{:.3f}")

    B.vcm = B.vcm_levels()
    spice.fig("vcm_cal_v", B.vcm[True], "{:.4f}")
    spice.fig("vcm_mission_v", B.vcm[False], "{:.4f}")
    lv = B.levels(paths, nodes)
    ics = {"even": ic_lines(nodes["cal"], lv, True), "odd": ic_lines(nodes["cal"], lv, False)}
    zero = {t: (0, 0) for t in cal.ORDER}

    def step(asks):
        codes = {t: dict(zero) for t in TAGS}
        latch = {cal.LATCH_OF[tr] for tr, _ in asks.values()}
        if len(latch) != 1:
            raise spice.SimError(f"calibration out of step: {latch}")
        for s, (_, cd) in asks.items():
            codes[f"s{s}"] = cd
        dec = B.decide(f"offset_decision_{B.n:02d}", paths, ics, latch.pop(), codes, {}, True)
        return {s: dec[f"s{s}"] for s in asks}

    res = calibrate_all(step)
    spice.fig("calibration_steps", B.n, "{:d}")
    codes = {"n": dict(zero)}
    for s in SEEDS:
        codes[f"s{s}"] = res[s][0]
    used = [m for s in SEEDS for (_, m) in res[s][0].values()]
    spice.fig("max_trim_code", max(used), "{:d}")
    spice.fig("codes_at_full_scale", sum(m == FULL_SCALE for m in used), "{:d}")

    # residual: each data latch's flip point at the pads, by bisection
    flips, bound = {}, []
    for latch in ("even", "odd"):
        lo = {t: -RES_RANGE for t in TAGS}
        hi = {t: RES_RANGE for t in TAGS}
        for k in range(RES_STEPS):
            mid = {t: (lo[t] + hi[t]) / 2 for t in TAGS}
            dec = B.decide(f"offset_flip_{latch}_{k}", paths, ics, latch, codes, mid, False)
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
    ics_lock = {"even": ic_lines(nodes["lock"], lv, True)}
    pts = {t: [] for t in TAGS}
    for k, ph in enumerate(LOCK_PHASES):
        cur = B.lock_currents(f"lock_point_{k}", paths, ics_lock, codes, {t: ph for t in TAGS})
        for t in TAGS:
            pts[t].append((ph, cur[t]))
    for r in range(LOCK_REFINE):
        nxt = {}
        for t in TAGS:
            b = bracket(pts[t]) or tuple(sorted(pts[t], key=lambda p: abs(p[1]))[:2])
            nxt[t] = root(b)
        cur = B.lock_currents(f"lock_point_r{r}", paths, ics_lock, codes, nxt)
        for t in TAGS:
            pts[t].append((nxt[t], cur[t]))
    lp, extrapolated = {}, 0
    for t in TAGS:
        b = bracket(pts[t])
        if b is None:                 # outside the points: the line through the nearest two
            extrapolated += 1
            b = tuple(sorted(pts[t], key=lambda p: abs(p[1]))[:2])
            print(f"mismatch: lock point of {t} extrapolated from {sorted(pts[t])}", file=sys.stderr)
        if b[0][1] == b[1][1]:
            raise spice.Unmeasured(f"lock point of {t}: flat pump current {sorted(pts[t])}")
        lp[t] = root(b)
    shift = np.array([lp[f"s{s}"] - lp["n"] for s in SEEDS])
    spice.fig("lock_nominal_ps", lp["n"] * 1e12)
    spice.fig("lock_offset_ps", np.max(np.abs(shift)) * 1e12)
    spice.fig("lock_offset_sigma_ps", np.std(shift, ddof=1) * 1e12)
    spice.fig("lock_points_extrapolated", extrapolated, "{:d}")
    spice.fig("unresolved_reads", B.unresolved, "{:d}")
    spice.fig("op_retries", B.retries, "{:d}")
    return B.cpu


if __name__ == "__main__":
    sys.exit(spice.bench_main("mismatch", mismatch))

"""Testbench pieces shared by the cocotb tests of rx_logic: LaneDriver plays a lane into
tb_top's player a chunk of edges at a time and rewinds it to each change of rx_logic's
controls; Apb is the register bus master; History records every change of a few status
signals; watch_assertions fails a test on rx_sequencer's assertions; IdleLane and
set_far_end_idle make the far end idle (design review P5)."""
import copy
import math
import random

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from model import cdr

CHUNK = 256                 # as tb_top's CHUNK
EDGE_W = 64
REF_PERIOD_NS = 10.0        # ref_clk 100 MHz (Specification, Part 2)
UI_S = 1.0 / 8e9            # 8 Gb/s
WORD_EDGE_S = 8 * UI_S      # one clk_word edge (rising or falling) every 8 bits: 1 ns


def now_ns():
    from cocotb.simtime import get_sim_time
    return get_sim_time("ns")


def uint(handle, what=None):
    """A signal's value as an unsigned integer; an X or Z fails the test."""
    v = handle.value
    try:
        return v.to_unsigned() if hasattr(v, "to_unsigned") else int(v)
    except ValueError as e:
        raise AssertionError(f"{what or handle._name} is not a defined level: {v}") from e


# ---- rx_logic's controls, packed by tb_top as ctrl[25:0] ----
def decode_ctrl(v):
    return dict(
        band=(v >> 21) & 31,
        trims={"ctle": ((v >> 20) & 1, (v >> 15) & 31),
               "odd": ((v >> 14) & 1, (v >> 9) & 31),
               "even": ((v >> 8) & 1, (v >> 3) & 31)},
        cal_en=bool((v >> 2) & 1),
        cps_en=bool((v >> 1) & 1),
        lf_hold=bool(v & 1),
    )


def read_ctrl(dut):
    return decode_ctrl(uint(dut.ctrl, "rx_logic's controls"))


def bits_to_int(bits8):
    """bits8 as the model gives it (an int, or 8 bits with d[0] first) -> d[7:0]."""
    if isinstance(bits8, int):
        return bits8 & 0xFF
    v = 0
    for i, b in enumerate(bits8):
        v |= (int(b) & 1) << i
    return v


_ACTIVE = []                # drivers and monitors of the run in progress


def keep_task(task):
    """A monitor of the run in progress: it ends when the next run starts."""
    _ACTIVE.append(task)
    return task


class BitSource:
    """A lane stand-in for the data-path tests: clk_word edges every `period_s` (one edge
    each 8 bits), carrying the next 8 bits of `bits` (a callable n -> bit n of the stream)."""

    def __init__(self, bits, period_s=WORD_EDGE_S):
        self.bits = bits
        self.period_s = period_s
        self.n = 0

    def set_controls(self, **kw):
        pass

    def __deepcopy__(self, memo):
        """The driver's rewind copy: only the position; `bits` is a pure function of n."""
        c = BitSource(self.bits, self.period_s)
        c.n = self.n
        return c

    def next_edge(self):
        v = 0
        for i in range(8):
            v |= (self.bits(self.n + i) & 1) << i
        self.n += 8
        return self.period_s, v, 0


class LaneDriver:
    """Plays lane edges into tb_top and keeps the lane on rx_logic's controls.

    The lane is asked for edges only here. Its controls are rx_logic's as they were at the
    edge before (the contract's per-edge rule), exactly: the player stops at the first
    edge where the controls differ from those the chunk was made with, and the lane is
    rewound to its copy from the chunk's start and stepped again to that edge.
    """

    def __init__(self, dut, lane, inject=None, probe=None):
        self.dut = dut
        self.lane = lane
        self.inject = inject        # inject(edge_index, d) -> d: error injection, deterministic
        self.probe = probe          # probe(edge_index, lane) after each edge: records
        self.t_s = 0.0              # model time of the last edge played, in s
        self.t_fs = 0               # the same, rounded, in fs
        self.edges = 0              # edges made: those played and the rest of the chunk in flight
        self.ctrl = None
        self.size = 32              # next chunk's size: grows while no control changes
        self.hold = False           # True: clk_word stops after the current chunk
        self.on_ctrl = []           # callbacks f(old, new, driver) at each control change
        self.last_edge_ns = 0.0
        self.ctrl_changes = 0
        self.held = Event()         # set while the clock is held (no chunk in flight)
        self.origin_ns = 0.0        # simulated time of the lane's time 0, stops included
        self._soon = []             # changes of the lane made at the next chunk boundary
        self._task = None

    def model_s(self, sim_ns):
        """The lane's time at a simulated time."""
        return (sim_ns - self.origin_ns) * 1e-9

    def played(self):
        """Edges played so far (the index of the next edge to play)."""
        return int(self.dut.edges_done.value) + int(self.dut.pos.value) - self._base

    def start(self):
        self._base = int(self.dut.edges_done.value)
        self.origin_ns = now_ns()
        self.ctrl = read_ctrl(self.dut)
        self._apply(self.ctrl)
        self._task = cocotb.start_soon(self._run())
        _ACTIVE.append(self._task)
        return self

    def stop_clock(self):
        self.hold = True

    def restart_clock(self):
        self.hold = False

    def call_soon(self, fn):
        """fn(lane) at the next chunk boundary, where the lane's state is the one played
        (a change made to the lane mid-chunk would be lost by a rewind)."""
        self._soon.append(fn)

    def _apply(self, c):
        self.lane.set_controls(band=c["band"], cps_en=c["cps_en"], lf_hold=c["lf_hold"],
                               cal_en=c["cal_en"], trims=c["trims"])

    def _edge(self):
        dt, bits8, ck = self.lane.next_edge()
        if not (dt > 0):
            raise AssertionError(f"the lane gave a non-positive edge interval {dt}")
        d = bits_to_int(bits8)
        if self.inject is not None:
            d = self.inject(self.edges, d) & 0xFF
        if self.probe is not None:
            self.probe(self.edges, self.lane)
        self.t_s += dt
        f = round(self.t_s * 1e15)
        dfs = f - self.t_fs
        self.t_fs = f
        self.edges += 1
        return dfs, d, int(bool(ck))

    async def _run(self):
        dut = self.dut
        while True:
            if self.hold:
                self.held.set()
                while self.hold:
                    await Timer(REF_PERIOD_NS, "ns")
                self.held.clear()
                self.origin_ns += now_ns() - self.last_edge_ns      # the stop's length
            while self._soon:
                self._soon.pop(0)(self.lane)
            snap = (copy.deepcopy(self.lane), self.t_s, self.t_fs, self.edges)
            n = self.size
            words = []
            for _ in range(n):
                dfs, d, ck = self._edge()
                if dfs >= 1 << 40:
                    raise AssertionError("an edge interval over 1.1 ms: the lane stopped")
                words.append(dfs | (d << 40) | (ck << 48))
            dut.chunk.value = int.from_bytes(b"".join(w.to_bytes(8, "little") for w in words),
                                             "little")
            dut.n_edges.value = n
            before = int(dut.edges_done.value)
            dut.req.value = 1 - uint(dut.req)
            await dut.ack.value_change
            k = int(dut.edges_done.value) - before
            self.last_edge_ns = now_ns()
            if uint(dut.stopped):
                self.lane, self.t_s, self.t_fs, self.edges = snap
                for _ in range(k):
                    self._edge()
                new = decode_ctrl(uint(dut.ctrl_seen, "rx_logic's controls"))
                old, self.ctrl = self.ctrl, new
                self._apply(new)
                self.ctrl_changes += 1
                for cb in self.on_ctrl:
                    cb(old, new, self)
                self.size = max(16, min(CHUNK, 2 * k))
            else:
                if k != n:
                    raise AssertionError(f"the player played {k} of {n} edges")
                self.size = min(CHUNK, 2 * self.size)


class Apb:
    """APB-style master on ref_clk: inputs change on the falling edge, and the access
    completes at the rising edge where penable and pready are both high."""

    def __init__(self, dut, max_wait=64):
        self.dut = dut
        self.max_wait = max_wait

    async def _xfer(self, addr, write, data=0):
        d = self.dut
        await FallingEdge(d.ref_clk)
        d.psel.value = 1
        d.penable.value = 0
        d.pwrite.value = 1 if write else 0
        d.paddr.value = addr
        d.pwdata.value = data if write else 0
        await FallingEdge(d.ref_clk)
        d.penable.value = 1
        for _ in range(self.max_wait):
            await RisingEdge(d.ref_clk)
            if uint(d.pready, "pready"):
                rdata = None if write else uint(d.prdata, "prdata")
                err = uint(d.pslverr, "pslverr")
                break
        else:
            raise AssertionError(f"APB access to 0x{addr:02x}: no pready in {self.max_wait} cycles")
        await FallingEdge(d.ref_clk)
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        return rdata, err

    async def write(self, addr, data):
        _, err = await self._xfer(addr, True, data)
        if err:
            raise AssertionError(f"APB write to 0x{addr:02x}: pslverr")

    async def read(self, addr):
        v, err = await self._xfer(addr, False)
        if err:
            raise AssertionError(f"APB read of 0x{addr:02x}: pslverr")
        return v

    async def access(self, addr, write, data=0):
        """One access returning (read data or None, pslverr)."""
        return await self._xfer(addr, write, data)


class History:
    """Every change of a few status signals, with its time in ns."""

    def __init__(self, dut, names=("state", "locked", "clk_dead", "cps_en", "fail_code",
                                   "lf_hold", "cal_en", "band")):
        self.dut = dut
        self.log = {n: [] for n in names}
        self.tasks = [cocotb.start_soon(self._watch(n)) for n in names]
        _ACTIVE.extend(self.tasks)

    async def _watch(self, name):
        h = getattr(self.dut, name)
        self.log[name].append((now_ns(), self._val(h)))
        while True:
            await h.value_change
            self.log[name].append((now_ns(), self._val(h)))

    @staticmethod
    def _val(h):
        v = h.value
        try:
            return v.to_unsigned() if hasattr(v, "to_unsigned") else int(v)
        except ValueError:
            return None

    def changes(self, name, since=0.0):
        return [(t, v) for t, v in self.log[name] if t >= since]

    def value_at(self, name, t):
        v = None
        for tt, vv in self.log[name]:
            if tt > t:
                break
            v = vv
        return v


def test_rng(name, seed=1):
    """The random source of one test: fixed, from its name and a seed."""
    return random.Random(f"ara-lock:{name}:{seed}")


def set_data_ppm(drv, ppm):
    """Step the far end's rate to `ppm` against 8 Gb/s at the next chunk boundary, with
    no jump of the data's phase: the bits already timed keep their times, and the next
    ones follow at the new unit interval. (cdr.Lane states its data edges as
    t0 + k ui_d; t0 moves so that the edge of the current bit stays where it is.)"""
    from model import cdr

    def step(lane):
        new = cdr.UI / (1 + ppm * 1e-6)
        lane.t0 += (lane._k + 1) * (lane.ui_d - new)
        lane.ui_d = new
    drv.call_soon(step)


class IdleLane(cdr.Lane):
    """cdr.Lane whose far end can go idle (design review P5). A stand-in in the test bench
    until model/cdr.py models the idle input from a transistor run: while idle, no data
    edge comes, so the latches give the last bit (they resolve on their offsets, a constant
    here), and the detector nets idle_i (P5: about Icp, so Icp here) into vctrl, which runs
    to the pump window's top unless lf_hold parks it."""

    idle = False
    idle_i = 0.0

    def _integrate(self, i, dt):
        super()._integrate(i + (self.idle_i if self.idle else 0.0), dt)


def set_far_end_idle(drv, idle):
    """The far end of an IdleLane goes idle (idle=True) or sends again at the next chunk
    boundary. Its data resumes at a phase drawn from the lane's own seeded source, the bits
    on from where the LFSR stopped."""
    def step(lane):
        if idle:
            lane.idle, lane.idle_i = True, lane.params.icp
            lane.e_next = math.inf            # no data edge while idle
        else:
            lane.idle = False
            # edge k + 1 comes within a UI from now, and the grid t0 + k ui_d follows it
            lane.t0 = lane.t + lane.rng.uniform(0.1, 0.9) * lane.ui_d - (lane._k + 1) * lane.ui_d
            lane.e_next = lane._edge(lane._k + 1)
    drv.call_soon(step)


class EdgeLog:
    """A probe for LaneDriver: at each edge, the model's time, the ring's own quarter-period
    count (cdr.Lane.m, selector swaps aside) and the cksel presented with the edge.

    mean_f: the ring's mean frequency between two edges. The instantaneous f_ring()
    carries the loop filter's proportional ripple (R x the pump's current), so it is no
    measure of the mean.
    cksel_changes: changes of cksel between the rising edges of clk_word in a span, as
    rx_logic's synchroniser samples it (each test's first edge is a rising one)."""

    def __init__(self, keep=16384):
        self.keep = keep
        self.at = {}

    def __call__(self, edge, lane):
        self.at[edge] = (lane.t, lane.m, lane.cksel)
        self.at.pop(edge - self.keep, None)

    def mean_f(self, e0, e1):
        (t0, m0, _), (t1, m1, _) = self.at[e0], self.at[e1]
        return (m1 - m0) / 4 / (t1 - t0)

    def edge_at(self, t_s):
        """The last edge at or before model time t_s."""
        return max(e for e, v in self.at.items() if v[0] <= t_s)

    def cksel_changes(self, e0, e1):
        rising = [self.at[e][2] for e in range(e0 + (e0 & 1), e1 + 1, 2)]
        return sum(a != b for a, b in zip(rising, rising[1:]))


def probes(*ps):
    """One LaneDriver probe that calls each of ps in turn."""
    def call(edge, lane):
        for p in ps:
            p(edge, lane)
    return call


class TrainingTrace:
    """A probe for LaneDriver that keeps a decimated training trace for the datasheet's
    plot: at every `every`-th edge of the first `edges`, the model's time, vctrl, cksel
    and cksel's toggle count so far. An edge made again after a rewind overwrites its row,
    so the rows are the edges as played. write_csv adds rx_logic's state, band and locked
    (a History) at each row's time. It only reads the lane: no test's result changes."""

    COLUMNS = ("t_us", "state", "band", "locked", "vctrl_v", "cksel", "cksel_toggles")

    def __init__(self, every=8, edges=24000):
        self.every = every
        self.edges = edges
        self.at = {}

    def __call__(self, edge, lane):
        if edge < self.edges and edge % self.every == 0:
            self.at[edge] = (lane.t, lane.vctrl, lane.cksel, lane.cksel_toggles)

    def write_csv(self, path, drv, hist, note=""):
        """Rows against time from reset release (us); the lane's time is taken as the
        simulator's from the driver's origin (no clock stop in the traced run)."""
        lines = [f"# {note}" if note else "# training trace", ",".join(self.COLUMNS)]
        for e in sorted(self.at):
            t, vc, ck, tog = self.at[e]
            t_ns = drv.origin_ns + t * 1e9
            if t_ns > now_ns():
                break                           # made ahead of the player: not played yet
            vals = [hist.value_at(n, t_ns) for n in ("state", "band", "locked")]
            lines.append(f"{(t_ns - drv.release_ns) / 1000:.4f},"
                         + ",".join("" if v is None else str(v) for v in vals)
                         + f",{vc:.5f},{ck},{tog}")
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
        return len(lines) - 2


async def watch_assertions(dut):
    """rx_sequencer's invariants are simulation-only assertions that count their failures
    in assertion_failures: any new failure fails the test in progress."""
    h = dut.dut.u_seq.assertion_failures
    base = uint(h, "rx_sequencer's assertion count")
    while True:
        await h.value_change
        n = uint(h, "rx_sequencer's assertion count")
        if n != base:
            raise AssertionError(f"rx_sequencer: {n - base} assertion failure(s) at {now_ns():.1f} ns;"
                                 " see the simulator's log")


async def start_bench(dut, lane, name, seed=1, vcm_ok=True, inject=None, reset_ns=200.0,
                      hold=False, probe=None):
    """Common start of a test: a reset of the whole bench (previous tests' players idle),
    ref_clk at a phase drawn from the test's seed, the lane started (its clock held from
    the start with hold=True), reset released. Returns (driver, history, apb, rng)."""
    rng = test_rng(name, seed)
    while _ACTIVE:                          # the previous run's driver and monitors end
        _ACTIVE.pop().cancel()
    keep_task(cocotb.start_soon(watch_assertions(dut)))
    dut.rst_n.value = 0
    dut.ref_run.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.wrec_en.value = 0
    dut.vcm_ok.value = 1 if vcm_ok else 0
    await Timer(20, "ns")
    # a player left running by the test before finishes its chunk (<= 256 edges of ~1 ns)
    for _ in range(2000):
        if not uint(dut.busy):
            break
        await Timer(1, "ns")
    else:
        raise AssertionError("the player did not go idle")
    dut.clk_word.value = 0                  # each test's first edge is a rising one
    phase_fs = rng.randrange(0, 10_000_000)          # ref_clk phase: 0 to 10 ns
    dut.ref_phase_fs.value = phase_fs
    await Timer(1, "ns")
    dut.ref_run.value = 1
    await Timer(1, "ns")
    drv = LaneDriver(dut, lane, inject=inject, probe=probe)
    drv.hold = hold
    drv.start()
    hist = History(dut)
    await Timer(reset_ns, "ns")
    dut.rst_n.value = 1
    drv.release_ns = now_ns()
    # the ref domain's reset is released through two flops: the bus is used after them
    # (rx_regs answers pready during those periods, but a write there is not kept)
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
    dut._log.info("%s: ref_clk phase %.3f ns, reset released at %.1f ns", name, phase_fs * 1e-6,
                  now_ns())
    return drv, hist, Apb(dut), rng

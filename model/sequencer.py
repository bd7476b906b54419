"""The sequencer of ara-lock as the model sees it: rx_sequencer's states, constants and steps.

Driven in time order by ref_tick(cksel) and word_edge(bits8); controls() gives the lane's
controls. Its counts have no synchroniser delay, so they can differ from the logic's by one.
"""
from model import calibration

# rx_logic's 4-bit state; FAIL holds its code (1 vcm, 2 acquire, 3 track)
RESET, CAL_CTLE, CAL_ODD, CAL_EVEN, BAND, ACQUIRE, TRACK, FAIL = range(8)
STATE_NAMES = ("RESET", "CAL_CTLE", "CAL_ODD", "CAL_EVEN", "BAND", "ACQUIRE", "TRACK", "FAIL")
CAL_STATES = {CAL_CTLE: "ctle", CAL_ODD: "odd", CAL_EVEN: "even"}

REF_PERIOD = 10e-9          # ref_clk, 100 MHz
RESET_REF = 16
VCM_WAIT_REF = 1024
SETTLE_WORDS = 16           # words after a trim code change before the vote counts
VOTE_WORDS = calibration.WORDS_PER_VOTE      # 64 words, 512 bits of the latch
BAND_START = 0b10000
SETTLE_REF = 4              # periods after a band change before its count
BAND_REF = 64               # 64 x 10 ns x 500 MHz = 320
BAND_TARGET = 320
LOCK_REF = 128              # 640 at lock
LOCK_TARGET = 640
LOCK_TOL = 2
MON_REF = 1024              # 5120 at lock
MON_TARGET = 5120
MON_TOL = 6
ACQ_TIMEOUT = 2048
MAX_RETRIES = 3

# which bits of d[7:0] each latch gives (contract: d[0], d[2], d[4], d[6] are L2's)
LATCH_BITS = {"odd": (0, 2, 4, 6), "even": (1, 3, 5, 7)}


class Sequencer:
    """rx_sequencer's steps; see the module's text. `log` records (time_s, state) at each
    change of state when the driver passes times to ref_tick."""

    def __init__(self, vcm_ok=True):
        self.vcm_ok = vcm_ok
        self.state = RESET
        self.fail_code = 0
        self.retries = 0
        self.locked = False
        self.band = BAND_START
        self.trims = {n: (0, 0) for n in calibration.ORDER}
        self.cal_en, self.cps_en, self.lf_hold = True, False, True
        self.ticks = 0               # ref periods in the current phase
        self.wait = 0                # RESET: periods waited for vcm_ok
        self.count = 0               # clk_word cycles in the current window
        self.counting = False
        self.last_count = None       # (count, target) of the last finished window
        self.freq = 0                # register FREQ: the last count
        self.cksel_seen = None
        self.cksel_moved = False
        self.good_windows = 0
        self.misses = 0
        self.acq_ticks = 0
        self.log = []
        self.t = 0.0
        # calibration
        self._cal_trim = None
        self._cal_step = 0           # 0: sign decision; 1..5: magnitude bits b4..b0
        self._cal_d0 = 0
        self._cal_edges = 0          # clk_word edges since the code changed
        self._cal_ones = 0
        self.cal_trace = []          # (trim, s, m, decision), as calibration.calibrate gives
        # band search
        self._band_plan = []         # steps still to count: ("sar", k) or ("nb", code)
        self._band_lo = 0
        self._band_counts = {}
        self._band_phase = None      # "settle" or "count"

    # ------------------------------------------------------------ outputs
    def controls(self):
        return dict(band=self.band, cps_en=self.cps_en, lf_hold=self.lf_hold,
                    cal_en=self.cal_en, trims=dict(self.trims))

    def _goto(self, state):
        if self.cps_en and state != ACQUIRE:
            self.cps_en = False                  # cps_en falls on every exit from ACQUIRE
        self.state = state
        self.ticks = 0
        self.log.append((self.t, state))
        if state in CAL_STATES:
            self.cal_en, self.lf_hold, self.cps_en = True, True, False
            self._cal_trim = CAL_STATES[state]
            self._cal_step = 0
            self._set_trim((0, 0))
        elif state == BAND:
            self.cal_en, self.lf_hold, self.cps_en, self.locked = False, True, False, False
        elif state == ACQUIRE:
            self.lf_hold, self.cps_en = False, True
            self.acq_ticks = 0
            self.good_windows = 0
            self._start_window()
        elif state == TRACK:
            self.cps_en, self.lf_hold, self.locked = False, False, True
            self.misses = 0
            self._start_window()
        elif state == FAIL:
            self.cps_en, self.lf_hold, self.cal_en, self.locked = False, True, False, False

    def _fail(self, code):
        self.fail_code = code
        self._goto(FAIL)

    def _retry(self, code):
        """code: FAIL's code once the retries are used (2 from ACQUIRE, 3 from TRACK).
        An ACQUIRE time-out retries on the neighbouring band, below if the last count was
        above its target; a loss in TRACK on the band it was locked on (design review P5).
        Either counts in retries; a good monitor window clears them."""
        if self.retries >= MAX_RETRIES:
            self._fail(code)
            return
        self.retries += 1
        if self.state != TRACK:
            above = self.last_count is not None and self.last_count[0] > self.last_count[1]
            self.band = max(0, self.band - 1) if above else min(31, self.band + 1)
        self._band_plan = [("once", self.band)]
        self._goto(BAND)
        self._band_phase = "settle"

    # ------------------------------------------------------------ events
    def ref_tick(self, cksel=0, t=None, clk_alive=True):
        """One rising edge of ref_clk."""
        if t is not None:
            self.t = t
        if not clk_alive:
            # rx_clk_alive: a dead word clock holds RESET (band 10000, lf_hold 1)
            if self.state != RESET or self.ticks:
                self.__init__(self.vcm_ok)
            return
        # cksel as the two-flop synchroniser gives it: any change between ticks is seen
        if self.cksel_seen is not None and cksel != self.cksel_seen:
            self.cksel_moved = True
        self.cksel_seen = cksel
        st = self.state
        if st == RESET:
            self.ticks += 1
            if self.ticks >= RESET_REF:
                if self.vcm_ok:
                    self._goto(CAL_CTLE)
                else:
                    self.wait += 1
                    if self.wait >= VCM_WAIT_REF:
                        self._fail(1)
        elif st in CAL_STATES and not self.vcm_ok:
            # vcm_ok low in calibration: its decisions are void; RESET again
            self._goto(RESET)
            self.wait = 0
            self.band = BAND_START
            self.trims = {n: (0, 0) for n in calibration.ORDER}
            self.cal_en, self.lf_hold, self.cps_en = True, True, False
        elif st == BAND:
            self._band_tick()
        elif st == ACQUIRE:
            self.acq_ticks += 1
            self.ticks += 1
            if self.ticks >= LOCK_REF:
                c = self.count
                self._end_window(c, LOCK_TARGET)
                good = abs(c - LOCK_TARGET) <= LOCK_TOL and not self.cksel_moved
                self.good_windows = self.good_windows + 1 if good else 0
                if self.good_windows >= 2:
                    self._goto(TRACK)
                    return
                self._start_window()
            if self.acq_ticks >= ACQ_TIMEOUT:
                self._retry(2)
        elif st == TRACK:
            self.ticks += 1
            if self.ticks >= MON_REF:
                c = self.count
                self._end_window(c, MON_TARGET)
                if abs(c - MON_TARGET) <= MON_TOL:
                    self.misses = 0
                    self.retries = 0
                else:
                    self.misses += 1
                if self.misses >= 2:
                    self._retry(3)
                    return
                self._start_window()

    def word_edge(self, bits8, rising):
        """One clk_word edge carrying d[7:0]; `rising` marks the edges that are counted."""
        if self.counting and rising:
            self.count += 1
        if self.state in CAL_STATES:
            self._cal_edge(bits8)

    # ------------------------------------------------------------ windows
    def _start_window(self):
        self.ticks = 0
        self.count = 0
        self.counting = True
        self.cksel_moved = False

    def _end_window(self, count, target):
        self.counting = False
        self.last_count = (count, target)
        self.freq = count

    # ------------------------------------------------------------ calibration
    def _set_trim(self, code):
        self.trims[self._cal_trim] = code
        self._cal_edges = 0
        self._cal_ones = 0

    def _cal_edge(self, bits8):
        self._cal_edges += 1
        n_settle = 2 * SETTLE_WORDS
        if self._cal_edges <= n_settle:
            return
        latch = calibration.LATCH_OF[self._cal_trim]
        self._cal_ones += sum((bits8 >> i) & 1 for i in LATCH_BITS[latch])
        if self._cal_edges < n_settle + 2 * VOTE_WORDS:
            return
        d = calibration.vote(self._cal_ones)
        name = self._cal_trim
        s, m = self.trims[name]
        self.cal_trace.append((name, s, m, d))
        steps = calibration.sar_steps()
        if self._cal_step == 0:
            self._cal_d0 = d
            base = (d, 0)
        else:
            s, m = self.trims[name]
            keep = d == self._cal_d0
            base = (s, m if keep else m - steps[self._cal_step - 1])
        self._cal_step += 1
        if self._cal_step <= len(steps):
            self._set_trim((base[0], base[1] + steps[self._cal_step - 1]))
            return
        self.trims[name] = base
        nxt = {CAL_CTLE: CAL_ODD, CAL_ODD: CAL_EVEN, CAL_EVEN: BAND}[self.state]
        if nxt == BAND:
            self._band_start()
        else:
            self._goto(nxt)

    # ------------------------------------------------------------ band search
    def _band_start(self):
        self._band_plan = [("sar", k) for k in reversed(range(5))]
        self._band_lo = 0
        self._band_counts = {}
        self.band = BAND_START
        self._goto(BAND)
        self._band_phase = "settle"

    def _band_tick(self):
        self.ticks += 1
        if self._band_phase == "settle":
            retry = self._band_plan and self._band_plan[0][0] == "once"
            if self.ticks >= SETTLE_REF and (not retry or self.vcm_ok):
                self._band_phase = "count"
                self._start_window()
            elif retry and self.ticks >= SETTLE_REF + VCM_WAIT_REF - 1:
                self._fail(1)                   # a retry waits for vcm
            return
        if self.ticks < BAND_REF:
            return
        c = self.count
        self._end_window(c, BAND_TARGET)
        kind, arg = self._band_plan.pop(0)
        if kind == "sar":
            if c <= BAND_TARGET:
                self._band_lo = self.band
            nxt = self._band_lo | (1 << (arg - 1)) if arg > 0 else None
            if nxt is not None:
                self.band = nxt
            else:
                lo = min(self._band_lo, 30)
                self._band_plan = [("nb", lo), ("nb", lo + 1)]
                self.band = lo
        elif kind == "nb":
            self._band_counts[arg] = c
            if self._band_plan:
                self.band = self._band_plan[0][1]
            else:
                lo = min(self._band_counts)
                hi = lo + 1
                dl = abs(self._band_counts[lo] - BAND_TARGET)
                dh = abs(self._band_counts[hi] - BAND_TARGET)
                self.band = lo if dl <= dh else hi
                self._goto(ACQUIRE)
                return
        else:                                   # a retry's single count
            self._goto(ACQUIRE)
            return
        self.ticks = 0
        self._band_phase = "settle"

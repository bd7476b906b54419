"""rx_logic's register map and state codes, as rx_regs and rx_sequencer state them."""

CTRL, BAND_OVR, TRIM_OVR, STATUS, TRIMS, ERR_COUNT, BIT_COUNT, FREQ = range(0, 0x20, 4)
ADDRS = (CTRL, BAND_OVR, TRIM_OVR, STATUS, TRIMS, ERR_COUNT, BIT_COUNT, FREQ)
WRITABLE = (CTRL, BAND_OVR, TRIM_OVR)

RESET, CAL_CTLE, CAL_ODD, CAL_EVEN, BAND, ACQUIRE, TRACK, FAIL = range(8)
STATE_NAME = {RESET: "RESET", CAL_CTLE: "CAL_CTLE", CAL_ODD: "CAL_ODD", CAL_EVEN: "CAL_EVEN",
              BAND: "BAND", ACQUIRE: "ACQUIRE", TRACK: "TRACK", FAIL: "FAIL"}

# A flipped bit costs one error: while locked the checker runs free on its own copy of
# the generator, so an error in the stream does not spread to the bits after it.
PRBS_ERRORS_PER_FLIP = 1

_CTRL_BITS = dict(restart=0, prbs_mode=1, band_ovr_en=2, trim_ovr_en=3, cps_ovr_en=4,
                  cps_ovr_val=5, clear_counters=6)
_STATUS = dict(state=(0, 4), fail_code=(4, 3), locked=(8, 1), clk_dead=(9, 1),
               prbs_locked=(10, 1), band=(16, 5), retries=(24, 2))


def ctrl_word(**kw):
    v = 0
    for k, x in kw.items():
        v |= (int(x) & 1) << _CTRL_BITS[k]
    return v


def field(status, name):
    lo, w = _STATUS[name]
    return (status >> lo) & ((1 << w) - 1)


def trims_word(trims):
    """TRIM_OVR / TRIMS layout from {"ctle": (s, m), "even": (s, m), "odd": (s, m)}."""
    def code(s, m):
        return ((s & 1) << 5) | (m & 31)
    return code(*trims["ctle"]) | (code(*trims["even"]) << 8) | (code(*trims["odd"]) << 16)


def trims_of(word):
    def sm(c):
        return ((c >> 5) & 1, c & 31)
    return {"ctle": sm(word & 63), "even": sm((word >> 8) & 63), "odd": sm((word >> 16) & 63)}

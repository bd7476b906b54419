"""Offset calibration of ara-lock: the steps, codes and order that the sequencer runs.

The CTLE's trim, then the odd and the even latch's, with the input isolated; each trim its
sign, then five magnitude bits by successive approximation, each decision a 64-word vote.
"""
ORDER = ("ctle", "odd", "even")      # trims in the order they are calibrated
LATCH_OF = {"ctle": "even", "odd": "odd", "even": "even"}   # whose bits decide each step
BITS = 5
WORDS_PER_VOTE = 64
BITS_PER_WORD = 8                    # bits of one latch in a 16-bit word
VOTE_THRESHOLD = WORDS_PER_VOTE * BITS_PER_WORD // 2     # 1 when the count exceeds this


def code_bits(s, m):
    """(s, b0..b4) of a trim at sign s and magnitude m."""
    return (s,) + tuple((m >> k) & 1 for k in range(BITS))


def signed(s, m):
    """The trim as a signed count of LSBs: positive moves the output negative."""
    return -m if s == 0 else m


def sar_steps():
    """Magnitude bits in the order they are tried."""
    return [1 << k for k in reversed(range(BITS))]


def calibrate(decide):
    """Run the whole calibration.

    decide(trim, codes) -> 0 or 1 is one majority decision of LATCH_OF[trim] with the
    trims at `codes` ({name: (s, m)}, the trim under calibration included).
    Returns (codes, trace): codes {name: (s, m)}; trace a list of
    (trim, s, m, decision), one entry a decision, in the order they were made.
    """
    codes = {name: (0, 0) for name in ORDER}
    trace = []
    for name in ORDER:
        codes[name] = (0, 0)
        d0 = int(decide(name, dict(codes)))
        trace.append((name, 0, 0, d0))
        s, m = d0, 0
        for step in sar_steps():
            trial = m + step
            codes[name] = (s, trial)
            d = int(decide(name, dict(codes)))
            trace.append((name, s, trial, d))
            if d == d0:
                m = trial
        codes[name] = (s, m)
    return codes, trace


def vote(ones):
    """Majority decision from the count of ones over a vote's 512 bits."""
    return 1 if ones > VOTE_THRESHOLD else 0


if __name__ == "__main__":
    # a worked example: offsets of +7.3 LSB (CTLE+L1), -2.2 (L2 after CTLE), 0.4 (L1 after)
    off = {"ctle": 7.3, "odd": -2.2, "even": 0.4}

    def demo(trim, codes):
        if trim == "ctle":
            return int(off["ctle"] - signed(*codes["ctle"]) > 0)
        if trim == "odd":
            return int(off["ctle"] - signed(*codes["ctle"]) + off["odd"] - signed(*codes["odd"]) > 0)
        return int(off["ctle"] - signed(*codes["ctle"]) + off["even"] - signed(*codes["even"]) > 0)

    codes, trace = calibrate(demo)
    for row in trace:
        print(*row)
    print("codes", codes)

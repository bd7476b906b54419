"""Offset calibration of ara-lock: the steps, codes and order that the sequencer runs.

This module is the one statement of the calibration. The mismatch bench replays it on the
transistors (one latch decision a step, the bench being noiseless), and the cocotb tests
hold rx_sequencer's codes to it for the same decisions (Architecture, "Logic").

Order (design review R7): with the input isolated (cal_en = 1, inp = inn = vcm),
    1. CAL_CTLE: the CTLE trim, decided on the even bits (L1): nulls CTLE + L1;
    2. CAL_ODD:  L2's trim (otrim), decided on the odd bits;
    3. CAL_EVEN: L1's trim (etrim), decided on the even bits.

A trim is sign plus five bits (s, b4..b0): magnitude m = 0..31 LSB. Sign convention of
every trim in rx/ (trim_dac): s = 1 moves its host's differential output negative, so a
latch that reads 1 with zero input is corrected by s = 1.

One trim, successive approximation on the magnitude with the sign read first:
    d0 = decision at code 0 (s = 0, m = 0); s = d0
    for bit k = 4, 3, 2, 1, 0:
        try m' = m + 2^k with sign s; d = decision
        keep m' while d == d0 (the offset is not yet crossed), else leave m
That is 1 + 5 = 6 decisions a trim, 18 in all, and leaves |residual| < 1 LSB for a
monotone DAC whose full scale covers the offset.

A decision is a majority vote: the sequencer counts the chosen latch's bits over 64 words
(8 bits a word of that latch, 512 in all) and decides 1 when more than 256 are 1.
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

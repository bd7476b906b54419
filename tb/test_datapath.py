"""The data path of rx_logic: the 8:16 stage's word order and the PRBS checker.

The stimulus here is a plain bit source (tb.harness.BitSource): clk_word at 500 MHz
(one edge a ns) carrying a known stream, so every word and every error is known.
"""
import cocotb
from cocotb.triggers import Timer

from tb import harness, regmap
from tb.harness import BitSource, uint


def prbs(order, seed_bits):
    """The PRBS stream as a function n -> bit n: PRBS7 x^7 + x^6 + 1, b[n] = b[n-6] ^ b[n-7];
    PRBS31 x^31 + x^28 + 1, b[n] = b[n-28] ^ b[n-31]. seed_bits: the first `order` bits."""
    taps = {7: (6, 7), 31: (28, 31)}[order]
    buf = list(seed_bits)
    assert len(buf) == order and any(buf)

    def bit(n):
        while len(buf) <= n:
            k = len(buf)
            buf.append(buf[k - taps[0]] ^ buf[k - taps[1]])
        return buf[n]
    return bit


async def read_words(dut, count):
    """The last `count` words recorded by tb_top, oldest first."""
    n = uint(dut.widx)
    if n < count:
        raise AssertionError(f"only {n} words recorded, {count} wanted")
    out = []
    for i in range(n - count, n):
        out.append(uint(dut.wmem[i % 1024]))
    return out


@cocotb.test()
async def word_order(dut):
    """Word order of the 8:16 stage (Architecture, Logic; the contract's bit order): every
    word is 16 bits of the stream in time order, word[0] earliest, and the words follow
    one another with no bit lost or repeated, one word a clk_word cycle. The stream is
    random, so the first four words (64 bits) match one place of it only. Since d[0],
    d[2], .. are the odd latch's bits, time order puts them at word's even indices."""
    rng = harness.test_rng("word_order")
    stream = [rng.getrandbits(1) for _ in range(8 * 4000)]
    src = BitSource(lambda n: stream[n])
    drv, hist, apb, _ = await harness.start_bench(dut, src, "word_order")
    await Timer(300, "ns")
    w0 = uint(dut.widx)
    dut.wrec_en.value = 1
    await Timer(600, "ns")                 # 600 ns: 300 clk_word cycles, one word each
    dut.wrec_en.value = 0
    rec = uint(dut.widx) - w0
    assert 299 <= rec <= 301, f"{rec} words in 300 clk_word cycles: word_valid is not once a cycle"
    words = await read_words(dut, 256)
    text = "".join(str(b) for b in stream)

    def bits_of(w):                        # time order: word[0] first
        return "".join(str((w >> i) & 1) for i in range(16))
    head = "".join(bits_of(w) for w in words[:4])      # 64 bits: one place in the stream
    first = text.find(head)
    assert first >= 0, "the first four words are not 64 consecutive bits of the stream"
    assert first % 16 == 0 or first % 16 == 8, \
        f"word starts at bit {first}: not on a clk_word edge (multiple of 8)"
    for k, w in enumerate(words):
        want = text[first + 16 * k: first + 16 * k + 16]
        assert bits_of(w) == want, (
            f"word {k}: 0x{w:04x} reads {bits_of(w)} (word[0] first), the stream has {want}")
    dut._log.info("%d words checked from stream bit %d; word[0] is the earliest bit", len(words), first)


async def prbs_run(dut, name, order, mode):
    """The checker locks on a PRBS `order` stream, then counts exactly the injected errors."""
    rng = harness.test_rng(name)
    seed = [rng.getrandbits(1) for _ in range(order)]
    seed[0] = 1
    bit = prbs(order, seed)
    errors_at = set()                      # edge indices whose bit is flipped

    def inject(edge, d):
        if edge in errors_at:
            return d ^ (1 << (edge * 5 % 8))   # one bit of that edge, spread over positions
        return d
    src = BitSource(bit)
    drv, hist, apb, _ = await harness.start_bench(dut, src, name, inject=inject)
    await Timer(300, "ns")
    await apb.write(regmap.CTRL, regmap.ctrl_word(prbs_mode=mode))
    await Timer(2000, "ns")                # the checker seeds itself and locks
    st = await apb.read(regmap.STATUS)
    assert regmap.field(st, "prbs_locked") == 1, f"checker not locked on PRBS{order}: STATUS 0x{st:08x}"
    await apb.write(regmap.CTRL, regmap.ctrl_word(prbs_mode=mode, clear_counters=1))
    await apb.write(regmap.CTRL, regmap.ctrl_word(prbs_mode=mode))
    await Timer(1000, "ns")
    e0 = await apb.read(regmap.ERR_COUNT)
    b0 = await apb.read(regmap.BIT_COUNT)
    assert e0 == 0, f"{e0} errors counted on a clean PRBS{order} stream"
    assert b0 > 0, "BIT_COUNT did not count"
    # inject K errors, each in its own word and far apart (> 2 x 31 bits)
    start = drv.edges + 300       # past the chunk already made
    k = 23
    for i in range(k):
        errors_at.add(start + 16 * i + rng.randrange(0, 8))
    await Timer(300 + 16 * k + 500, "ns")
    e1 = await apb.read(regmap.ERR_COUNT)
    b1 = await apb.read(regmap.BIT_COUNT)
    want = k * regmap.PRBS_ERRORS_PER_FLIP
    assert e1 == want, f"PRBS{order}: {k} flipped bits counted as {e1} errors, {want} expected"
    assert b1 > b0 and b1 % 16 == 0, f"BIT_COUNT {b0} -> {b1}"
    dut._log.info("PRBS%d: %d flipped bits -> %d errors; %d bits counted", order, k, e1, b1)
    return drv


@cocotb.test()
async def prbs7_errors(dut):
    """PRBS7 checking (mode 0) with injected single-bit errors counted exactly."""
    await prbs_run(dut, "prbs7_errors", 7, 0)


@cocotb.test()
async def prbs31_errors(dut):
    """PRBS31 checking (mode 1) with injected single-bit errors counted exactly."""
    await prbs_run(dut, "prbs31_errors", 31, 1)

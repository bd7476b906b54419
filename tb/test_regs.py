"""rx_regs through the APB-style bus: read, write, errors and the overrides of band,
trims, cps_en and PRBS mode (Architecture, "Logic"; the contract's register list)."""
import cocotb
from cocotb.triggers import Timer

from tb import harness, regmap
from tb.harness import BitSource, uint
from tb.test_datapath import prbs

REF_NS = harness.REF_PERIOD_NS


async def settle(n=4):
    """Overrides pass the sequencer's output flops: a few ref periods."""
    await Timer(n * REF_NS, "ns")


@cocotb.test()
async def registers(dut):
    """Reset values; write and read back of CTRL, BAND_OVR and TRIM_OVR; pslverr for a
    write to a read-only register, an unmapped and a misaligned address; band, trim and
    cps_en overrides reaching rx_logic's outputs and STATUS while TRIMS keeps the
    calibrated codes; restart; prbs_mode choosing the checker's sequence (PRBS31 data:
    locked and error-free in mode 1, not locked in mode 0)."""
    rng = harness.test_rng("registers")
    seed = [rng.getrandbits(1) for _ in range(31)]
    seed[0] = 1
    src = BitSource(prbs(31, seed))
    drv, hist, apb, _ = await harness.start_bench(dut, src, "registers")
    await Timer(100, "ns")
    # ---- reset values
    want = {regmap.CTRL: 0, regmap.BAND_OVR: 0x10, regmap.TRIM_OVR: 0}
    for a, v in want.items():
        got = await apb.read(a)
        assert got == v, f"register 0x{a:02x} reads 0x{got:08x} after reset, 0x{v:08x} expected"
    st = await apb.read(regmap.STATUS)
    assert regmap.field(st, "band") == 16 and regmap.field(st, "locked") == 0 and \
        regmap.field(st, "fail_code") == 0, f"STATUS after reset 0x{st:08x}"
    # ---- write and read back (restart and clear read 0)
    for a, mask in ((regmap.BAND_OVR, 0x1F), (regmap.TRIM_OVR, 0x3F3F3F)):
        for _ in range(4):
            v = rng.getrandbits(32)
            await apb.write(a, v)
            got = await apb.read(a)
            assert got == v & mask, f"0x{a:02x}: wrote 0x{v:08x}, read 0x{got:08x}"
    for bits in ((1, 0, 0, 0, 1), (0, 1, 1, 1, 0), (1, 1, 1, 1, 1)):
        v = regmap.ctrl_word(**dict(zip(("prbs_mode", "band_ovr_en", "trim_ovr_en",
                                         "cps_ovr_en", "cps_ovr_val"), bits)))
        await apb.write(regmap.CTRL, v)
        got = await apb.read(regmap.CTRL)
        assert got == v, f"CTRL reads 0x{got:08x} after writing 0x{v:08x}"
    await apb.write(regmap.CTRL, 0)
    await apb.write(regmap.BAND_OVR, 0x10)
    await apb.write(regmap.TRIM_OVR, 0)
    # the sequencer trains on the bit source (an exact 500 MHz clk_word, cksel quiet)
    for _ in range(400):
        if uint(dut.state) == regmap.TRACK:
            break
        await Timer(100, "ns")
    assert uint(dut.state) == regmap.TRACK, f"no TRACK on the bit source: state {uint(dut.state)}"
    band_seq = uint(dut.band)
    # ---- errors: read-only, unmapped, misaligned; nothing written
    for a, write in ((regmap.STATUS, True), (regmap.TRIMS, True), (regmap.FREQ, True),
                     (0x20, False), (0x20, True), (0xFC, False), (0x01, False), (0x06, True)):
        before = {x: await apb.read(x) for x in regmap.WRITABLE}
        _, err = await apb.access(a, write, 0xFFFFFFFF)
        assert err == 1, f"{'write' if write else 'read'} at 0x{a:02x}: no pslverr"
        after = {x: await apb.read(x) for x in regmap.WRITABLE}
        assert before == after, f"{'write' if write else 'read'} at 0x{a:02x} changed a register"
    # ---- band override
    await apb.write(regmap.BAND_OVR, 0b00101 if band_seq != 5 else 0b00110)
    await apb.write(regmap.CTRL, regmap.ctrl_word(band_ovr_en=1))
    await settle()
    ovr = await apb.read(regmap.BAND_OVR)
    assert uint(dut.band) == ovr, f"band {uint(dut.band)} with the override at {ovr}"
    st = await apb.read(regmap.STATUS)
    assert regmap.field(st, "band") == ovr, f"STATUS band {regmap.field(st, 'band')} under override {ovr}"
    await apb.write(regmap.CTRL, 0)
    await settle()
    assert uint(dut.band) == band_seq, f"band {uint(dut.band)} after the override, {band_seq} before"
    # ---- trim override; TRIMS keeps the sequencer's codes
    cal = await apb.read(regmap.TRIMS)
    trims = {"ctle": (1, 19), "even": (0, 7), "odd": (1, 30)}
    await apb.write(regmap.TRIM_OVR, regmap.trims_word(trims))
    await apb.write(regmap.CTRL, regmap.ctrl_word(trim_ovr_en=1))
    await settle()
    got = harness.read_ctrl(dut)["trims"]
    assert {n: tuple(v) for n, v in got.items()} == trims, f"trim outputs {got} under the override {trims}"
    assert await apb.read(regmap.TRIMS) == cal, "TRIMS changed by the override"
    await apb.write(regmap.CTRL, 0)
    await settle()
    got = harness.read_ctrl(dut)["trims"]
    assert regmap.trims_word(got) == cal, f"trim outputs {got} after the override, TRIMS 0x{cal:08x}"
    # ---- cps_en override, both values, in a state where the sequencer holds cps_en low
    for val in (1, 0, 1):
        await apb.write(regmap.CTRL, regmap.ctrl_word(cps_ovr_en=1, cps_ovr_val=val))
        await settle()
        assert uint(dut.cps_en) == val, f"cps_en {uint(dut.cps_en)} with the override at {val}"
    await apb.write(regmap.CTRL, 0)
    await settle()
    assert uint(dut.cps_en) == 0, "cps_en stays high in TRACK after the override is released"
    # ---- restart
    await apb.write(regmap.CTRL, regmap.ctrl_word(restart=1))
    await settle(2)
    assert uint(dut.state) == regmap.RESET, f"state {uint(dut.state)} after restart"
    # ---- prbs_mode: PRBS31 data; mode 0 does not lock, mode 1 locks with no error
    await apb.write(regmap.CTRL, regmap.ctrl_word(prbs_mode=0, clear_counters=1))
    await Timer(2000, "ns")
    st = await apb.read(regmap.STATUS)
    assert regmap.field(st, "prbs_locked") == 0, "the PRBS7 checker locked on PRBS31 data"
    await apb.write(regmap.CTRL, regmap.ctrl_word(prbs_mode=1))
    await Timer(1000, "ns")
    await apb.write(regmap.CTRL, regmap.ctrl_word(prbs_mode=1, clear_counters=1))
    await Timer(1000, "ns")
    st = await apb.read(regmap.STATUS)
    e = await apb.read(regmap.ERR_COUNT)
    b = await apb.read(regmap.BIT_COUNT)
    assert regmap.field(st, "prbs_locked") == 1 and e == 0 and b > 0, \
        f"PRBS31 in mode 1: STATUS 0x{st:08x}, {e} errors in {b} bits"
    dut._log.info("registers: reset values, read/write, 8 error cases, overrides, restart and "
                  "prbs_mode checked; PRBS31 mode 1: %d bits, 0 errors", b)

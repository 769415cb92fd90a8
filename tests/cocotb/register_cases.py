"""Short cases for the harness's own tests: a register round trip, and two that must count as failed."""

from clamod.cocotb_loop import ICODE_LO, NF, HarnessError, LoopBench, nf_word


async def register_readback(dut, tables):
    async with LoopBench(dut, tables, nf=20.0, vctrl=tables.vhold) as bench:
        await bench.cycles(4)
        reset = await bench.apb.read(NF)
        refused = await bench.apb.write(NF, nf_word(19.25))
        written = await bench.apb.read(NF)
        icode = await bench.apb.read(ICODE_LO)
        passed = reset == nf_word(20.0) and not refused and written == nf_word(19.25)
        return passed, f"NF reset 0x{reset:06X}, after writing 19.25 0x{written:06X}, ICODE_LO 0x{icode:08X}"


async def wrong_reset_expected(dut, tables):
    """Expects N.F = 21.0 out of reset, which the logic does not hold."""
    async with LoopBench(dut, tables, nf=20.0, vctrl=tables.vhold) as bench:
        await bench.cycles(4)
        reset = await bench.apb.read(NF)
        return reset == nf_word(21.0), f"NF reset 0x{reset:06X}"


async def harness_stops(dut, tables):
    async with LoopBench(dut, tables, nf=20.0, vctrl=tables.vhold) as bench:
        await bench.cycles(4)
        raise HarnessError("the case gave up on purpose")

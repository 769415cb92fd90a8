"""cocotb entry points of the logic bench; the cases themselves live in the clamod package."""

import cocotb

from clamod import cocotb_loop


@cocotb.test()
async def loop_job(dut):
    await cocotb_loop.run_job(dut)

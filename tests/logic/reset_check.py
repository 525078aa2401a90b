"""cocotb reset test: every output known after reset, with fb stopped"""

import json
import os

import cocotb
from cocotb.triggers import Timer

from hq import cosim

OUTPUTS = ["rdata", "band", "div", "bias_en", "vc_force", "pump_en", "gate_en", "dtc"]
HALF = 10_000


def unknown_bits(dut):
    """Output bits that read X or Z, as (name, bit) pairs."""
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        width = len(text)
        for position, character in enumerate(text):
            if character not in "01":
                found.add((name, width - 1 - position))
    return found


async def sweep_addresses(dut):
    """Read every address, since rdata follows addr."""
    found = set()
    for address in range(16):
        dut.addr.value = address
        await Timer(1, unit="step")
        found |= unknown_bits(dut)
    dut.addr.value = cosim.STATUS
    return found


async def clock(dut, cycles, fb_running):
    for _ in range(cycles):
        dut.ref_clk.value = 1
        if fb_running:
            dut.fb.value = 1
        await Timer(HALF, unit="step")
        dut.ref_clk.value = 0
        if fb_running:
            dut.fb.value = 0
        await Timer(HALF, unit="step")


@cocotb.test()
async def reset_test(dut):
    counts = {}

    # inputs defined, no clock, reset not yet applied
    for name, level in (("ref_clk", 0), ("fb", 0), ("dn", 0), ("bb", 0), ("we", 0), ("addr", cosim.STATUS), ("wdata", 0),
                        ("rst_n", 1)):
        getattr(dut, name).value = level
    await Timer(HALF, unit="step")
    counts["before reset"] = len(unknown_bits(dut))

    # reset with no clock at all
    dut.rst_n.value = 0
    await Timer(HALF, unit="step")
    unknown = await sweep_addresses(dut)
    counts["in reset, no clock"] = len(unknown)

    # release with the reference running and fb stopped
    await clock(dut, 3, fb_running=False)
    dut.rst_n.value = 1
    await clock(dut, 40, fb_running=False)
    after = await sweep_addresses(dut)
    counts["released, fb stopped"] = len(after)
    unknown |= after

    # fb starts
    await clock(dut, 40, fb_running=True)
    running = await sweep_addresses(dut)
    counts["released, fb running"] = len(running)
    unknown |= running

    for stage, count in counts.items():
        cosim.progress(f"reset test: {stage}, {count} output bits unknown")
    result = {"counts": counts, "unknown": sorted(f"{name}[{bit}]" for name, bit in unknown)}
    with open(os.environ["HQ_RESULTS"], "w") as stream:
        json.dump(result, stream, indent=1)

# ------------------------------------------------------------------------------
# zq_rtl.py     zq_ctrl RTL against characterised replicas, for cocotb
# ------------------------------------------------------------------------------
"""One calibration of the zq_ctrl RTL from reset against rotdq.zq.Replicas.

Run by rotdq.zq.run_rtl through cocotb: ZQ_REPLICAS names the replica data,
ZQ_RESULT the JSON file that receives the codes, and ZQ_SEED seeds the
comparator noise.
"""
import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from rotdq.zq import Replicas

PERIOD_PS = 8000
DECISION_PS = 500          # comparator output after the cmp_clk rising edge
CYCLE_LIMIT = 4 * (128 + 16) * 4 + 64


async def comparators(dut, replicas, rng, record):
    while True:
        await RisingEdge(dut.cmp_clk)
        pu_code = int(dut.pu_code.value)
        pd_code = int(dut.pd_code.value)
        swap = int(dut.swap.value)
        decisions = replicas.compare(pu_code, pd_code, swap, rng)
        record.append((pu_code, pd_code, swap) + decisions)
        await Timer(DECISION_PS, unit="ps")
        dut.cmp_pu.value, dut.cmp_pd.value = decisions


@cocotb.test()
async def calibrate(dut):
    """Reset, one start pulse, codes at done."""
    with open(os.environ["ZQ_REPLICAS"]) as handle:
        replicas = Replicas(json.load(handle))
    rng = random.Random(int(os.environ.get("ZQ_SEED", "1")))

    dut.rst_n.value = 0
    dut.start.value = 0
    dut.cmp_pu.value = 0
    dut.cmp_pd.value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    record = []
    cocotb.start_soon(comparators(dut, replicas, rng, record))
    await FallingEdge(dut.clk)

    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for cycle in range(CYCLE_LIMIT):
        await FallingEdge(dut.clk)
        if int(dut.done.value) == 1:
            break
    else:
        raise AssertionError(f"zq_ctrl gave no done within {CYCLE_LIMIT} cycles")

    result = {
        "odt_code": int(dut.odt_code.value),
        "drv_code": int(dut.drv_code.value),
        "timeout": int(dut.timeout.value),
        "steps": len(record),
        "cycles": cycle + 1,
        "decisions": record,
    }
    with open(os.environ["ZQ_RESULT"], "w") as handle:
        json.dump(result, handle)

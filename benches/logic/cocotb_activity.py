"""One calibration of pll_ctrl from reset to lock, for the activity that the routed block's power is taken at."""

import json
import os

import cocotb
from cocotb.triggers import First, RisingEdge, Timer

from cocotb_logic import FREF, Bench, Scaled
from jonspan import curvature

CORNER = "tt"
# The datasheet's power is at 4.0 GHz, N = 16, which is N's value after reset
N = 16
LOCK_LIMIT_CYCLES = 20000
# Cycles run on after lock, for activity_dump.sv to close its window one cycle after locked rises
TAIL_CYCLES = 4


@cocotb.test()
async def calibration(dut):
    """From reset at N = 16 and the 250 MHz reference, through search, bracket and trim to lock, with the ring
    model at tt."""
    ring = Scaled(next(curves for setting, curves in curvature.load().items() if setting.name == CORNER))
    bench = Bench(dut)
    await bench.reset(ring, FREF)
    await First(RisingEdge(dut.locked), Timer(LOCK_LIMIT_CYCLES * bench.period_ns(), unit="ns", round_mode="round"))
    locked = bool(int(dut.locked.value))
    result = {"ndiv": int(dut.ndiv.value), "band": int(dut.band.value), "trim": int(dut.trim.value),
              "cal_fail": int(dut.cal_fail.value), "locked": locked, "target_hz": int(dut.ndiv.value) * FREF}
    await bench.cycles(TAIL_CYCLES)
    with open(os.environ["ACTIVITY_RESULTS"], "w") as handle:
        json.dump(result, handle, indent=1)
    assert result["ndiv"] == N, f"N is {result['ndiv']} after reset"
    assert locked, f"locked not set within {LOCK_LIMIT_CYCLES} reference cycles of reset"
    assert not result["cal_fail"], "the calibration failed"

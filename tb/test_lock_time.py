"""Lock time from reset at one frequency."""

import json
import os

import cocotb

from murline_env import Loop

LIMIT_CYCLES = 1000


@cocotb.test()
async def lock_time(dut):
    """Lock from reset, band search included"""
    f_ref_ghz = float(os.environ["MURLINE_F_GHZ"])
    loop = Loop(dut, f_ref_ghz)
    await loop.start()
    taken = await loop.wait_lock(limit=LIMIT_CYCLES)
    lock_us = None if taken is None else loop.lock_us(taken)
    record = {"f_ghz": f_ref_ghz, "lock_us": lock_us, "band": int(dut.band.value),
              "trim": int(dut.trim.value), "vctrl_v": loop.plant.vctrl_v, "bands_tried": loop.trials()}
    with open(os.environ["MURLINE_RESULT"], "w") as handle:
        json.dump(record, handle)
    assert taken is not None, f"no lock within {LIMIT_CYCLES} cycles at {f_ref_ghz} GHz"

# ============================================================================
# preset_cases.py   acquisition from a preset start on the plant
# ============================================================================

import json
import os

import cocotb
import numpy as np

from checks import US, lock_check, settle_lock
from harness import (ADDR_CONTROL, ADDR_PRESET_HI, ADDR_PRESET_LO, Harness, HarnessError, expected_band,
                     plant_setup, record_result)

RATIO        = 16
PHASE_TRACK  = 4
START_TOL    = 20e-12
CODE_TOL     = 0.5
PASSES       = 4
SHIFT_CYCLES = 20


def lock_point(tuning, target):
    """Band whose mid code is nearest, and the fractional code that hits the target."""
    band = expected_band(tuning, target)
    table = np.array([tuning.frequency(band, code) for code in range(1024)])
    if not table[0] <= target <= table[-1]:
        raise HarnessError(f"{target / 1e6:.1f} MHz lies outside band {band}")
    return band, float(np.interp(target, table, np.arange(1024)))


async def preset_run(dut, band, preset, shift):
    """One start from the preset, with the reference moved by shift inside the start wait.

    Returns the harness, the tuning map, and the reference less the divider
    at the first edge pair after pump_en, which is the pair the PFD sees.
    """
    loop, tuning, bias_tau = plant_setup()
    h = Harness(dut, loop, tuning, bias_tau)
    await h.start()
    h.reference.phase_step(h.release + SHIFT_CYCLES * h.reference.period, shift)
    h.write(ADDR_PRESET_LO, preset & 0xFF, wait=4)
    h.write(ADDR_PRESET_HI, preset >> 8)
    h.write(ADDR_CONTROL, (band << 5) | 0b011)
    if not await h.run_until(lambda: h.outputs["pump_en"] == 1, 3 * US):
        raise HarnessError("pump_en did not rise")
    pump = h.plant.time
    await h.run(1.5 * h.reference.period)
    reference = next(t for t in h.plant.ref_rises if t > pump)
    divider = next(t for t in h.plant.div_rises if t > pump)
    return h, tuning, pump, reference - divider


async def acquire(dut, offset_codes, start_error):
    loop, tuning, _ = plant_setup()
    target = RATIO * loop.fref
    band, code = lock_point(tuning, target)
    period = 1.0 / loop.fref

    # The bias is still a little below its final level when the pump starts,
    # so the preset is placed from the code that locks at that level.
    h, tuning, pump, error = await preset_run(dut, band, int(round(code)), 0.0)
    band, code = lock_point(tuning, target / h.plant.bias)
    preset = int(round(code)) + offset_codes

    # The divider runs free until pump_en, so the reference is moved once the
    # ratio word has loaded, and the first edge pair is placed from the
    # divider edges of the run before.
    h, tuning, pump, error = await preset_run(dut, band, preset, 0.0)
    shift = 0.0
    for _ in range(PASSES):
        if abs(error - start_error) <= START_TOL:
            break
        after = next(t for t in h.plant.div_rises if t > pump + 0.5 * period)
        shift += after + start_error - pump - period
        h, tuning, pump, error = await preset_run(dut, band, preset, shift)
    else:
        raise HarnessError(f"start error {error * 1e12:.0f} ps, wanted {start_error * 1e12:.0f} ps")

    # Acquisition and lock
    tracked, code_error = None, float("nan")
    while h.plant.time - pump < 15 * US:
        await h.run(h.reference.period)
        if int(dut.sequencer.phase.value) == PHASE_TRACK and tracked is None:
            tracked = h.plant.time
            code_error = int(dut.integrator.accumulator.value) / 256 - lock_point(tuning, target / h.plant.bias)[1]
        if tracked is not None and h.outputs["lock"]:
            break
    await settle_lock(h, pump)
    lock_time, figure, problems = lock_check(h, tuning, RATIO, pump)
    cycles = round((tracked - pump) / period) - 2 if tracked is not None else -1
    lock_cycles = round(lock_time / period) if lock_time != float("inf") else -1
    if tracked is None:
        problems.append("acquisition did not end")
    if tracked is not None and not abs(code_error) <= CODE_TOL:
        problems.append(f"acquisition ended {code_error:+.2f} codes off")
    return cycles, lock_cycles, error, preset - code, code_error, figure, problems


@cocotb.test()
async def preset_start(dut):
    for offset, error in json.loads(os.environ.get("PRESET_STARTS", "[[8, 3e-10], [-8, 3e-10]]")):
        cycles, lock_cycles, measured, preset_error, code_error, figure, problems = await acquire(dut, offset, error)
        name = f"preset {offset:+d} codes, reference {error * 1e12:+.0f} ps"
        record_result("preset_start", name, not problems,
                      f"acquisition {cycles} cycles, lock {lock_cycles} cycles from pump_en, "
                      f"start {measured * 1e12:+.0f} ps and {preset_error:+.2f} codes, "
                      f"end {code_error:+.2f} codes; {figure}"
                      + "".join(f"; {p}" for p in problems),
                      acquire_cycles=cycles, lock_cycles=lock_cycles, start_ps=measured * 1e12,
                      start_codes=preset_error, end_codes=code_error)

# ============================================================================
# lock_cases.py   lock time and reference loss of the model with logic
# ============================================================================

import json
import os

import cocotb

from checks import LOR_HOLD, US, lock_check, lose_reference, settle_lock, start
from harness import HarnessError, record_result

# A lock later than the specification's 15 us is still a figure for the row,
# so the cases wait longer than that before calling it no lock.
LOCK_TIMEOUT = 40 * US


def jobs():
    path = os.environ.get("PLANT_CASE")
    if not path:
        raise HarnessError("PLANT_CASE is not set")
    with open(path) as handle:
        return json.load(handle)["jobs"]


@cocotb.test()
async def lock_times(dut):
    for job in jobs().get("lock", []):
        ratio, phase = job["ratio"], job["phase"]
        h, tuning = await start(dut, ratio, phase=phase)
        await settle_lock(h, h.release, LOCK_TIMEOUT)
        lock_time, figure, problems = lock_check(h, tuning, ratio, h.release, LOCK_TIMEOUT)
        record_result("lock_times", f"ratio {ratio} phase {phase:.2f}", not problems,
                      "; ".join([figure, *problems]), ratio=ratio, phase=phase, lock_us=lock_time / US,
                      band=h.outputs["band"], code=h.outputs["dac"])


@cocotb.test()
async def loss_of_reference(dut):
    job = jobs()["lor"]
    ratio = job["ratio"]
    h, tuning = await start(dut, ratio)
    await settle_lock(h, h.release, LOCK_TIMEOUT)
    _, figure, problems = lock_check(h, tuning, ratio, h.release, LOCK_TIMEOUT)
    if problems:
        record_result("loss_of_reference", "lock before the stop", False, "; ".join([figure, *problems]))
        return

    stop, flag, code = await lose_reference(h, hold=LOR_HOLD)
    if flag is None:
        record_result("loss_of_reference", "flag", False, "no lor within 2 us of the stop")
        return
    edges = h.reference.missing(stop, flag)
    period = 1 / (ratio * h.reference.fref)
    drift = h.period_deviation(flag, flag + LOR_HOLD, period)
    record_result("loss_of_reference", "flag", True, f"lor after {edges} edges, drift {100 * drift:.3f} %",
                  lor_edges=edges, lor_drift_pct=100 * drift, code=code)

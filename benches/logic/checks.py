# ============================================================================
# checks.py   lock, start and reference-loss steps shared by the cases
# ============================================================================

import math

from harness import ADDR_RATIO, Harness, HarnessError, Scaled, acceptable_bands, plant_setup, record_result

US = 1e-6

LOCK_LIMIT    = 15 * US        # reset release or ratio write to lock
CHECK_SPAN    = 3 * US         # lock held and frequency measured after lock
FREQUENCY_TOL = 5e-4           # divided and ring frequency in lock, relative
LOR_EDGES     = 4
LOR_HOLD      = 20 * US
WRITE_SETTLE  = 4              # reference cycles from reset release to the first write


def harness(dut, phase=0.0, fref=None, scale=1.0):
    loop, tuning, bias_tau = plant_setup()
    if scale != 1.0:
        tuning = Scaled(tuning, scale)
    return Harness(dut, loop, tuning, bias_tau, phase=phase, fref=fref), tuning


async def start(dut, ratio, phase=0.0, fref=None, writes=(), scale=1.0):
    h, tuning = harness(dut, phase, fref, scale)
    await h.start()
    first = WRITE_SETTLE
    if ratio != 16:
        h.write(ADDR_RATIO, ratio, wait=first)
        first = 0
    for addr, data in writes:
        h.write(addr, data, wait=first)
        first = 0
    return h, tuning


def lock_check(h, tuning, ratio, since, limit=LOCK_LIMIT, band_check=True):
    """Lock figure and the reasons it fails, for a lock expected after a time."""
    fref = h.reference.fref
    target = ratio * fref
    problems = []
    end = h.plant.time
    rises = [t for t in h.flags.rises.get("lock", []) if t >= since]
    high = h.outputs["lock"] == 1
    if not high:
        problems.append("lock low at the end")
    last_rise = rises[-1] if rises else since
    lock_time = last_rise - since if high else math.inf

    if high and lock_time > limit:
        problems.append(f"lock after {lock_time / US:.2f} us")
    if h.plant.ratio_active != ratio:
        problems.append(f"divider at {h.plant.ratio_active}")
    band = h.outputs["band"]
    if band_check and band not in acceptable_bands(tuning, target):
        problems.append(f"band {band}, expected {sorted(acceptable_bands(tuning, target))}")
    for name in ("cal_fail", "lor"):
        if h.outputs[name]:
            problems.append(f"{name} high")
    if h.unknown:
        problems.append(f"unknown {', '.join(sorted(h.unknown))}")

    ring = divided = math.nan
    try:
        start = max(end - CHECK_SPAN, last_rise)
        divided = h.divided_frequency(start, end)
        ring = h.ring_frequency(start, end)
        if abs(divided / fref - 1) > FREQUENCY_TOL:
            problems.append(f"divided clock at {divided / 1e6:.3f} MHz")
        if abs(ring / target - 1) > FREQUENCY_TOL:
            problems.append(f"ring at {ring / 1e6:.2f} MHz")
    except HarnessError as error:
        problems.append(str(error))
    figure = f"lock {lock_time / US:.2f} us, band {band}, ring {ring / 1e6:.2f} MHz for {target / 1e6:.1f} MHz"
    return lock_time, figure, problems


async def settle_lock(h, since, limit=LOCK_LIMIT):
    """Run until lock has held for the check span, or past the limit."""
    def held():
        rises = h.flags.rises.get("lock", [])
        return (h.outputs["lock"] == 1 and rises and rises[-1] >= since
                and h.plant.time - rises[-1] >= CHECK_SPAN)
    await h.run_until(held, since + limit + CHECK_SPAN - h.plant.time)


def report(test, passed, figure, problems=(), name=None, **values):
    text = figure if not problems else f"{figure} ({'; '.join(problems)})"
    record_result(test, name or test, passed and not problems, text, **values)


async def lose_reference(h, hold=LOR_HOLD):
    """Stop the reference mid-cycle in lock and hold it off; figures of the flag."""
    await h.run_until(lambda: h.pins["ref_clk"] == 0, h.reference.period)
    stop = h.plant.time
    h.plant.stop_reference()
    code = h.outputs["dac"]
    await h.run_until(lambda: h.outputs["lor"] == 1, 2 * US)
    flag = h.first_rise("lor", stop)
    if flag is None:
        return stop, None, code
    await h.run(stop + hold - h.plant.time)
    return stop, flag, code

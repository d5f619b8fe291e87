# ============================================================================
# logic_cases.py   self-checking cases of the logic around the plant
# ============================================================================

import math

import cocotb
import numpy as np

from checks import (CHECK_SPAN, LOCK_LIMIT, LOR_EDGES, LOR_HOLD, US, WRITE_SETTLE, lock_check, lose_reference,
                    report, settle_lock, start)
from harness import (ADDR_CODE_HI, ADDR_CODE_LO, ADDR_CONTROL, ADDR_PRESET_HI, ADDR_PRESET_LO,
                     ADDR_RATIO, ADDR_STATUS, ADDR_STEP, ROOT, Harness, HarnessError, acceptable_bands,
                     expected_band, plant_setup)
from model.drift import NEAR_HIGH, NEAR_LOW, MapTuning, band_step, blend, load_maps
from model.drift import shift as drift_shift
from model.plant import TuningTable, load_case


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------

async def cold_case(dut, test, ratio, phase=0.0, fref=None, name=None):
    h, tuning = await start(dut, ratio, phase, fref)
    await settle_lock(h, h.release)
    lock_time, figure, problems = lock_check(h, tuning, ratio, h.release)
    if h.flags.rises.get("lor"):
        problems.append("lor raised during the search")
    report(test, True, figure, problems, name=name, lock_us=lock_time / US)
    return h


@cocotb.test()
async def cold_start_10(dut):
    await cold_case(dut, "cold_start_10", 10)


@cocotb.test()
async def cold_start_16(dut):
    await cold_case(dut, "cold_start_16", 16)


@cocotb.test()
async def power_up_31_sync_high(dut):
    # The divider powers up at 31 with its synchroniser at 1. Reset lasts one
    # cycle and the bias starts at four times its fitted time constant, so
    # the reset word's toggle comes before the ring has made a divided edge.
    # No ratio is written.
    loop, tuning, bias_tau = plant_setup()
    h = Harness(dut, loop, tuning, 4 * bias_tau, divider_ratio=31, divider_sync=1)
    await h.start(reset_cycles=1)
    await settle_lock(h, h.release)
    lock_time, figure, problems = lock_check(h, tuning, 16, h.release)
    toggle = next((s.time for s in h.samples if s.outputs["ratio_load"]), None)
    first_edge = h.plant.div_rises[0] if h.plant.div_rises else None
    if toggle is None or first_edge is None:
        problems.append("no ratio_load toggle or no divided edge")
    elif first_edge <= toggle:
        problems.append("the first divided edge came before the toggle, so the power-up state was not tested")
    if h.plant.loaded[:2] != [31, 16]:
        problems.append(f"divider words {h.plant.loaded}, 31 and then 16 expected")
    if toggle is not None and first_edge is not None:
        figure += (f", toggle {(toggle - h.release) * 1e9:.0f} ns and first divided edge "
                   f"{(first_edge - h.release) * 1e9:.0f} ns after release")
    report("power_up_31_sync_high", True, figure, problems, lock_us=lock_time / US)


@cocotb.test()
async def ratio_11_count_phases(dut):
    for phase in (0.0, 0.5):
        await cold_case(dut, "ratio_11_count_phases", 11, phase=phase, name=f"ratio_11_phase_{phase:.1f}")


@cocotb.test()
async def band_0_mid_high(dut):
    # The tuning map is scaled so that band 0's mid code runs 19% above the
    # 500 MHz target while code 0 still reaches below it. Scaling the map
    # rather than the reference keeps the reference at 50 MHz.
    _, tuning, _ = plant_setup()
    scale = 1.19 * 500e6 / tuning.frequency(0, 512)
    if not scale * tuning.frequency(0, 0) < 500e6:
        raise HarnessError("band 0 at code 0 does not reach below the target")
    h, tuning = await start(dut, 10, scale=scale)
    await settle_lock(h, h.release)
    lock_time, figure, problems = lock_check(h, tuning, 10, h.release)
    report("band_0_mid_high", True, f"map x{scale:.3f}, {figure}", problems, lock_us=lock_time / US)


@cocotb.test()
async def search_ff_10(dut):
    # At ff the divided clock runs near twice the reference in the upper bands
    # during the search, and lor must stay low. Only the search is judged,
    # because the ff case holds the transconductor gain measured at tt.
    loop, tuning, bias_tau = load_case(ROOT / "tests" / "cases" / "plant_ff.json")
    h = Harness(dut, loop, tuning, bias_tau)
    await h.start()
    h.write(ADDR_RATIO, 10, wait=WRITE_SETTLE)
    await h.run_until(lambda: h.outputs["pump_en"] == 1, 15 * US)
    fastest = max(tuning.frequency(band, 227) for band in range(8)) / 10 / h.reference.fref
    problems = []
    if not h.outputs["pump_en"]:
        problems.append("search did not end in 15 us")
    if h.flags.rises.get("lor"):
        problems.append("lor raised")
    if h.outputs["band"] not in acceptable_bands(tuning, 500e6):
        problems.append(f"band {h.outputs['band']}, expected {sorted(acceptable_bands(tuning, 500e6))}")
    report("search_ff_10", True,
           f"search ended at {(h.plant.time - h.release) / US:.2f} us in band {h.outputs['band']}, "
           f"divided clock up to {fastest:.2f} times the reference", problems)


# ----------------------------------------------------------------------------
# Out of range and stuck lead
# ----------------------------------------------------------------------------

@cocotb.test()
async def out_of_band_31(dut):
    h, _ = await start(dut, 31)
    await h.run(40 * US)
    problems = []
    if not h.outputs["cal_fail"]:
        problems.append("no cal_fail")
    if h.outputs["band"] != 7:
        problems.append(f"band {h.outputs['band']}, nearest is 7")
    if h.flags.rises.get("lock"):
        problems.append("lock rose")
    rise = h.first_rise("cal_fail", h.release)
    at = f"at {(rise - h.release) / US:.2f} us" if rise is not None else "never"
    report("out_of_band_31", True, f"cal_fail {at}, band {h.outputs['band']}", problems)


async def stuck_case(dut, test, level):
    h, _ = await start(dut, 16)
    h.lead_force = level
    await h.run(30 * US)
    rise = h.first_rise("lock")
    figure = "no lock in 30 us" if rise is None else f"lock at {(rise - h.release) / US:.2f} us"
    report(test, rise is None, figure)


@cocotb.test()
async def lead_stuck_high(dut):
    await stuck_case(dut, "lead_stuck_high", 1)


@cocotb.test()
async def lead_stuck_low(dut):
    await stuck_case(dut, "lead_stuck_low", 0)


# ----------------------------------------------------------------------------
# Ratio changes in lock
# ----------------------------------------------------------------------------

async def change_case(dut, test, first, second):
    h, tuning = await start(dut, first)
    await settle_lock(h, h.release)
    figures, problems = [], []
    _, figure, issues = lock_check(h, tuning, first, h.release)
    problems += [f"start: {issue}" for issue in issues]
    selected = h.first_rise("sel_ring")

    for ratio in (second, first):
        op = h.write(ADDR_RATIO, ratio)
        await h.bus_done(op)
        await settle_lock(h, op.time)
        lock_time, figure, issues = lock_check(h, tuning, ratio, op.time)
        figures.append(f"to {ratio}: {lock_time / US:.2f} us")
        problems += [f"to {ratio}: {issue}" for issue in issues]

    if selected is None or h.falls_between("sel_ring", selected, h.plant.time):
        problems.append("sel_ring fell")
    report(test, True, "relock " + ", ".join(figures), problems)


@cocotb.test()
async def ratio_change_10_16(dut):
    await change_case(dut, "ratio_change_10_16", 10, 16)


@cocotb.test()
async def ratio_change_15_16(dut):
    await change_case(dut, "ratio_change_15_16", 15, 16)


async def writes_case(dut, test, first, second, spacings):
    # Two writes a few cycles apart: the divider must load whole words only,
    # end on the logic's ratio, and the loop must lock there.
    h, tuning = await start(dut, first)
    await settle_lock(h, h.release)
    figures, problems = [], []
    for spacing in spacings:
        h.write(ADDR_RATIO, second)
        op = h.write(ADDR_RATIO, first, wait=spacing - 1)
        await h.bus_done(op)
        await settle_lock(h, op.time)
        ratio = h.outputs["ratio"]
        lock_time, _, issues = lock_check(h, tuning, ratio, op.time)
        figures.append(f"{spacing} apart: {ratio} in {lock_time / US:.2f} us")
        problems += [f"{spacing} apart: {issue}" for issue in issues]
    stray = sorted(set(h.plant.loaded) - {first, second, 31, 16})
    if stray:
        problems.append(f"divider loaded {stray}")
    selected = h.first_rise("sel_ring")
    if selected is None or h.falls_between("sel_ring", selected, h.plant.time):
        problems.append("sel_ring fell")
    report(test, True, ", ".join(figures), problems)


@cocotb.test()
async def ratio_writes_10_16(dut):
    await writes_case(dut, "ratio_writes_10_16", 10, 16, (2, 5, 11, 20))


@cocotb.test()
async def ratio_writes_15_16(dut):
    await writes_case(dut, "ratio_writes_15_16", 15, 16, (3, 8, 20))


# ----------------------------------------------------------------------------
# Loss of reference
# ----------------------------------------------------------------------------

@cocotb.test()
async def lor_in_lock(dut):
    h, tuning = await start(dut, 16)
    await settle_lock(h, h.release)
    problems = []
    if h.outputs["lock"] != 1:
        problems.append("no lock before the reference stopped")

    stop, flag, code = await lose_reference(h)
    if flag is None:
        report("lor_in_lock", False, "no lor within 2 us of the stop", problems)
        return
    edges = h.reference.missing(stop, flag)
    period = 1 / (16 * h.reference.fref)
    drift = h.period_deviation(flag, flag + LOR_HOLD, period)
    if edges > LOR_EDGES:
        problems.append(f"{edges} edges missed")
    pumping = [s for s in h.samples if s.time > flag + h.reference.period and s.outputs["pump_en"]]
    if h.outputs["pump_en"] or pumping:
        problems.append("pump enabled under lor")

    # The code must hold through the stop and through the returning edges
    # that arrive while lor is still high, apart from the sigma-delta's dither
    back = h.plant.time
    h.plant.resume_reference()
    await settle_lock(h, back)
    frozen = {s.outputs["dac"] for s in h.samples if s.time >= flag and s.outputs["lor"]} | {code}
    if max(frozen) - min(frozen) > 1:
        problems.append(f"code moved under lor ({min(frozen)} to {max(frozen)})")
    if h.outputs["lor"]:
        problems.append("lor still high after the return")
    lock_time, figure, issues = lock_check(h, tuning, 16, back)
    problems += [f"return: {issue}" for issue in issues]
    if len(set(h.codes(back, h.plant.time))) < 2:
        problems.append("code still frozen after the return")
    report("lor_in_lock", True,
           f"lor after {edges} edges, drift {100 * drift:.3f} %, code {code}, relock {lock_time / US:.2f} us",
           problems, lor_edges=edges, lor_drift_pct=100 * drift)


@cocotb.test()
async def gap_in_search(dut):
    # 200 ns without the reference inside the third count window of the search
    h, tuning = await start(dut, 16)
    gap_start = h.release + 222 * h.reference.period
    h.reference.gap(gap_start, 200e-9)
    back = gap_start + 200e-9
    await h.run(back - h.plant.time)
    await settle_lock(h, back)
    lock_time, figure, problems = lock_check(h, tuning, 16, back)
    report("gap_in_search", True, f"from the return: {figure}", problems)


# ----------------------------------------------------------------------------
# Accumulator clamps and readback
# ----------------------------------------------------------------------------

async def clamp_case(dut, test, band, preset, level, end_code):
    h, _ = await start(dut, 16, writes=((ADDR_PRESET_LO, preset & 0xFF), (ADDR_PRESET_HI, preset >> 8),
                                         (ADDR_CONTROL, (band << 5) | 0b011)))
    h.lead_force = level
    await h.run_until(lambda: h.outputs["pump_en"] == 1, 20 * US)
    begin = h.plant.time
    await h.run(600 * h.reference.period)
    codes = h.codes(begin, h.plant.time)
    wraps = sum(abs(b - a) > 512 for a, b in zip(codes, codes[1:]))
    backwards = max((a - b if level else b - a) for a, b in zip(codes, codes[1:]))
    final = h.outputs["dac"]
    problems = []
    if wraps:
        problems.append(f"{wraps} wraps")
    if final != end_code:
        problems.append(f"ends at {final}")
    report(test, True, f"code {codes[0]} to {final}, largest step back {backwards}", problems)


@cocotb.test()
async def clamp_top(dut):
    await clamp_case(dut, "clamp_top", 7, 1015, 1, 1023)


@cocotb.test()
async def clamp_bottom(dut):
    await clamp_case(dut, "clamp_bottom", 0, 8, 0, 0)


@cocotb.test()
async def readback_511_512(dut):
    # The reference puts band 4's lock code at 512, so the accumulator's
    # integer part dithers between 511 and 512 while it is read.
    _, tuning, _ = plant_setup()
    fref = tuning.frequency(4, 512) / 16
    h, _ = await start(dut, 16, fref=fref)
    await settle_lock(h, h.release)
    torn, seen, reads = 0, set(), 100
    for _ in range(reads):
        # Software leaves the code bytes between pairs, which lets the shadow follow again
        h.read(ADDR_STATUS)
        low = h.read(ADDR_CODE_LO)
        high = h.read(ADDR_CODE_HI)
        await h.bus_done(high)
        value = (high.value & 0x3) << 8 | low.value

        # The shadow holds the accumulator's integer part from the edge before
        # the low byte is addressed, and the DAC code can sit one above it.
        window = h.codes(low.time - 2 * h.reference.period, high.time)
        seen |= set(window)
        torn += not min(window) - 1 <= value <= max(window)
    problems = []
    if not {511, 512} <= seen:
        problems.append(f"code did not dither across 511 and 512 (saw {sorted(seen)[:6]})")
    report("readback_511_512", torn == 0, f"{torn} torn of {reads} reads", problems)


# ----------------------------------------------------------------------------
# Drift after lock
# ----------------------------------------------------------------------------

@cocotb.test()
async def drift_band_step(dut):
    # The reference puts band 4's lock code near 680, and the map then drifts
    # down until band 4 at code 1023 is 1.5% short of the target. The tracking
    # step is raised to 16 LSB through the step register so that the drift
    # fits in 280 us of simulated time.
    _, tuning, _ = plant_setup()
    fref = tuning.frequency(4, 680) / 16
    h, tuning = await start(dut, 16, fref=fref, writes=((ADDR_STEP, 4),))
    await settle_lock(h, h.release)
    band, code = h.outputs["band"], h.outputs["dac"]
    amount = 0.985 * 16 * fref / tuning.frequency(band, 1023) - 1
    begin = h.plant.time
    h.plant.set_drift(240 * US, amount)
    await h.run(280 * US)
    _, figure, problems = lock_check(h, tuning, 16, begin, limit=280 * US, band_check=False)
    if h.outputs["band"] != band + 1:
        problems.append(f"band {band} to {h.outputs['band']}")
    codes = h.codes(begin, h.plant.time)
    if any(abs(b - a) > 512 for a, b in zip(codes, codes[1:])) and h.outputs["band"] == band:
        problems.append("code wrapped")
    lock_low = sum(1 for s in h.samples if s.time > begin and not s.outputs["lock"])
    if lock_low:
        problems.append(f"lock fell for {lock_low} cycles")
    swing = h.period_deviation(begin, h.plant.time, 1 / (16 * fref))
    report("drift_band_step", True,
           f"drift {100 * amount:.1f} %, band {band} to {h.outputs['band']}, code {code} to {h.outputs['dac']}, "
           f"lock low {lock_low} cycles, largest period error {100 * swing:.2f} %", problems)



# ----------------------------------------------------------------------------
# Warm start from a stored code
# ----------------------------------------------------------------------------

WARM_OFFSET  = -8              # preset from the lock code at the start, codes
WARM_BEHIND  = 300e-12         # reference behind the divider at the first edge pair
WARM_LIMIT   = 10              # largest code excursion from the settled code
PLACE_TOL    = 20e-12
PLACE_PASSES = 5
SHIFT_CYCLES = 20


def lock_code(tuning, band, target):
    table = np.array([tuning.frequency(band, code) for code in range(1024)])
    if not table[0] <= target <= table[-1]:
        raise HarnessError(f"{target / 1e6:.1f} MHz lies outside band {band}")
    return float(np.interp(target, table, np.arange(1024)))


async def warm_run(dut, band, preset, shift):
    """One warm start, with the reference moved by shift inside the start wait.

    Returns the harness, the tuning map, the time of pump_en, and the
    reference less the divider at the first edge pair after pump_en.
    """
    h, tuning = await start(dut, 16, writes=((ADDR_PRESET_LO, preset & 0xFF), (ADDR_PRESET_HI, preset >> 8),
                                             (ADDR_CONTROL, (band << 5) | 0b01011)))
    h.reference.phase_step(h.release + SHIFT_CYCLES * h.reference.period, shift)
    if not await h.run_until(lambda: h.outputs["pump_en"] == 1, 3 * US):
        raise HarnessError("pump_en did not rise")
    pump = h.plant.time
    await h.run(1.5 * h.reference.period)
    reference = next(t for t in h.plant.ref_rises if t > pump)
    divider = next(t for t in h.plant.div_rises if t > pump)
    return h, tuning, pump, reference - divider


@cocotb.test()
async def warm_start_16(dut):
    # The stored code is taken as the lock code at the bias level of the pump
    # start, which a calibration under the same conditions would have read.
    # The divider runs free until pump_en, so the reference is moved in the
    # start wait and the first edge pair is placed from the run before.
    loop, tuning, _ = plant_setup()
    target = 16 * loop.fref
    band = expected_band(tuning, target)
    h, tuning, pump, error = await warm_run(dut, band, int(round(lock_code(tuning, band, target))), 0.0)
    stored = lock_code(tuning, band, target / h.plant.bias)
    preset = int(round(stored)) + WARM_OFFSET

    shift = 0.0
    for _ in range(PLACE_PASSES):
        h, tuning, pump, error = await warm_run(dut, band, preset, shift)
        if abs(error - WARM_BEHIND) <= PLACE_TOL:
            break
        after = next(t for t in h.plant.div_rises if t > pump + 0.5 * h.reference.period)
        shift += after + WARM_BEHIND - pump - h.reference.period
    else:
        raise HarnessError(f"start error {error * 1e12:.0f} ps, wanted {WARM_BEHIND * 1e12:.0f} ps")

    # Acquisition and lock
    problems = []
    await h.run_until(lambda: int(dut.sequencer.phase.value) == 3, 4 * h.reference.period)
    first_shift = int(dut.sequencer.acquire_shift.value)
    if first_shift != 8:
        problems.append(f"first step 2^{first_shift} LSB")
    await settle_lock(h, pump)
    lock_time, figure, issues = lock_check(h, tuning, 16, pump)
    problems += issues
    if h.outputs["band"] != band:
        problems.append(f"band moved from {band} to {h.outputs['band']}")

    settled = h.codes(h.plant.time - CHECK_SPAN, h.plant.time)
    final = sum(settled) / len(settled)
    codes = h.codes(pump, h.plant.time)
    excursion = max(abs(code - final) for code in codes)
    missed = [] if excursion < WARM_LIMIT else [f"code excursion {excursion:.1f} codes"]
    report("warm_start_16", True,
           f"preset {preset - stored:+.1f} codes from {stored:.1f}, reference {error * 1e12:+.0f} ps behind, "
           f"code {min(codes)} to {max(codes)}, settled {final:.1f}, largest excursion {excursion:.1f} codes; "
           f"{figure} from pump_en", problems + missed, lock_us=lock_time / US, excursion_codes=excursion,
           only_excursion=bool(missed) and not problems)

# ----------------------------------------------------------------------------
# Supply and temperature drift from block runs
# ----------------------------------------------------------------------------

# The supply falls from 1.80 to 1.71 V in three steps of 30 mV, and the die
# then cools or heats to the end of its range. A packaged die is taken to need
# at least 100 ms for that swing. The bench compresses the ramp 250 times and
# raises the tracking step 4 times through the step register, to 16 LSB a
# cycle, so that the drift still asks for about half of what tracking follows.
DRIFT_MAPS       = ROOT / "tests" / "cases" / "drift_tt.json"
SUPPLY_STEPS     = 3
SUPPLY_EDGE      = 1 * US
SUPPLY_SPACING   = 20 * US
TEMPERATURE_TIME = 100e-3
TEMPERATURE_RAMP = 400 * US
DRIFT_SETTLE     = 20 * US
DRIFT_STEP       = 4
TRACK_CODES_US   = 2**DRIFT_STEP / 256 * 50


def drift_path(codes, maps, supply, final):
    """Times and maps of the supply steps and then the temperature ramp."""
    times, tables = [0.0], [maps["lock"]]
    for step in range(1, SUPPLY_STEPS + 1):
        tables.append(blend(maps["lock"], maps[supply], step / SUPPLY_STEPS))
        times.append(times[-1] + SUPPLY_EDGE)
        tables.append(tables[-1])
        times.append(times[-1] + SUPPLY_SPACING)
    tables.append(maps[final])
    times.append(times[-1] + TEMPERATURE_RAMP)
    return times, [MapTuning(table, codes) for table in tables]


def outages(samples, begin):
    """(fall, length) of each span with lock low after a time, and whether lock is low at the end."""
    spans, fell = [], None
    for sample in samples:
        if sample.time <= begin:
            continue
        if not sample.outputs["lock"] and fell is None:
            fell = sample.time
        elif sample.outputs["lock"] and fell is not None:
            spans.append((fell - begin, sample.time - fell))
            fell = None
    return spans, fell is not None


async def drift_case(dut, test, ratio, supply, final, expect):
    codes, maps = load_maps(DRIFT_MAPS)
    loop, _, bias_tau = plant_setup()
    target = ratio * loop.fref
    band, lock_code, needed, due = band_step(codes, maps["lock"], maps[final], target)
    _, _, after_supply, _ = band_step(codes, maps["lock"], maps[supply], target)
    low, high = drift_shift(maps["lock"], maps[final])
    if due != expect:
        report(test, False, f"band {band} needs code {needed:.0f} after the drift, so the step due is {due}, "
                            f"not {expect}")
        return
    times, path = drift_path(codes, maps, supply, final)
    tuning = TuningTable.sample(path[0])

    h = Harness(dut, loop, tuning, bias_tau)
    await h.start()
    h.write(ADDR_RATIO, ratio, wait=WRITE_SETTLE)
    h.write(ADDR_STEP, DRIFT_STEP)
    await settle_lock(h, h.release)
    _, _, issues = lock_check(h, tuning, ratio, h.release)
    problems = [f"before the drift: {issue}" for issue in issues]
    start_band, start_code = h.outputs["band"], h.outputs["dac"]

    begin = h.plant.time
    h.plant.set_map_drift(times, path)
    await h.run(times[-1] + DRIFT_SETTLE)
    _, _, issues = lock_check(h, tuning, ratio, begin, limit=math.inf, band_check=False)
    problems += [issue for issue in issues if issue != "lock low at the end"]

    spans, low_at_end = outages(h.samples, begin)
    if low_at_end:
        problems.append("lock low at the end")
    longest = max((length for _, length in spans), default=0.0)
    if longest > LOCK_LIMIT:
        problems.append(f"relock after {longest / US:.2f} us")
    final_band, final_code = h.outputs["band"], h.outputs["dac"]
    if final_band != start_band + due:
        problems.append(f"band {start_band} to {final_band}, expected {start_band + due}")
    seen = h.codes(begin, h.plant.time)
    if min(seen) <= 0 or max(seen) >= 1023:
        problems.append(f"code reached a clamp ({min(seen)} to {max(seen)})")
    if not NEAR_LOW < final_code < NEAR_HIGH:
        problems.append(f"final code {final_code} at a band end")

    stepped = next((s.time - begin for s in h.samples if s.time > begin and s.outputs["band"] != start_band),
                   None)
    swing = h.period_deviation(begin, h.plant.time, 1 / target)
    rate = abs(needed - after_supply) / TEMPERATURE_RAMP / 1e6
    falls = ", ".join(f"{fall / US:.1f}" for fall, _ in spans)
    held = "lock held" if not spans else f"lock fell at {falls} us, longest {longest / US:.2f} us"
    when = f" at {stepped / US:.1f} us" if stepped is not None else ""
    report(test, True,
           f"ratio {ratio}, map {100 * low:+.1f} to {100 * high:+.1f} %, band {start_band} to {final_band}{when}, "
           f"code {start_code} to {final_code}, {held}, largest period error {100 * swing:.2f} %, "
           f"ramp {rate:.2f} codes/us against tracking {TRACK_CODES_US:.2f}, compressed "
           f"{TEMPERATURE_TIME / TEMPERATURE_RAMP:.0f} times", problems,
           band_step_us=None if stepped is None else stepped / US,
           relock_us=longest / US, period_error_pct=100 * swing)


@cocotb.test()
async def drift_cold_band_step(dut):
    await drift_case(dut, "drift_cold_band_step", 16, "low", "low_cold", 1)


@cocotb.test()
async def drift_hot_in_band(dut):
    await drift_case(dut, "drift_hot_in_band", 15, "low", "low_hot", 0)

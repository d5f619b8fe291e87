# ============================================================================
# __main__.py   loop bench modes and their side-by-side runs
# ============================================================================

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches.loop.deck import own_netlist
from benches.loop.figures import agreement, fitted_step, power_figures
from benches.loop.runs import (Preset, choose_preset, first_codes, lock_run, pump_cycle, selected_power,
                               settling_calibration, settling_run, transistor_run)
from benches.loop.settings import (PRESET_GIVEN, PRESET_OFFSET, RATIO, SETTLE_CYCLES, BenchError,
                                   environment, figure, log)
from benches.loop.start import direction, start_code
from model import measure


def fitted_blocks():
    from model import blocks
    return blocks.measure_blocks(blocks.Environment.from_signoff())


def preset(env, fitted=None):
    if PRESET_GIVEN:
        band, code, slope, gain = (float(value) for value in PRESET_GIVEN.split(","))
        chosen = Preset(int(band), code, slope, gain)
    else:
        chosen = choose_preset(env, fitted or fitted_blocks())
    figure("ratio", RATIO)
    figure("preset_band", chosen.band)
    figure("preset_code", chosen.code)
    figure("preset_residual_codes", abs(chosen.code - round(chosen.code)))
    figure("ring_mhz_per_code", chosen.slope / 1e6)
    figure("ring_loglog_gain", chosen.gain)
    return chosen


def settling_chain(env, chosen, gains, pump, fitted, calibrated):
    measured = settling_run(env, chosen.band, chosen.code, gains, pump, calibrated)
    model = fitted_step(fitted, chosen.code)
    if model is not None:
        agreement(measured, model)


def transistor_chain(env, chosen, offset, pump):
    return transistor_run(env, chosen, offset, pump), selected_power(env, chosen)


def side_by_side(*jobs):
    """Run each (function, arguments) on a worker of its own.

    Returns their results, or raises the first error once all have ended.
    """
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
    errors = [future.exception() for future in futures if future.exception() is not None]
    for error in errors[1:]:
        log(f"loop bench: {error}")
    if errors:
        raise errors[0]
    return [future.result() for future in futures]


def loop(env):
    """Preset, then the transistor run beside the settling run and its comparison.

    The fitted ring is calibrated at the preset run's codes while that runs.
    The two runs then share only the band, code, gains and the pump's start
    cycle; the transistor run's worker goes on to the output buffer's power
    with the ring selected.
    """
    own_netlist(env)
    fitted = fitted_blocks()
    band, codes = first_codes(fitted)
    gains = fitted.ring_gains(RATIO, codes[1])
    chosen, totals = side_by_side((preset, (env, fitted)),
                                  (settling_calibration, (env, band, codes, gains)))
    offset = direction(env) * PRESET_OFFSET
    pump = pump_cycle(env, chosen.band, start_code(chosen.code, offset))
    (run, output), _ = side_by_side((transistor_chain, (env, chosen, offset, pump)),
                                    (settling_chain, (env, chosen, gains, pump, fitted, (codes, totals))))
    power_figures(run, output)


def transistor(env):
    chosen = preset(env)
    offset = direction(env) * PRESET_OFFSET
    pump = pump_cycle(env, chosen.band, start_code(chosen.code, offset))
    power_figures(transistor_run(env, chosen, offset, pump), selected_power(env, chosen))


def full(env):
    chosen = preset(env)
    pump = pump_cycle(env, chosen.band, start_code(chosen.code, -PRESET_OFFSET))
    power_figures(lock_run(env, chosen, pump, step_cycle=SETTLE_CYCLES, name="full"),
                  selected_power(env, chosen))


MODES = {
    "loop":       loop,
    "transistor": transistor,
    "full":       full,
    "preset":     preset,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise BenchError(f"usage: python3 -m benches.loop {'|'.join(MODES)}")
    env = environment()
    started = time.time()
    MODES[argv[1]](env)
    figure("wall_s", time.time() - started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, ValueError) as error:
        log(f"loop bench: {error}")
        sys.exit(1)

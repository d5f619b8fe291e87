# ============================================================================
# model_bench.py   block figures, fitted loop, bandwidth and peaking
# ============================================================================

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks as block_runs  # noqa: E402
from model import bias_response  # noqa: E402
from benches.logic import cold_start  # noqa: E402
from model import noise  # noqa: E402
from model.loop import bandwidth_peaking, crossover, integral_zero, limit_cycle  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.registers import STEP_SHIFT  # noqa: E402

STEP_SHIFTS     = range(0, 5)
SWEEP_RATIOS    = (10, 16)
INTEGRAL_BUDGET = 4e-12      # rms, integral path line of the jitter budget
PEAKING_LIMIT   = 1.5        # dB


def log(message):
    print(message, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Edge error sigma
# ----------------------------------------------------------------------------

def estimate(measured, params):
    """Noise estimate for one loop, and the rms edge error at the detector.

    The bang-bang gain is linearised at that edge error, which the shaped
    noise itself sets, so noise.evaluate iterates the two to agreement. The
    noise sources are measured once at 800 MHz and serve every ratio.
    """
    result = noise.evaluate(measured, params)
    value = result["sigma_ps"] * 1e-12
    if not value > 0:
        raise MeasureError(f"noise estimate gave sigma {value}")
    return result, value


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def cases(blocks):
    """Ratios 10 and 16, and the ratios whose lock codes are lowest and highest."""
    codes = {ratio: case.code for ratio, case in blocks.cases.items()}
    return [("ratio 10", 10), ("ratio 16", 16),
            ("lowest code", min(codes, key=codes.get)), ("highest code", max(codes, key=codes.get))]


def choose_step(rows, budget=INTEGRAL_BUDGET, peaking=PEAKING_LIMIT):
    """Largest shift whose limit cycle and peaking hold at every ratio swept.

    rows: (shift, ratio, rms, peaking_db). None when no shift holds.
    """
    if not rows:
        raise MeasureError("no step sweep rows")
    shifts = sorted({row[0] for row in rows})
    good = [shift for shift in shifts
            if all(rms <= budget and level <= peaking for s, _, rms, level in rows if s == shift)]
    return max(good) if good else None


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(env):
    started = time.time()
    workdir = Path(env["dir"])
    corner = block_runs.Environment(dir=workdir, header=env["header"], netlist=env["netlist"],
                                    vdd=env["vdd"], corner=env["corner"])
    blocks = block_runs.measure_blocks(corner)
    print_blocks(blocks)
    noise_started = time.time()
    measured = noise.measure_corner(env, workdir / "noise")

    estimates = {}
    for label, ratio in cases(blocks):
        result, value = estimate(measured, blocks.loop(ratio, step_shift=STEP_SHIFT))
        estimates[ratio] = result, value
        params = blocks.loop(ratio, step_shift=STEP_SHIFT, sigma=value)
        bandwidth, peaking = bandwidth_peaking(params)
        case = blocks.cases[ratio]
        log(f"{label}: ratio {ratio}, band {case.band}, code {case.code:.1f}, sigma {value * 1e12:.2f} ps")
        figure("bandwidth_mhz", bandwidth / 1e6)
        figure("peaking_db", peaking)
        figure("sigma_ps", value * 1e12)
        figure("kp_mhz_per_v", params.gain / 1e6)
        figure("icp_ua", params.icp * 1e6)
        figure("r_kohm", params.r / 1e3)
        figure("c_pf", params.c * 1e12)
        figure("fc_mhz", crossover(params) / 1e6)
        figure("ripple_pole_mhz", blocks.ripple_pole / 1e6)
        figure("saturation_mhz", params.limit / 1e6)
        figure("kdac_khz_per_code", params.kdac / 1e3)
        figure("zero_khz", integral_zero(params) / 1e3)

    # jitter at 800 MHz with the fitted loop
    result, value = estimates[16]
    result.update(corner=env["corner"], vdd=env["vdd"], temp_c=os.environ.get("SIGNOFF_TEMP", ""),
                  wall_s=time.time() - noise_started)
    noise.save(result, workdir / "noise_estimate.json")
    for line in noise.report(result):
        if line.startswith(("jitter_", "isf_")):
            print(line, flush=True)
    for name, ps in result["devices_ps"].items():
        log(f"jitter from {name}: {ps:.2f} ps")

    step_sweep(blocks, measured)
    lock_figures(blocks, blocks.loop(16, step_shift=STEP_SHIFT, sigma=value), workdir, env)
    figure("model_wall_s", time.time() - started)
    return 0


def lock_start(env):
    """Bias start for the lock run: the bias_release bench's measured response
    where one is kept for the corner at its supply and temperature
    (model/bias_release/), else the first-order start with instant band
    switches."""
    temp = os.environ.get("SIGNOFF_TEMP")
    response = bias_response.for_corner(env["corner"], env["vdd"], float(temp) if temp else None)
    if response is None:
        log(f"lock run: no measured bias response at {env['corner']}, "
            f"first-order start with {cold_start.BIAS_TAU * 1e9:.0f} ns")
        return cold_start.BIAS_TAU
    log(f"lock run: measured bias response from {response.source}")
    return response.to_dict()


def lock_figures(blocks, params, workdir, env):
    """Cold start and loss of reference, the logic in cocotb around the plant.

    Only the lock run takes the measured bias response; the loss of
    reference keeps the first-order start, whose figures come long after it.
    """
    worst, rows = cold_start.lock_time_us(blocks, params, bias_tau=lock_start(env),
                                          build_dir=workdir / "cold_start")
    log(cold_start.table(rows))
    figure("lock_us", worst)
    edges, drift = cold_start.loss_of_reference(blocks, params, build_dir=workdir / "reference_loss")
    figure("lor_edges", edges)
    figure("lor_drift_pct", drift)


def step_sweep(blocks, measured):
    rows = []
    for ratio in SWEEP_RATIOS:
        for shift in STEP_SHIFTS:
            params = blocks.loop(ratio, step_shift=shift)
            rms, peak = limit_cycle(params)
            _, value = estimate(measured, params)
            params = blocks.loop(ratio, step_shift=shift, sigma=value)
            _, peaking = bandwidth_peaking(params)
            zero = integral_zero(params)
            rows.append((shift, ratio, rms, peaking))
            log(f"step shift {shift}, ratio {ratio}: limit cycle {rms * 1e12:.2f} ps rms, "
                f"{peak * 1e12:.2f} ps peak, sigma {value * 1e12:.2f} ps, zero {zero / 1e3:.0f} kHz, "
                f"fc {crossover(params) / 1e6:.3f} MHz (fc/zero {crossover(params) / zero:.2f}), "
                f"peaking {peaking:.2f} dB")
            figure("step_limit_cycle_rms_ps", rms * 1e12)
            figure("step_limit_cycle_peak_ps", peak * 1e12)
            figure("step_zero_over_fc", zero / crossover(params))
            figure("step_peaking_db", peaking)
    chosen = choose_step(rows)
    figure("step_shift_chosen", -1 if chosen is None else chosen)
    if chosen is None:
        log("no step shift keeps the limit cycle within 4 ps and the peaking within 1.5 dB")


def print_blocks(blocks):
    for band in block_runs.BANDS:
        figure("ring_low_mhz", blocks.ring[band, 0] / 1e6)
        figure("ring_high_mhz", blocks.ring[band, -1] / 1e6)
    figure("ring_fit_residual_pct", blocks.ring_residual * 100)
    figure("dac_step_na", blocks.dac_step * 1e9)
    figure("dac_full_scale_ua", (blocks.idac[-1] - blocks.idac[0]) * 1e6)
    figure("icp_up_ua", blocks.icp_up * 1e6)
    figure("icp_dn_ua", blocks.icp_dn * 1e6)
    figure("icp_mismatch_pct", abs(blocks.mismatch) * 100)
    figure("filter_r_kohm", blocks.r / 1e3)
    figure("filter_c_pf", blocks.c * 1e12)
    for ratio, case in blocks.cases.items():
        log(f"ratio {ratio}: band {case.band}, code {case.code:.1f}, itrack {case.isum * 1e6:.2f} uA, "
            f"ring {case.kf * 1e-12:.3f} MHz/uA, gm {case.transfer.gm * 1e6:.3f} uA/V, "
            f"limit {case.transfer.limit * 1e6:.3f} uA, offset {case.transfer.offset * 1e3:.1f} mV, "
            f"Kp {case.kp / 1e6:.1f} MHz/V, DAC {case.kdac / 1e3:.1f} kHz/code")
        figure("gm_ua_per_v", case.transfer.gm * 1e6)
        figure("gm_limit_ua", case.transfer.limit * 1e6)
        figure("gm_offset_mv", abs(case.transfer.offset) * 1e3)
        figure("gm_ramp_lag_mv", abs(case.transfer.lag) * 1e3)
    top = blocks.cases[max(block_runs.RATIOS)]
    figure("ring_copy_gain", blocks.copy)
    figure("kp_direct_mhz_per_v", blocks.kp_direct / 1e6)
    figure("kp_direct_agree_pct", abs(top.kp / blocks.kp_direct - 1) * 100)
    for name, seconds in blocks.seconds.items():
        log(f"{name} runs: {seconds:.0f} s")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    from benches.loop.settings import BenchError, environment

    try:
        sys.exit(run(environment()))
    except (BenchError, MeasureError, ValueError) as error:
        log(f"model bench: {error}")
        sys.exit(1)

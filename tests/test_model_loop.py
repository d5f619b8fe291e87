# ============================================================================
# test_model_loop.py   tests of the linear and sampled loop models
# ============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from model.loop import (Loop, bandwidth_peaking, crossover as crossover_hz, integral_zero, limit_cycle, lock_error, open_loop,
                        simulate, step_response)
from model.measure import MeasureError


def crossover(params):
    """Proportional loop gain in rad/s."""
    return params.icp * params.r * params.gain / params.ratio


# ----------------------------------------------------------------------------
# Linear model
# ----------------------------------------------------------------------------

def test_first_order_loop():
    params = replace(Loop(), c=0.0, step=0)
    bandwidth, peaking = bandwidth_peaking(params)
    assert bandwidth == pytest.approx(crossover(params) / (2 * math.pi), rel=1e-6)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_first_order_loop_scales_with_ratio():
    params = replace(Loop(), c=0.0, step=0, kp=100e6)
    low, _ = bandwidth_peaking(replace(params, ratio=10))
    high, _ = bandwidth_peaking(replace(params, ratio=16))
    assert low / high == pytest.approx(1.6, rel=1e-6)


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_second_order_textbook(zeta):
    base = replace(Loop(), step=0)
    gain = crossover(base)
    tau = 1 / (4 * zeta**2 * gain)
    params = replace(base, c=tau / base.r)
    natural = math.sqrt(gain / tau)

    bandwidth, peaking = bandwidth_peaking(params)
    expected = natural * math.sqrt(1 - 2 * zeta**2 + math.sqrt(4 * zeta**4 - 4 * zeta**2 + 2)) / (2 * math.pi)
    assert bandwidth == pytest.approx(expected, rel=1e-5)
    assert peaking == pytest.approx(-20 * math.log10(2 * zeta * math.sqrt(1 - zeta**2)), abs=1e-4)


def test_integral_gain_magnitude_and_delay():
    params = replace(Loop(), r=0.0)
    f = 300e3
    ramp = math.sqrt(2 / math.pi) / params.sigma * params.step / 256 * params.kdac * params.fref
    gain = open_loop(params, f)
    assert abs(gain) == pytest.approx(ramp / (params.fout * (2 * math.pi * f) ** 2), rel=1e-9)
    assert np.angle(gain * np.exp(2j * math.pi * f * 0.5 / params.fref)) == pytest.approx(math.pi, abs=1e-9)


def test_integral_gain_follows_step_over_sigma():
    same = bandwidth_peaking(replace(Loop(), step=2, sigma=2e-12))
    assert bandwidth_peaking(replace(Loop(), step=1, sigma=1e-12)) == pytest.approx(same, rel=1e-6)
    weaker = bandwidth_peaking(replace(Loop(), step=1, sigma=2e-12))
    assert weaker[0] < same[0] and weaker[1] < same[1]


def test_crossover_is_the_first_order_bandwidth():
    params = replace(Loop(), c=0.0, step=0, kp=96e6)
    assert bandwidth_peaking(params)[0] == pytest.approx(crossover_hz(params), rel=1e-6)
    assert crossover_hz(params) == pytest.approx(crossover(params) / (2 * math.pi), rel=1e-12)
    assert crossover_hz(replace(params, ratio=10)) == pytest.approx(1.6 * crossover_hz(params), rel=1e-12)


def test_integral_zero_meets_the_proportional_path():
    params = replace(Loop(), c=0.0, delay=0.0, kp=96e6, sigma=5e-12, step=2)
    zero = integral_zero(params)
    proportional = abs(open_loop(replace(params, step=0), zero))
    integral = abs(open_loop(replace(params, icp=0.0), zero))
    assert integral == pytest.approx(proportional, rel=1e-9)
    assert integral_zero(replace(params, step=4)) == pytest.approx(2 * zero, rel=1e-12)
    assert integral_zero(replace(params, sigma=10e-12)) == pytest.approx(zero / 2, rel=1e-12)


def test_measured_saturation_replaces_the_share():
    params = replace(Loop(), saturation=11e6)
    assert params.limit == 11e6
    assert Loop().limit == pytest.approx(0.015 * 800e6)


def test_gain_from_weak_inversion():
    params = Loop()
    assert params.gain == pytest.approx(800e6 * 0.015 / (2 * 1.4 * 0.026), rel=1e-12)
    assert replace(params, ratio=10).gain == pytest.approx(params.gain * 10 / 16, rel=1e-12)


# ----------------------------------------------------------------------------
# Sampled model
# ----------------------------------------------------------------------------

def frozen():
    """Proportional path alone, with the DAC on a whole code so nothing dithers."""
    return replace(Loop(), step=0, lock_code=500.0)


def test_locked_start_stays_locked():
    run = simulate(frozen(), 50)
    assert lock_error(run) < 1e-15


def test_proportional_error_area():
    # A type-1 loop's error integrates to minus the step over its loop gain
    params = frozen()
    run = simulate(params, 300, ref_step_at=20, ref_step_s=10e-12)
    area = np.sum(run.error[20:]) / params.fref
    assert area == pytest.approx(-10e-12 / crossover(params), rel=0.01)


def test_proportional_first_period():
    params = frozen()
    step = step_response(params, before=80, after=200, step_s=10e-12, band=0.5e-12)
    tau = params.r * params.c
    period = 1 / params.fref
    shift = params.gain * params.icp * 10e-12 / params.c * (tau / period) * (1 - math.exp(-period / tau))
    first = 1 / period - 1 / step.run.period[step.at]
    assert first == pytest.approx(shift / params.ratio, rel=0.01)

    # Later pulses add to the charge left on C, so the peak comes after the first period
    assert step.peak_hz > 1.1 * first


@pytest.mark.parametrize("sign", [1, -1])
def test_step_direction(sign):
    step = step_response(frozen(), before=80, after=200, step_s=sign * 1e-9)
    run, at = step.run, step.at
    assert run.error[at] == pytest.approx(-sign * 1e-9, abs=10e-12)
    assert run.lead[at] == (sign < 0)
    assert np.sign(run.period[at] - 1 / 50e6) == sign
    assert 100e-9 < step.settle_s < 1e-6


def test_lead_is_reference_first():
    run = simulate(Loop(), 300, preset_code=495.0, acquire=True)
    nonzero = run.error != 0
    assert np.array_equal(run.lead[nonzero], (run.error[nonzero] > 0).astype(int))
    assert run.lead.min() == 0 and run.lead.max() == 1


def test_slow_ring_raises_code_by_the_step():
    params = replace(Loop(), icp=0.0, lock_code=520.0, step=2)
    run = simulate(params, 400, preset_code=500.0, initial_error_s=1e-12)
    assert np.all(run.lead[:-1] == 1)
    accumulator = 500 * 256 + params.step * np.arange(400)
    assert np.all(run.code - (accumulator >> 8) >= 0)
    assert np.all(run.code - (accumulator >> 8) <= 1)
    assert run.code[-1] in (503, 504)


def test_fast_ring_lowers_code():
    params = replace(Loop(), icp=0.0, lock_code=480.0, step=2)
    run = simulate(params, 400, preset_code=500.0, initial_error_s=-1e-12)
    assert np.all(run.lead[:-1] == 0)
    assert run.code[-1] in (496, 497)


def test_sigma_delta_mean_is_the_fraction():
    run = simulate(replace(Loop(), step=0, icp=0.0, lock_code=500.25), 401, preset_code=500.25)
    assert np.mean(run.code[1:]) == pytest.approx(500.25, abs=1e-12)
    assert set(run.code[1:]) == {500, 501}


def test_accumulator_clamps_at_the_top():
    params = replace(Loop(), icp=0.0, lock_code=1100.0, acquire_step=4096)
    run = simulate(params, 200, preset_code=1020.0, acquire=True)
    assert run.code.max() == 1023
    assert run.code[-1] == 1023


def test_accumulator_clamps_at_the_bottom():
    params = replace(Loop(), icp=0.0, lock_code=-50.0)
    run = simulate(params, 200, preset_code=3.0, acquire=True)
    assert run.code.min() == 0
    assert run.code[-1] == 0


@pytest.mark.parametrize("offset", [-20.0, 20.0])
def test_acquisition_locks(offset):
    params = Loop()
    run = simulate(params, 400, preset_code=params.lock_code + offset, acquire=True)
    assert lock_error(run) < 100e-12
    assert abs(np.mean(run.code[-128:]) - params.lock_code) < 1.0


def test_limit_cycle_of_a_frozen_loop_is_zero():
    rms, peak = limit_cycle(frozen(), 200, 50)
    assert rms == pytest.approx(0.0, abs=1e-18) and peak == pytest.approx(0.0, abs=1e-18)


def test_limit_cycle_grows_with_the_step():
    small_rms, small_peak = limit_cycle(replace(Loop(), step=1), 600, 200)
    large_rms, large_peak = limit_cycle(replace(Loop(), step=64), 600, 200)
    assert 0 < small_rms <= small_peak
    assert large_rms > small_rms and large_peak > small_peak
    with pytest.raises(MeasureError):
        limit_cycle(Loop(), 100, 90)


def test_bad_runs_raise():
    with pytest.raises(MeasureError):
        simulate(replace(Loop(), c=0.0), 10)
    with pytest.raises(MeasureError):
        simulate(Loop(), 1)
    with pytest.raises(MeasureError):
        simulate(Loop(), 10, initial_error_s=-15e-9)
    with pytest.raises(MeasureError):
        simulate(replace(Loop(), lock_code=7000.0), 10)

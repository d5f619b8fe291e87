# ============================================================================
# test_blocks.py   block measurements on made-up curves and maps
# ============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.blocks import (BlockError, Blocks, Case, Transfer, band_lock, charge, check_map, fit_rc,
                          fit_tanh, lock_point, mean_value, measurement_top, nearest_band, pump_currents,
                          ring_frequency, ring_gain, sum_table, tracking_copy)
from model.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

CODES = np.array([0, 256, 512, 768, 1023], dtype=float)


def made_up_map(unit=110e6):
    """Ring proportional to (3 + band + 1.8 code / 1024) units."""
    return np.array([[unit * (3 + band + 1.8 * code / 1024) for code in CODES] for band in range(8)])


# ----------------------------------------------------------------------------
# Transconductor curve
# ----------------------------------------------------------------------------

def tanh_curve(gm, limit, offset=0.015, bias=50e-9, span=0.4):
    dv = np.linspace(-span, span, 161)
    return dv, bias + limit * np.tanh(gm * (dv - offset) / limit)


def test_tanh_gain_and_limit():
    dv, current = tanh_curve(10e-6, 1.2e-6)
    fit = fit_tanh(dv, current)
    assert fit.gm == pytest.approx(10e-6, rel=1e-4)
    assert fit.limit == pytest.approx(1.2e-6, rel=1e-4)
    assert fit.offset == pytest.approx(0.015, abs=1e-5)
    assert fit.bias == pytest.approx(50e-9, abs=1e-10)


def test_tanh_keeps_the_sign():
    dv, current = tanh_curve(-10e-6, 1.2e-6, offset=0.0, bias=0.0)
    assert fit_tanh(dv, current).gm == pytest.approx(-10e-6, rel=1e-4)


def test_tanh_order_of_points_does_not_matter():
    dv, current = tanh_curve(6e-6, 0.8e-6)
    forward = fit_tanh(dv, current)
    backward = fit_tanh(dv[::-1], current[::-1])
    assert backward.gm == pytest.approx(forward.gm, rel=1e-9)


def test_tanh_short_sweep_fails():
    # the knee lies beyond a sweep of +-50 mV, so the limit is not measured
    dv, current = tanh_curve(10e-6, 1.2e-6, offset=0.0, span=0.05)
    with pytest.raises(MeasureError):
        fit_tanh(dv, current)


@pytest.mark.parametrize("garble", ["nan", "short", "flat"])
def test_tanh_garbled_fails(garble):
    dv, current = tanh_curve(10e-6, 1.2e-6)
    if garble == "nan":
        current[40] = np.nan
    elif garble == "short":
        dv, current = dv[:5], current[:5]
    else:
        current = np.full_like(dv, 1e-6)
    with pytest.raises(MeasureError):
        fit_tanh(dv, current)


def test_ramps_both_ways_cancel_the_lag():
    dv, current = tanh_curve(10e-6, 1.2e-6, offset=0.0, bias=0.0)
    rising = fit_tanh(dv - 0.006, current)
    falling = fit_tanh(dv + 0.006, current)
    both = blocks.both_ways(rising, falling)
    assert both.offset == pytest.approx(0.0, abs=1e-6)
    assert both.lag == pytest.approx(-0.006, abs=1e-6)
    assert both.gm == pytest.approx(10e-6, rel=1e-4)


# ----------------------------------------------------------------------------
# Filter node
# ----------------------------------------------------------------------------

def test_rc_from_impedance():
    f = np.geomspace(1e4, 1e9, 51)
    r, c = 20e3, 0.95e-12
    z = r / (1 + 2j * math.pi * f * r * c)
    fitted_r, fitted_c = fit_rc(f, z)
    assert fitted_r == pytest.approx(r, rel=1e-6)
    assert fitted_c == pytest.approx(c, rel=1e-6)


def test_rc_ignores_a_far_pole():
    f = np.geomspace(1e4, 1e9, 51)
    r, c = 34e3, 0.55e-12
    z = r / (1 + 2j * math.pi * f * r * c) / (1 + 2j * math.pi * f / 5e9)
    assert fit_rc(f, z)[1] == pytest.approx(c, rel=0.02)


@pytest.mark.parametrize("garble", ["nan", "open", "short"])
def test_rc_garbled_fails(garble):
    f = np.geomspace(1e4, 1e9, 51)
    z = 20e3 / (1 + 2j * math.pi * f * 20e3 * 1e-12)
    if garble == "nan":
        z[3] = np.nan
    elif garble == "open":
        z = -z
    else:
        f, z = f[:2], z[:2]
    with pytest.raises(MeasureError):
        fit_rc(f, z)


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

def test_pump_currents():
    skew, base = 2e-9, 3e-15
    charges = [base + 40e-6 * skew, base, base - 36e-6 * skew]
    up, down = pump_currents(charges, skew)
    assert up == pytest.approx(40e-6, rel=1e-9)
    assert down == pytest.approx(36e-6, rel=1e-9)


def test_pump_currents_swapped_skews_fail():
    skew = 2e-9
    charges = [-36e-6 * skew, 0.0, 40e-6 * skew]
    with pytest.raises(MeasureError):
        pump_currents(charges, skew)


def test_pump_currents_need_three_charges():
    with pytest.raises(MeasureError):
        pump_currents([1e-15, 0.0], 2e-9)
    with pytest.raises(MeasureError):
        pump_currents([1e-15, 0.0, np.nan], 2e-9)


def test_charge_of_a_pulse():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where((t > 2e-9) & (t < 4e-9), 40e-6, 0.0)
    assert charge(t, current, 1e-9, 6e-9) == pytest.approx(80e-15, rel=0.01)
    with pytest.raises(MeasureError):
        charge(t, current, 5e-9, 12e-9)


# ----------------------------------------------------------------------------
# Ring waveforms
# ----------------------------------------------------------------------------

def test_ring_frequency_of_a_square_wave():
    t = np.arange(0, 20e-9, 5e-12)
    wave = 0.9 + 0.9 * np.sign(np.sin(2 * math.pi * 812e6 * t + 0.3))
    assert ring_frequency(t, wave, 0.9, 3e-9) == pytest.approx(812e6, rel=1e-3)


def test_ring_frequency_needs_edges():
    t = np.arange(0, 20e-9, 5e-12)
    wave = 0.9 + 0.9 * np.sign(np.sin(2 * math.pi * 100e6 * t + 0.3))
    with pytest.raises(MeasureError):
        ring_frequency(t, wave, 0.9, 3e-9)
    with pytest.raises(MeasureError):
        ring_frequency(t, np.zeros_like(t), 0.9, 0.0)


def test_mean_value_of_a_ramp():
    t = np.linspace(0, 1, 101)
    assert mean_value(t, 2 * t, 0.5) == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(MeasureError):
        mean_value(t, t, 2.0)


# ----------------------------------------------------------------------------
# Tuning map
# ----------------------------------------------------------------------------

def test_band_lock_on_a_straight_band():
    table = made_up_map()
    target = 110e6 * (3 + 2 + 1.8 * 300 / 1024)
    assert band_lock(CODES, table[2], target) == pytest.approx(300, abs=1e-6)
    assert band_lock(CODES, table[2], 2e9) is None


def test_search_picks_the_mid_code_nearest():
    table = made_up_map()
    # band 3 locks at code 760 and band 4 at code 191; 760 is nearer to 512
    target = 110e6 * (3 + 3 + 1.8 * 760 / 1024)
    band, code = lock_point(CODES, table, target)
    assert band == 3 and code == pytest.approx(760, abs=1e-6)

    # band 3 at code 950 and band 4 at code 381; now band 4 is nearer
    target = 110e6 * (3 + 3 + 1.8 * 950 / 1024)
    band, code = lock_point(CODES, table, target)
    assert band == 4 and code == pytest.approx(950 - 1024 / 1.8, abs=1e-6)


def test_nearest_band_to_a_given_code():
    table = made_up_map()
    target = 110e6 * (3 + 3 + 1.8 * 800 / 1024)
    assert nearest_band(CODES, table, target, 0)[0] == 4
    assert nearest_band(CODES, table, target, 1023)[0] == 3


def test_target_outside_every_band_fails():
    with pytest.raises(MeasureError):
        lock_point(CODES, made_up_map(), 2e9)


@pytest.mark.parametrize("garble", ["nan", "falling", "shape"])
def test_garbled_map_fails(garble):
    table = made_up_map()
    if garble == "nan":
        table[3, 2] = np.nan
    elif garble == "falling":
        table[5] = table[5][::-1]
    else:
        table = table[:, :3]
    with pytest.raises(MeasureError):
        check_map(CODES, table)


def test_ring_gain_of_a_straight_ring():
    isum = np.linspace(30e-6, 120e-6, 16)
    curve = ring_gain(isum, 9.5e12 * isum)
    assert curve.deriv()(70e-6) == pytest.approx(9.5e12, rel=1e-6)
    with pytest.raises(MeasureError):
        ring_gain(isum[:3], 9.5e12 * isum[:3])
    with pytest.raises(MeasureError):
        ring_gain(-isum, 9.5e12 * isum)


def test_sum_table_from_end_points():
    ends = np.array([[30e-6, 48e-6], [40e-6, 58e-6]])
    dac = 18e-6 * CODES / 1023
    table = sum_table(ends, dac)
    assert table[1, 2] == pytest.approx(40e-6 + 18e-6 * 512 / 1023, rel=1e-9)
    assert table[0, 0] == pytest.approx(30e-6) and table[0, -1] == pytest.approx(48e-6)
    with pytest.raises(MeasureError):
        sum_table(ends, dac[::-1])
    with pytest.raises(MeasureError):
        sum_table(ends, dac[:3])


# ----------------------------------------------------------------------------
# Figures and the fitted loop
# ----------------------------------------------------------------------------

def made_up_blocks():
    table = made_up_map()
    result = Blocks(corner="tt", codes=CODES, table=table, isum=table / 9.5e12, idac=18e-6 * CODES / 1023,
                    ring=table[:, [0, -1]], ring_isum=table[:, [0, -1]] / 9.5e12,
                    icp_up=40e-6, icp_dn=36e-6, r=20e3, c=1e-12)
    for ratio in (10, 16):
        band, code = lock_point(CODES, table, ratio * 50e6)
        result.cases[ratio] = Case(ratio=ratio, band=band, code=code, isum=ratio * 50e6 / 9.5e12,
                                   kf=9.5e12, kdac=110e6 * 1.8 / 1024,
                                   transfer=Transfer(gm=10e-6, limit=1.2e-6, offset=0.0, bias=0.0, rms=0.0))
    return result


def test_blocks_figures():
    result = made_up_blocks()
    assert result.icp == pytest.approx(38e-6)
    assert result.mismatch == pytest.approx(4 / 38)
    assert result.dac_step == pytest.approx(18e-6 / 1023)
    assert result.ripple_pole == pytest.approx(1 / (2 * math.pi * 20e-9))
    assert result.frequency(2, 512) == pytest.approx(110e6 * (5 + 0.9), rel=1e-9)
    with pytest.raises(MeasureError):
        result.frequency(8, 0)
    with pytest.raises(MeasureError):
        result.frequency(0, 1024)


def test_blocks_loop():
    result = made_up_blocks()
    params = result.loop(16, sigma=4e-12, step_shift=2)
    assert params.gain == pytest.approx(9.5e12 * 10e-6)
    assert params.limit == pytest.approx(9.5e12 * 1.2e-6)
    assert params.icp == pytest.approx(38e-6)
    assert params.step == 4 and params.sigma == 4e-12
    assert params.lock_code == pytest.approx(result.cases[16].code)
    other = result.loop(16, code=0)
    assert other.lock_code == pytest.approx(params.lock_code - 1024 / 1.8, abs=1e-6)
    with pytest.raises(MeasureError):
        result.loop(13)


def tracked_blocks(track=2.0, kf=5.5e12):
    """Made-up blocks whose ring runs read itrack at `track` times Iband + Idac."""
    result = made_up_blocks()
    band_current = 10e-6 * (3 + np.arange(8))[:, None]
    result.ring_isum = track * (band_current + result.idac[[0, -1]][None, :])
    for case in result.cases.values():
        case.kf = kf
    return result


def test_ring_gains_from_the_map_and_the_runs():
    result = tracked_blocks()
    gains = result.ring_gains(16, result.cases[16].code)
    sum_gain = (110e6 * 1.8 / 1024) / (18e-6 / 1023)
    assert gains.sum_gain == pytest.approx(sum_gain, rel=1e-6)
    assert gains.copy == pytest.approx(5.5e12 / sum_gain, rel=1e-6)
    assert gains.track == pytest.approx(2.0, rel=1e-9)
    # a 1:1 tracking copy, and twice the gain for the transconductor current
    other = tracked_blocks(track=1.0, kf=11e12).ring_gains(16, result.cases[16].code)
    assert other.track == pytest.approx(1.0, rel=1e-9)
    assert other.copy == pytest.approx(2 * gains.copy, rel=1e-9)
    with pytest.raises(MeasureError):
        result.ring_gains(13, 500)


def test_tracking_copy_of_two_end_codes():
    dac = 18e-6 * CODES / 1023
    assert tracking_copy([60e-6, 96e-6], dac) == pytest.approx(2.0, rel=1e-9)
    assert tracking_copy([60e-6, 78e-6], dac) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("ends, dac", [
    ([60e-6, 96e-6], 18e-6 * CODES[::-1] / 1023),
    ([96e-6, 60e-6], 18e-6 * CODES / 1023),
    ([60e-6, math.nan], 18e-6 * CODES / 1023),
    ([0.0, 96e-6], 18e-6 * CODES / 1023),
    ([60e-6], 18e-6 * CODES / 1023),
    ([60e-6, 96e-6], 18e-6 * CODES[:3] / 1023),
])
def test_tracking_copy_garbled_fails(ends, dac):
    with pytest.raises(MeasureError):
        tracking_copy(ends, dac)


def test_measurement_top_splits_and_drops():
    text = measurement_top("enkfab_test", drop=("xdivider",), probes=("ring_out",))
    assert ".subckt enkfab_test " in text and ".ends enkfab_test" in text
    assert "xdivider" not in text
    assert "iprop_gm" in text and "isum_idac" in text and "vp_pump" in text
    with pytest.raises(BlockError):
        measurement_top("enkfab_test", drop=("xnothing",))


def test_top_ports_follow_the_subcircuit_line():
    ports = blocks.top_ports()
    assert ports[0] == "ref_in" and ports[-3:] == ["vddo", "vdd", "vss"]
    assert len(ports) == len(set(ports))


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BlockError):
        blocks.Environment.from_signoff()


# ----------------------------------------------------------------------------
# Bench choices
# ----------------------------------------------------------------------------

def test_step_choice_takes_the_largest_that_holds():
    rows = [(0, 10, 2e-12, 0.9), (0, 16, 1e-12, 0.8),
            (1, 10, 2e-12, 1.2), (1, 16, 1e-12, 1.4),
            (2, 10, 3e-12, 1.6), (2, 16, 1e-12, 1.1)]
    assert model_bench.choose_step(rows) == 1
    assert model_bench.choose_step(rows[::-1]) == 1


def test_step_choice_holds_the_limit_cycle():
    rows = [(0, 10, 2e-12, 0.9), (1, 10, 5e-12, 1.0)]
    assert model_bench.choose_step(rows) == 0
    assert model_bench.choose_step([(0, 10, 5e-12, 0.5)]) is None
    with pytest.raises(MeasureError):
        model_bench.choose_step([])


def test_cases_take_the_code_ends():
    result = made_up_blocks()
    for ratio, code in ((11, 100.0), (12, 900.0)):
        result.cases[ratio] = Case(ratio=ratio, band=0, code=code, isum=1e-6, kf=1.0, kdac=1.0,
                                   transfer=result.cases[10].transfer)
    cases = dict(model_bench.cases(result))
    assert cases["lowest code"] == 11 and cases["highest code"] == 12
    result.cases[11].code, result.cases[12].code = 900.0, 100.0
    cases = dict(model_bench.cases(result))
    assert cases["lowest code"] == 12 and cases["highest code"] == 11


def test_only_the_kit_resistor_overflow_is_let_through():
    text = ("Note: Starting true gmin stepping\n"
            "Error: 1.80123e+208, 2 out of range for ^\n"
            "    in line b.xtop.xbias.xrfc4.x0.brbody\n"
            "Error: no such vector ring_out\n")
    left = blocks.RESISTOR_OVERFLOW.sub("", text)
    assert "brbody" not in left
    assert "Error: no such vector ring_out" in left

# ============================================================================
# test_measure.py   tests of the waveform measurements
# ============================================================================

import numpy as np
import pytest

from model.measure import (MeasureError, crossings, frequency, largest_abs, linear_fit, lock_figures,
                           mean_power, paired_errors, peak_deviation, periods, read_wrdata,
                           regression, settling_time, split_at_step, values_at, window_means)


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_wrdata_pairs_columns_to_names(tmp_path):
    path = write(tmp_path, " 0.0  1.0  0.0  5.0\n 1e-9  2.0  1e-9  6.0\n 2e-9  3.0  2e-9  7.0\n")
    time, vectors = read_wrdata(path, ["a", "b"])
    assert time == pytest.approx([0.0, 1e-9, 2e-9])
    assert vectors["a"] == pytest.approx([1.0, 2.0, 3.0])
    assert vectors["b"] == pytest.approx([5.0, 6.0, 7.0])


def test_wrdata_garbled_raises(tmp_path):
    path = write(tmp_path, "0.0 1.0\n1e-9 x2.0\n2e-9 3.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a"])


def test_wrdata_missing_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


def test_wrdata_empty_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, ""), ["a"])


@pytest.mark.parametrize("names", [["a"], ["a", "b", "c"]])
def test_wrdata_wrong_column_count_raises(tmp_path, names):
    path = write(tmp_path, "0.0 1.0 0.0 5.0\n1e-9 2.0 1e-9 6.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, names)


def test_wrdata_second_time_axis_differs_raises(tmp_path):
    path = write(tmp_path, "0.0 1.0 0.0 5.0\n1e-9 2.0 2e-9 6.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a", "b"])


# ----------------------------------------------------------------------------
# crossings, periods, frequency
# ----------------------------------------------------------------------------

def sawtooth(cycles=3):
    """Slow rise over 0.8, fast fall over 0.2, per unit period."""
    time = [0.0]
    value = [0.0]
    for k in range(cycles):
        time += [k + 0.8, k + 1.0]
        value += [1.0, 0.0]
    return np.array(time), np.array(value)


def test_crossings_rise_and_fall_differ():
    time, value = sawtooth()
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.4, 1.4, 2.4])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([0.9, 1.9, 2.9])


def test_crossings_level_moves_rise_and_fall_oppositely():
    time, value = sawtooth(1)
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.2])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([0.95])


def test_crossings_bad_input_raises():
    time, value = sawtooth()
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5, "both")
    with pytest.raises(MeasureError):
        crossings(time[:-1], value, 0.5)
    value = value.copy()
    value[2] = np.nan
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5)


def test_periods_known():
    assert periods([0.0, 1.0, 3.0]) == pytest.approx([1.0, 2.0])


def test_periods_bad_input_raises():
    with pytest.raises(MeasureError):
        periods([1.0])
    with pytest.raises(MeasureError):
        periods([0.0, 2.0, 1.0])


def test_frequency_of_sine():
    time = np.arange(0, 100e-9, 1e-12)
    value = np.sin(2 * np.pi * 100e6 * time + 0.3)
    assert frequency(time, value, 0.0) == pytest.approx(100e6, rel=1e-6)
    assert frequency(time, value, 0.0, "fall", last=3) == pytest.approx(100e6, rel=1e-6)


def test_frequency_too_few_periods_raises():
    time, value = sawtooth()
    with pytest.raises(MeasureError):
        frequency(time, value, 0.5, last=5)
    with pytest.raises(MeasureError):
        frequency(time, value, 2.0)


# ----------------------------------------------------------------------------
# paired_errors
# ----------------------------------------------------------------------------

REFERENCE = np.arange(10) * 20e-9


def test_paired_divider_lags_positive():
    _, _, errors = paired_errors(REFERENCE, REFERENCE + 30e-12, 0.0, 20e-9)
    assert errors == pytest.approx(np.full(10, 30e-12))


def test_paired_divider_leads_negative():
    _, _, errors = paired_errors(REFERENCE, REFERENCE - 30e-12, 0.0, 20e-9)
    assert errors == pytest.approx(np.full(10, -30e-12))


@pytest.mark.parametrize("first, second", [(10e-12, -40e-12), (-40e-12, 10e-12)])
def test_paired_unequal_in_both_orders(first, second):
    offsets = np.full(10, first)
    offsets[5:] = second
    _, _, errors = paired_errors(REFERENCE, REFERENCE + offsets, 0.0, 20e-9)
    assert errors[:5] == pytest.approx(np.full(5, first))
    assert errors[5:] == pytest.approx(np.full(5, second))


def test_paired_starts_at_the_first_reference_edge_after_start():
    references, dividers, errors = paired_errors(REFERENCE, REFERENCE + 1e-9, REFERENCE[3] - 1e-9, 20e-9)
    assert references[0] == REFERENCE[3]
    assert dividers[0] == pytest.approx(REFERENCE[3] + 1e-9)
    assert errors.size == 7


def test_paired_by_index_keeps_a_slipped_cycle():
    # A divider that slips a whole cycle pairs by index, so the slip shows
    # as a 20 ns error where nearest-edge pairing would read 3 ns.
    divider = np.concatenate([REFERENCE[:5] + 3e-9, REFERENCE[6:] + 3e-9])
    _, _, errors = paired_errors(REFERENCE, divider, 0.0, 20e-9)
    assert errors[:5] == pytest.approx(np.full(5, 3e-9))
    assert errors[5] == pytest.approx(23e-9)


def test_paired_record_ending_between_edges():
    # the last divider edge falls past the last reference edge by more than half a period
    divider = np.append(REFERENCE[:9] + 2e-9, REFERENCE[-1] + 12e-9)
    references, dividers, errors = paired_errors(REFERENCE, divider, 0.0, 20e-9)
    assert errors.size == 9
    assert errors == pytest.approx(np.full(9, 2e-9))


def test_paired_record_ending_before_the_last_divider_edge():
    references, _, errors = paired_errors(REFERENCE, REFERENCE[:7] - 4e-9, 0.0, 20e-9)
    assert errors.size == 7
    assert references[-1] == REFERENCE[6]


def test_paired_without_a_divider_edge_near_the_first_reference_fails():
    with pytest.raises(MeasureError):
        paired_errors(REFERENCE, REFERENCE[2:] + 1e-9, REFERENCE[1] - 0.5e-9, 20e-9)


@pytest.mark.parametrize("reference, divider", [
    ([], [1.0]),
    (REFERENCE, []),
    (REFERENCE[::-1], REFERENCE),
    (REFERENCE, np.where(np.arange(10) == 4, np.nan, REFERENCE)),
])
def test_paired_garbled_input_fails(reference, divider):
    with pytest.raises(MeasureError):
        paired_errors(reference, divider, 0.0, 20e-9)


# ----------------------------------------------------------------------------
# split_at_step
# ----------------------------------------------------------------------------

def test_split_step_on_a_reference_edge():
    # The step delays the reference edge at which it falls, so that edge and
    # the divider edge paired with it belong after the step, even though the
    # divider edge comes before the step time.
    step_at = REFERENCE[5]
    references = np.where(REFERENCE >= step_at, REFERENCE + 1e-9, REFERENCE)
    dividers = REFERENCE + 20e-12
    errors = dividers - references
    assert dividers[5] < step_at + 1e-9
    before, after = split_at_step(references, errors, step_at)
    assert before == pytest.approx(np.full(5, 20e-12))
    assert after == pytest.approx(np.full(5, 20e-12 - 1e-9))


def test_split_mismatched_input_fails():
    with pytest.raises(MeasureError):
        split_at_step(REFERENCE, REFERENCE[:-1], REFERENCE[3])


# ----------------------------------------------------------------------------
# lock_figures
# ----------------------------------------------------------------------------

def test_lock_figures_settled():
    errors = np.concatenate([np.full(20, 500e-12), np.tile([30e-12, -10e-12, 10e-12, 0.0, -5e-12], 2)])
    largest, drift = lock_figures(errors, 10)
    assert largest == pytest.approx(30e-12)
    assert drift == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_figures_still_moving(sign):
    errors = sign * 400e-12 * 0.8 ** np.arange(30)
    largest, drift = lock_figures(errors, 10)
    assert largest == pytest.approx(400e-12 * 0.8 ** 20)
    expected = 400e-12 * (np.mean(0.8 ** np.arange(25, 30)) - np.mean(0.8 ** np.arange(20, 25)))
    assert drift == pytest.approx(sign * expected)


def test_lock_figures_too_short_fails():
    with pytest.raises(MeasureError):
        lock_figures(np.zeros(9), 10)


# ----------------------------------------------------------------------------
# window_means and regression
# ----------------------------------------------------------------------------

def test_window_means_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    means = window_means(time, 2e6 * time, [0.0, 0.5e-6], [0.1e-6, 0.9e-6])
    assert means == pytest.approx([0.1, 1.4])


def test_window_means_outside_fails():
    with pytest.raises(MeasureError):
        window_means(np.linspace(0, 1, 11), np.zeros(11), [0.5], [1.5])


def test_values_at_on_a_ramp():
    time = np.linspace(0, 1e-6, 11)
    assert values_at(time, 2e6 * time, [0.05e-6, 0.0, 1e-6]) == pytest.approx([0.1, 0.0, 2.0])


@pytest.mark.parametrize("instants", [[1.5], [], [np.nan], [[0.5]]])
def test_values_at_bad_instants_fail(instants):
    with pytest.raises(MeasureError):
        values_at(np.linspace(0, 1, 11), np.zeros(11), instants)


@pytest.mark.parametrize("gain", [100e6, -100e6])
def test_regression_reads_gain_and_sign(gain):
    generator = np.random.default_rng(3)
    vp = generator.uniform(0.8, 1.0, 40)
    codes = generator.uniform(490, 510, 40)
    frequency = 800e6 + gain * (vp - 0.9) + 0.16e6 * (codes - 500)
    (kp, kdac), _ = regression(frequency, vp, codes)
    assert kp == pytest.approx(gain, rel=1e-6)
    assert kdac == pytest.approx(0.16e6, rel=1e-6)


def test_linear_fit_reads_the_offset():
    vp = np.linspace(0.8, 1.0, 12)
    offset, (kp,), (kp_error,) = linear_fit(790e6 + 100e6 * vp, vp)
    assert offset == pytest.approx(790e6, rel=1e-9)
    assert kp == pytest.approx(100e6, rel=1e-9)
    assert kp_error < 1e-3


def test_regression_without_spread_fails():
    with pytest.raises(MeasureError):
        regression(np.arange(10.0), np.full(10, 0.9))


def test_regression_garbled_input_fails():
    with pytest.raises(MeasureError):
        regression(np.arange(10.0), np.arange(9.0))
    with pytest.raises(MeasureError):
        regression(np.append(np.arange(9.0), np.nan), np.arange(10.0))


# ----------------------------------------------------------------------------
# largest_abs, settling_time, peak_deviation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-5e-12, 2e-12], [2e-12, -5e-12], [5e-12, -2e-12], [-2e-12, 5e-12]])
def test_largest_abs_both_orders(values):
    assert largest_abs(values) == pytest.approx(5e-12)


def test_largest_abs_bad_input_raises():
    with pytest.raises(MeasureError):
        largest_abs([])
    with pytest.raises(MeasureError):
        largest_abs([1.0, np.nan])


def test_settling_time_known():
    t = 5.0 + np.arange(8)
    err = np.array([10.0, 5.0, 2.0, 0.5, 0.4, -0.3, 0.1, 0.0])
    assert settling_time(t, err, 1.0, 0.0) == pytest.approx(3.0)
    assert settling_time(t, -err, 1.0, 0.0) == pytest.approx(3.0)


def test_settling_time_late_excursion_counts():
    t = np.arange(8.0)
    err = np.array([10.0, 0.5, 0.2, -3.0, 0.4, 0.3, 0.1, 0.0])
    assert settling_time(t, err, 1.0, 0.0) == pytest.approx(4.0)
    err = np.array([10.0, 0.5, -3.0, 0.2, 0.4, 0.3, 0.1, 0.0])
    assert settling_time(t, err, 1.0, 0.0) == pytest.approx(3.0)


def test_settling_time_about_reference():
    t = np.arange(5.0)
    err = 100.0 + np.array([-4.0, 2.0, 0.5, -0.5, 0.0])
    assert settling_time(t, err, 1.0, 100.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        settling_time(t, err, 1.0, 0.0)


def test_settling_time_never_settles_raises():
    with pytest.raises(MeasureError):
        settling_time(np.arange(4.0), [5.0, 0.1, 0.2, 3.0], 1.0, 0.0)
    with pytest.raises(MeasureError):
        settling_time(np.arange(4.0), [5.0, 0.1, 0.2], 1.0, 0.0)


def test_peak_deviation_known():
    assert peak_deviation([20e-9, 19e-9, 21e-9], 50e6) == pytest.approx(1 / 19e-9 - 50e6)


@pytest.mark.parametrize("values", [[19.9e-9, 22e-9], [22e-9, 19.9e-9]])
def test_peak_deviation_both_orders(values):
    assert peak_deviation(values, 50e6) == pytest.approx(50e6 - 1 / 22e-9)


def test_peak_deviation_bad_input_raises():
    with pytest.raises(MeasureError):
        peak_deviation([], 50e6)
    with pytest.raises(MeasureError):
        peak_deviation([20e-9, 0.0], 50e6)
    with pytest.raises(MeasureError):
        peak_deviation([20e-9], 0.0)


# ----------------------------------------------------------------------------
# mean_power
# ----------------------------------------------------------------------------

def test_mean_power_constant_current():
    time = np.linspace(0, 1e-6, 11)
    assert mean_power(time, np.full(11, -2e-3), 1.8, 0.0, 1e-6) == pytest.approx(3.6e-3)


def test_mean_power_half_duty_is_half():
    time = np.array([0.0, 0.5e-6, 0.5e-6, 1e-6])
    current = np.array([-4e-3, -4e-3, 0.0, 0.0])
    assert mean_power(time, current, 1.8, 0.0, 1e-6) == pytest.approx(3.6e-3)


def test_mean_power_window_between_samples():
    time = np.linspace(0, 1e-6, 11)
    current = -2e-3 * time / 1e-6
    assert mean_power(time, current, 1.8, 0.25e-6, 0.75e-6) == pytest.approx(1.8e-3)
    assert mean_power(time, current, 1.8, 0.0, 0.5e-6) == pytest.approx(0.9e-3)


def test_mean_power_sink_is_negative():
    time = np.linspace(0, 1e-6, 11)
    assert mean_power(time, np.full(11, 1e-3), 1.8, 0.0, 1e-6) == pytest.approx(-1.8e-3)


def test_mean_power_voltage_waveform():
    time = np.linspace(0, 1e-6, 11)
    voltage = 1.0 + time / 1e-6
    assert mean_power(time, np.full(11, -1e-3), voltage, 0.0, 1e-6) == pytest.approx(1.5e-3)


def test_mean_power_bad_window_raises():
    time = np.linspace(0, 1e-6, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(MeasureError):
        mean_power(time, current, 1.8, 0.5e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        mean_power(time, current, 1.8, -1e-9, 0.5e-6)
    with pytest.raises(MeasureError):
        mean_power(time, current[:-1], 1.8, 0.0, 0.5e-6)

# ============================================================================
# test_noise.py   tests of the jitter estimate's measurements
# ============================================================================

import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.loop import Loop
from model.noise import NoiseError

CASES = Path(__file__).resolve().parent / "cases" / "noise"


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, offset", [(3.0, 0.5), (0.5, 3.0), (2.0, -1.0)])
def test_isf_moments_of_a_sinusoid(amplitude, offset):
    phases = (np.arange(32) / 32 + 0.3 * np.sin(np.arange(32)) / 32) % 1.0
    isf = offset + amplitude * np.cos(2 * math.pi * phases + 0.7)
    rms, dc = noise.isf_moments(phases[::-1], isf[::-1])
    assert dc == pytest.approx(offset, abs=0.01 * amplitude)
    assert rms == pytest.approx(math.sqrt(offset ** 2 + amplitude ** 2 / 2), rel=0.005)


def test_isf_moments_need_the_whole_cycle():
    with pytest.raises(NoiseError):
        noise.isf_moments(np.array([0.1, 0.15, 0.2, 0.25]), np.ones(4))


def synthetic_edges(period, shifts, kick_times, count):
    edges = 0.3e-9 + period * np.arange(count)
    for shift, at in zip(shifts, kick_times):
        edges[edges > at] += shift
    return edges


def test_kick_shifts_recover_each_kick():
    period = 1.25e-9
    kick_times = period * (4 * np.arange(8) + 2.4)
    shifts = np.array([2, -1, 0.5, 3, -4, 1.5, 0.2, -0.7]) * 1e-12
    edges = synthetic_edges(period, shifts, kick_times, 40)
    found, residual = noise.kick_shifts(edges, kick_times, period * 1.0002)
    assert found == pytest.approx(shifts, abs=0.05e-12)
    assert residual < 0.05e-12


def test_kick_shifts_fail_on_a_missing_edge():
    period = 1.25e-9
    kick_times = period * (4 * np.arange(4) + 2.4)
    edges = np.delete(synthetic_edges(period, np.zeros(4), kick_times, 24), 10)
    with pytest.raises(NoiseError):
        noise.kick_shifts(edges, kick_times, period)


def test_kick_phases_follow_the_last_rising_edge():
    rising = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    phases = noise.kick_phases(np.array([1.25e-9, 2.9e-9]), rising, 1e-9)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(NoiseError):
        noise.kick_phases(np.array([-0.1e-9]), rising, 1e-9)


def test_ring_noise_folds_white_by_rms_and_flicker_by_dc():
    frequency = np.array([1e4, 1e6])
    phases = np.arange(16) / 16
    white = np.full(16, 2e-23)
    flicker = np.zeros((16, 2)) + np.array([1e-20, 1e-22])
    sinusoid = 5e12 * np.cos(2 * math.pi * phases)
    constant = np.full(16, 5e12)

    # a zero-mean ISF folds no flicker
    result = noise.ring_phase_noise(sinusoid, white, flicker, frequency)
    expected = noise.STAGES * (5e12 ** 2 / 2) * 2e-23 / (2 * math.pi * frequency) ** 2
    assert result == pytest.approx(expected, rel=1e-9)

    result = noise.ring_phase_noise(constant, white, flicker, frequency)
    expected = noise.STAGES * 5e12 ** 2 * (2e-23 + flicker[0]) / (2 * math.pi * frequency) ** 2
    assert result == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Integration and shaping
# ----------------------------------------------------------------------------

def test_white_phase_noise_integrates_to_its_jitter():
    frequency = np.geomspace(1e3, 30e6, 50)
    level = 1e-12
    expected = math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * 800e6)
    assert noise.jitter(frequency, np.full(50, level)) == pytest.approx(expected, rel=1e-3)


def test_falling_phase_noise_integrates_to_its_jitter():
    frequency = np.geomspace(1e3, 30e6, 200)
    scale = 1e2
    expected = math.sqrt(scale * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 800e6)
    assert noise.jitter(frequency, scale / frequency ** 2) == pytest.approx(expected, rel=2e-3)


def test_jitter_refuses_a_short_or_negative_spectrum():
    with pytest.raises(NoiseError):
        noise.jitter(np.geomspace(20e3, 30e6, 10), np.ones(10))
    with pytest.raises(NoiseError):
        noise.jitter(np.geomspace(1e3, 30e6, 10), -np.ones(10))


def test_highpass_of_a_first_order_loop():
    loop = replace(Loop(), c=0.0, step=0, kp=100e6)
    crossover = loop.icp * loop.r * loop.gain / loop.ratio / (2 * math.pi)
    frequency = crossover * np.array([0.1, 1.0, 10.0])
    expected = frequency ** 2 / (frequency ** 2 + crossover ** 2)
    assert noise.highpass(loop, frequency) == pytest.approx(expected, rel=1e-9)


def test_sigma_delta_at_low_offset():
    kdac, fref = 150e3, 50e6
    low = noise.sigma_delta_phase_noise(kdac, np.array([1e3]), fref)[0]
    assert low == pytest.approx(kdac ** 2 * 2 / (12 * fref) * (2 * math.pi / fref) ** 2, rel=1e-3)


def test_edge_spectrum_holds_a_tone_power():
    count, fref = 4096, 50e6
    tone = 2e-12 * np.sin(2 * math.pi * 64 / count * np.arange(count)) + 7e-12
    frequency, density = noise.edge_spectrum(tone, fref)
    inside = noise.band_power(frequency, density, 10e3, 25e6)
    assert inside == pytest.approx((2e-12) ** 2 / 2, rel=1e-6)
    assert noise.band_power(frequency, density, 1e6, 25e6) < 1e-30


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_device_noise_adds_in_power_by_group():
    devices = noise.read_raw(CASES / "devices.raw", noise.INTEGRATED)
    groups = noise.device_groups(devices)
    assert groups["control"] == pytest.approx(9e-18)
    assert groups["proportional"] == pytest.approx(2.4e-9 ** 2 + 3.2e-9 ** 2)
    white, flicker = noise.flicker_share(devices)
    assert flicker == pytest.approx(2.9e-9 ** 2)
    assert white == pytest.approx(25e-18 - 2.9e-9 ** 2)


def test_device_noise_by_instance():
    total, powers = noise.device_powers(noise.read_raw(CASES / "devices.raw"))
    assert total == pytest.approx(25e-18)
    assert powers == pytest.approx({"xbias.xm1": 9e-18, "xgm.xm3": 2.4e-9 ** 2, "xpump.xrfilter": 3.2e-9 ** 2})


def test_spectrum_file_reads():
    spectrum = noise.read_raw(CASES / "spectrum.raw", noise.SPECTRUM)
    assert spectrum["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    assert spectrum["onoise_spectrum"] == pytest.approx([4e-11, 2e-11, 1e-11])


def garbled(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("old, new", [
    ("\t1.000000000000000e-11\n", "\n"),                     # truncated
    ("2.000000000000000e-11", "nan"),                         # not finite
    ("2.000000000000000e-11", "2.0e-11x"),                    # unparsed number
    ("Values:", "Vals:"),                                     # no values section
    ("No. Points: 3", "No. Points: 4"),                       # wrong count
])
def test_garbled_spectrum_fails(tmp_path, old, new):
    with pytest.raises(NoiseError):
        noise.read_raw(garbled(tmp_path, "spectrum.raw", old, new))


def test_wrong_plot_fails():
    with pytest.raises(NoiseError):
        noise.read_raw(CASES / "spectrum.raw", noise.INTEGRATED)


def test_devices_that_miss_the_total_fail(tmp_path):
    path = garbled(tmp_path, "devices.raw", " 0\t5.000000000000000e-09", " 0\t7.000000000000000e-09")
    with pytest.raises(NoiseError):
        noise.device_groups(noise.read_raw(path))


def test_device_outside_the_groups_fails(tmp_path):
    path = garbled(tmp_path, "devices.raw", "m.xgm.xm3", "m.xretimer.xm3")
    with pytest.raises(NoiseError):
        noise.device_groups(noise.read_raw(path))


def test_echo_lines_fail_when_missing_or_unparsed():
    assert noise.echo_lines("gain 1.5 -2\n", "gain", 2).tolist() == [[1.5, -2.0]]
    with pytest.raises(NoiseError):
        noise.echo_lines("nothing here\n", "gain", 2)
    with pytest.raises(NoiseError):
        noise.echo_lines("gain 1.5 oops\n", "gain", 2)
    with pytest.raises(NoiseError):
        noise.echo_lines("gain 1.5\n", "gain", 2)


def test_saved_result_without_spectra_fails(tmp_path):
    path = tmp_path / "estimate.json"
    path.write_text('{"total_ps": 9.0}')
    with pytest.raises(NoiseError):
        noise.load(path)
    shutil.copy(CASES / "spectrum.raw", tmp_path / "not_json.json")
    with pytest.raises(NoiseError):
        noise.load(tmp_path / "not_json.json")


# ----------------------------------------------------------------------------
# Sources together
# ----------------------------------------------------------------------------

def flat_spectra(levels):
    return {key: np.full(noise.GRID.size, level) for key, level in levels.items()}


def tone(amplitude, count=8192):
    return amplitude * np.sin(2 * math.pi * 512 / count * np.arange(count))


@pytest.mark.parametrize("sigma_delta, cycle", [(4e-12, 1e-12), (1e-16, 3e-12)])
def test_combine_adds_sources_in_power(sigma_delta, cycle):
    levels = {"ring": 1e-12, "control": 4e-12, "proportional": 2.5e-13, "dac": 1e-14,
              "sigma_delta": sigma_delta}
    result = noise.combine(flat_spectra(levels), tone(cycle))
    each = {key: noise.jitter(noise.GRID, np.full(noise.GRID.size, level)) * 1e12
            for key, level in levels.items()}
    limit = cycle / math.sqrt(2) * 1e12
    assert result["parts_ps"]["limit_cycle"] == pytest.approx(limit, rel=1e-6)

    # the larger of the sigma-delta and the noiseless run stands for both
    integral = math.hypot(each["dac"], max(each["sigma_delta"], limit))
    assert result["by_source"]["integral"] == pytest.approx(integral, rel=1e-6)
    assert result["by_source"]["control"] == pytest.approx(each["control"], rel=1e-6)
    total = math.sqrt(each["ring"] ** 2 + each["control"] ** 2 + each["proportional"] ** 2 + integral ** 2)
    assert result["total_ps"] == pytest.approx(total, rel=1e-6)
    assert result["sigma_ps"] > total


def test_missing_or_short_waveform_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_columns(tmp_path / "absent.txt", 4)
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9\n")
    with pytest.raises(NoiseError):
        noise.read_columns(path, 4)


# ----------------------------------------------------------------------------
# Sub-band runs
# ----------------------------------------------------------------------------

def raw_text(plot, names, rows):
    lines = ["Title: * written by the test", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_grouped_spectra_split_each_sub_band(tmp_path):
    names = ["onoise_total", "onoise_total.m.xring.xm1.msky130_fd_pr__nfet_01v8_lvt",
             "onoise_total.m.xgm.xm3.msky130_fd_pr__pfet_01v8_lvt"]
    edges = noise.SUB_BANDS
    for index in range(edges.size - 1):
        control = 0.9 if index < 5 else 0.2
        power = 1e-16
        rows = [[math.sqrt(power), math.sqrt(control * power), math.sqrt((1 - control) * power)]]
        (tmp_path / f"noise_idle_{index}_devices.raw").write_text(raw_text(noise.INTEGRATED, names, rows))
        points = [[f, 3e-9] for f in np.geomspace(edges[index], edges[index + 1], 3)]
        (tmp_path / f"noise_idle_{index}_spectrum.raw").write_text(
            raw_text(noise.SPECTRUM, ["frequency", "onoise_spectrum"], points))
    frequency, spectra, by_device = noise.grouped_spectra(tmp_path, "idle")
    assert np.all(np.diff(frequency) > 0)
    whole = spectra["control"] + spectra["proportional"] + spectra["integral"]
    assert whole == pytest.approx(np.full(frequency.size, 9e-18))
    assert spectra["control"][0] == pytest.approx(0.9 * 9e-18)
    assert spectra["control"][-1] == pytest.approx(0.2 * 9e-18)
    assert by_device["xgm.xm3"][-1] == pytest.approx(0.8 * 9e-18)


@pytest.mark.parametrize("error", [0.0, 0.0078, -0.0078, 0.02, -0.03])
def test_kick_schedule_spreads_over_the_cycle_with_a_period_error(error):
    predicted = 1.25e-9
    actual = predicted * (1 + error)
    kick_times = noise.kick_schedule(predicted)
    rising = np.arange(0, kick_times[-1] + 10 * actual, actual)
    phases = np.sort(noise.kick_phases(kick_times, rising, actual))
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    assert phases.size == noise.KICKS
    assert gaps.max() < 0.15
    assert np.min(np.diff(kick_times)) > 4 * predicted


def test_kick_schedule_of_fixed_steps_would_bunch():
    predicted = 1.25e-9
    actual = predicted * (4 + 1 / 32) / 4
    index = np.arange(32)
    fixed = predicted * (index * 4 + index / 32)
    rising = np.arange(-actual, fixed[-1] + 10 * actual, actual)
    phases = np.sort(noise.kick_phases(fixed, rising, actual))
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    assert gaps.max() > 0.9

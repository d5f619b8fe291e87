# ============================================================================
# test_idac_start_post.py   tests of the DAC start-up and step figures
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from idac_start_post import CODES, analyse, lsb_of, start_error, step_errors, worst  # noqa: E402
from model.measure import MeasureError  # noqa: E402

SCRIPT  = ROOT / "benches" / "idac_start_post.py"
VDD     = 1.8
LSB     = 17.75e-9
T_EN    = 20e-9
T_WAIT  = 1e-6
TAU     = 400e-9
STEP    = 1e-9


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def edge(time, at, rising):
    high = (time >= at).astype(float) * VDD
    return high if rising else VDD - high


def start_run(code, shortfall, tau=TAU, wait=T_WAIT, reference_low=0.0):
    """DAC current rising from zero at enable towards its settled value with one time constant.

    The reference sits reference_low percent under its settled 10 uA once enabled.
    """
    time = np.arange(0.0, 2.5e-6, STEP)
    settled = code * LSB + 1e-12
    age = np.clip(time - T_EN, 0.0, None)
    iout = np.where(time < T_EN, 0.0, settled - shortfall * LSB * np.exp(-age / tau))
    iref = np.where(time < T_EN, 0.0, 10e-6 * (1.0 - 0.01 * reference_low))
    waves = {"iout": iout, "en": edge(time, T_EN, True), "fast": edge(time, T_EN + wait, False),
             "settled": np.full(time.size, settled), "iref": iref,
             "ref_settled": np.full(time.size, 10e-6)}
    return time, waves


def write_wrdata(path, time, columns):
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


def step_run(tau=2e-9, dwell=150e-9):
    codes = [511, 512, 511, 544, 496]
    time = np.arange(0.0, len(codes) * dwell, 50e-12)
    code = np.full(time.size, float(codes[0]))
    iout = np.full(time.size, codes[0] * LSB)
    for index in range(1, len(codes)):
        at = index * dwell
        after = time >= at
        code[after] = codes[index]
        iout[after] = codes[index] * LSB + (codes[index - 1] - codes[index]) * LSB \
            * np.exp(-(time[after] - at) / tau)
    return time, iout, code


def write_folder(folder, shortfalls, tau=TAU):
    for code in CODES:
        time, waves = start_run(code, shortfalls.get(code, 0.0), tau)
        write_wrdata(folder / f"idac_start_{code}.txt", time,
                     [waves[name] for name in ("iout", "en", "fast", "settled", "iref", "ref_settled")])
    time, iout, code = step_run()
    write_wrdata(folder / "idac_step.txt", time, [iout, code])


# ----------------------------------------------------------------------------
# Start error
# ----------------------------------------------------------------------------

def test_error_at_end_of_wait_has_known_value():
    time, waves = start_run(511, 40.0, reference_low=0.25)
    error, reference, settle = start_error(time, waves, VDD, LSB)
    assert error == pytest.approx(-40.0 * np.exp(-T_WAIT / TAU), rel=0.01)
    assert reference == pytest.approx(-0.25, rel=1e-6)
    assert settle == pytest.approx(TAU * np.log(40.0), rel=0.01)


def test_error_follows_the_fall_of_fast():
    early, _, _ = start_error(*start_run(511, 40.0, wait=0.5e-6), VDD, LSB)
    late, _, _ = start_error(*start_run(511, 40.0, wait=1.0e-6), VDD, LSB)
    assert early == pytest.approx(late * np.exp(0.5e-6 / TAU), rel=0.01)


def test_reference_kick_at_the_release_edge_is_not_read():
    time, waves = start_run(511, 40.0)
    edge_index = np.nonzero(np.diff(waves["fast"]) < 0)[0][0]
    waves["iref"][edge_index + 1:edge_index + 3] = 5e-6
    _, reference, _ = start_error(time, waves, VDD, LSB)
    assert reference == pytest.approx(0.0, abs=1e-9)


def test_fast_that_rises_fails():
    time, waves = start_run(511, 40.0)
    waves["fast"] = VDD - waves["fast"]
    with pytest.raises(MeasureError):
        start_error(time, waves, VDD, LSB)


def test_zero_settled_reference_fails():
    time, waves = start_run(511, 40.0)
    waves["ref_settled"] = waves["ref_settled"] * 0.0
    with pytest.raises(MeasureError):
        start_error(time, waves, VDD, LSB)


def test_run_that_never_settles_has_no_settling_time():
    time, waves = start_run(511, 40.0, tau=5e-6)
    error, _, settle = start_error(time, waves, VDD, LSB)
    assert error < -1.0
    assert settle is None


def test_lsb_needs_a_rising_transfer():
    assert lsb_of({0: 0.0, 1023: 1023 * LSB}) == pytest.approx(LSB)
    with pytest.raises(MeasureError):
        lsb_of({0: 1023 * LSB, 1023: 0.0})
    with pytest.raises(MeasureError):
        lsb_of({0: 0.0})


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert worst([3.0, -5.0]) == 5.0
    assert worst([-5.0, 3.0]) == 5.0
    assert worst([0.2, -0.1]) == 0.2
    with pytest.raises(MeasureError):
        worst([])


# ----------------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------------

def test_step_error_has_known_value():
    time, iout, code = step_run(tau=5e-9)
    results = step_errors(time, iout, code, LSB)
    assert [(before, after) for before, after, _ in results] == [(511, 512), (512, 511), (511, 544), (544, 496)]
    expected = [-1, 1, -33, 48]
    for (_, _, error), size in zip(results, expected):
        assert error == pytest.approx(size * np.exp(-20e-9 / 5e-9), rel=0.02, abs=1e-4)


def test_code_that_never_steps_fails():
    time, iout, code = step_run()
    with pytest.raises(MeasureError):
        step_errors(time, iout, np.full(time.size, 511.0), LSB)


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

def test_folder_picks_the_worst_code(tmp_path):
    write_folder(tmp_path, {31: 20.0, 511: -60.0})
    lsb, starts, steps = analyse(tmp_path, VDD)
    assert lsb == pytest.approx(LSB, rel=1e-6)
    assert worst([error for error, _, _ in starts.values()]) == pytest.approx(60.0 * np.exp(-T_WAIT / TAU), rel=0.01)
    assert len(steps) == 4


def test_missing_run_fails(tmp_path):
    write_folder(tmp_path, {})
    (tmp_path / "idac_start_31.txt").unlink()
    with pytest.raises(MeasureError):
        analyse(tmp_path, VDD)


def test_garbled_run_fails(tmp_path):
    write_folder(tmp_path, {})
    (tmp_path / "idac_step.txt").write_text("time iout\n0 x\n")
    with pytest.raises(MeasureError):
        analyse(tmp_path, VDD)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    write_folder(tmp_path, {511: 40.0})
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["start_error_lsb"]) == pytest.approx(40.0 * np.exp(-T_WAIT / TAU), rel=0.01)
    assert float(figures["lsb_na"]) == pytest.approx(LSB * 1e9, rel=1e-4)
    assert float(figures["ref_start_error_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_script_fails_on_a_missing_file(tmp_path):
    write_folder(tmp_path, {})
    (tmp_path / "idac_step.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_ramp_sample_on_a_whole_value_is_not_a_step():
    time, iout, code = step_run()
    ramp = np.nonzero(np.diff(code) != 0)[0][3]
    before, after = code[ramp], code[ramp + 1]
    time = np.insert(time, ramp + 1, time[ramp] + 25e-12)
    code = np.insert(code, ramp + 1, 0.5 * (before + after))
    iout = np.insert(iout, ramp + 1, iout[ramp])
    results = step_errors(time, iout, code, LSB)
    assert [(first, second) for first, second, _ in results] == [(511, 512), (512, 511), (511, 544), (544, 496)]

# ============================================================================
# test_spur_post.py   tests of the spur bench's post script
# ============================================================================
#
# Synthetic bench output from tests/cases/spur/make_case.py: a held ripple of
# known amplitude at fref must give the known dBc (a factor of 2 in the
# amplitude or 10 in place of 20 in the dB would show), a ripple at 2*fref
# almost nothing, and a window that is not whole reference cycles, a missing
# file or a garbled one must fail.

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "spur"))
sys.path.insert(0, str(ROOT))

import make_case  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from spur_post import (KP_NAMES, NAMES, analyse, harmonic, read_info,  # noqa: E402
                       spur_dbc, whole_cycles)

SCRIPT = ROOT / "benches" / "spur_post.py"
CASES = ROOT / "tests" / "cases" / "spur"
FREF = 1 / make_case.PERIOD


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def case_analysis(offset=2e-3, kp=100e6, **options):
    time, vectors = make_case.waves(offset=offset, kp=kp, **options)
    info = read_info_text(make_case.info_text())
    gains = []
    for sign in (-1, 1):
        kp_time, kp_vectors = make_case.kp_waves(offset=offset, kp=kp, sign=sign)
        gains.append((kp_time, dict(zip(KP_NAMES, kp_vectors))))
    return analyse(time, dict(zip(NAMES, vectors)), info, *gains)


def read_info_text(text):
    return {line.split()[0]: float(line.split()[1]) for line in text.splitlines()}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_spur_formula():
    # beta = 100 MHz/V * 10 mV / 50 MHz = 0.02, beta/2 = 0.01: -40 dBc
    assert spur_dbc(100e6, 10e-3, 50e6) == pytest.approx(-40.0, abs=1e-9)
    # twice the amplitude is 6.02 dB more, not 3.01
    assert spur_dbc(100e6, 20e-3, 50e6) - spur_dbc(100e6, 10e-3, 50e6) == \
        pytest.approx(20 * np.log10(2), abs=1e-9)


def test_harmonic_amplitude_and_phase_on_an_uneven_grid():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0.0, 40e-9], rng.uniform(0, 40e-9, 4000)]))
    value = 0.5 + 3e-3 * np.cos(2 * np.pi * FREF * time + 0.4)
    h = harmonic(time, value, 0.0, 40e-9, FREF)
    assert abs(h) == pytest.approx(3e-3, rel=2e-3)
    assert np.angle(h) == pytest.approx(0.4, abs=2e-3)


def test_known_ripple_gives_known_dbc():
    result = case_analysis(amplitude=10e-3, harmonic=1, kp=100e6)
    assert result["ripple_fref_mv"] == pytest.approx(10.0, rel=1e-4)
    assert result["kp_mhz_per_v"] == pytest.approx(100.0, rel=2e-3)
    assert result["spur_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_other_amplitude_and_gain():
    # 50 mV at 60 MHz/V: beta/2 = 0.03, -30.46 dBc
    result = case_analysis(amplitude=50e-3, kp=60e6)
    assert result["spur_dbc"] == pytest.approx(20 * np.log10(0.03), abs=0.05)


def test_ripple_at_twice_fref_gives_almost_nothing():
    result = case_analysis(amplitude=10e-3, harmonic=2)
    assert result["ripple_fref_mv"] < 1e-6
    assert result["spur_dbc"] < -150


def test_net_charge_skew_and_offset():
    # 2 mV over 34.5 kohm for 20 ns is 1.159 fC
    result = case_analysis(offset=2e-3, skew=-6e-12)
    assert result["q_net_fc"] == pytest.approx(2e-3 / 34.5e3 * 20e-9 * 1e15, rel=1e-4)
    assert result["vp_offset_mv"] == pytest.approx(2.0, rel=1e-4)
    assert result["lock_skew_ps"] == pytest.approx(-6.0, abs=0.01)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_window_must_hold_whole_cycles():
    assert whole_cycles(95e-9, 115e-9, 20e-9) == 1
    assert whole_cycles(95e-9, 135e-9, 20e-9) == 2
    with pytest.raises(MeasureError):
        whole_cycles(95e-9, 112e-9, 20e-9)
    with pytest.raises(MeasureError):
        whole_cycles(95e-9, 95e-9, 20e-9)


def test_script_on_a_known_case(tmp_path):
    make_case.write(tmp_path, amplitude=10e-3)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["spur_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert {"spur_dbc", "q_net_fc", "lock_skew_ps", "kp_mhz_per_v"} <= set(found)


def test_script_fails_on_a_window_that_is_not_whole(tmp_path):
    make_case.write(tmp_path, info={"dft_stop": 112e-9})
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "whole" in done.stderr
    assert "spur_dbc" not in done.stdout


def test_script_fails_on_a_missing_wave_file(tmp_path):
    make_case.write(tmp_path)
    (tmp_path / "spur_wave.txt").unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "spur_dbc" not in done.stdout


def test_script_fails_on_a_missing_gain_file(tmp_path):
    make_case.write(tmp_path)
    (tmp_path / "spur_kp_high.txt").unlink()
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_a_missing_info_file(tmp_path):
    make_case.write(tmp_path)
    (tmp_path / "spur_info.txt").unlink()
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("case", ["garbled_wave", "short_wave", "garbled_info"])
def test_script_fails_on_garbled_files(tmp_path, case):
    make_case.write(tmp_path)
    if case == "garbled_wave":
        (tmp_path / "spur_wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    elif case == "short_wave":
        lines = (tmp_path / "spur_wave.txt").read_text().splitlines()
        (tmp_path / "spur_wave.txt").write_text("\n".join(lines[:200]) + "\n")
    else:
        (tmp_path / "spur_info.txt").write_text((CASES / "garbled_info.txt").read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "spur_dbc" not in done.stdout


def test_info_needs_every_key(tmp_path):
    (tmp_path / "spur_info.txt").write_text("vdd 1.8\nperiod 20e-9\n")
    with pytest.raises(MeasureError):
        read_info(tmp_path / "spur_info.txt")

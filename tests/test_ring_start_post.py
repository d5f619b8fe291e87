# ============================================================================
# test_ring_start_post.py   tests of the band current settling measurement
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

from ring_start_post import NAMES, analyse, window_means  # noqa: E402
from model.measure import MeasureError  # noqa: E402

SCRIPT  = ROOT / "benches" / "ring_start_post.py"
VDD     = 1.8
FINAL   = 140e-6
ENABLE  = 20e-9
RELEASE = 1.02e-6
STOP    = 2.52e-6
STEP    = 0.1e-9
RIPPLE  = 1.25e-9


# ----------------------------------------------------------------------------
# Synthetic start
# ----------------------------------------------------------------------------

def logic(time, edge, rising):
    high = time >= edge
    return VDD * (high if rising else ~high).astype(float)


def start_waves(tau, delay=0.0, jump=0.0, stop=STOP, fast_rises=False):
    """Band current that starts delay after enable and settles with tau, with a
    fractional jump at release and a ring ripple of one period."""
    time = np.arange(0.0, stop, STEP)
    since = np.clip(time - ENABLE - delay, 0.0, None)
    track = FINAL * (1 - np.exp(-since / tau)) * (time > ENABLE + delay)
    track = track * (1 + jump * (time >= RELEASE))
    track = track + 0.05 * FINAL * np.sin(2 * np.pi * time / RIPPLE) * (time > ENABLE + delay)
    waves = {"track": track, "en": logic(time, ENABLE, True),
             "fast": logic(time, RELEASE, fast_rises)}
    return time, waves


def settle_time(tau, delay):
    return delay + tau * np.log(100)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_window_means_of_a_ramp():
    time = np.linspace(0.0, 100e-9, 1001)
    means, bounds = window_means(time, time, 0.0, 10e-9)
    assert means.size == 10
    assert means == pytest.approx(bounds[:-1] + 5e-9, rel=1e-9)


@pytest.mark.parametrize("tau, delay", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_settling_time_of_an_exponential(tau, delay):
    result = analyse(*start_waves(tau, delay), FINAL, VDD)
    assert result["band_settle_us"] == pytest.approx(settle_time(tau, delay) * 1e6, abs=0.011)


def test_settling_time_doubles_with_tau():
    short = analyse(*start_waves(80e-9), FINAL, VDD)["band_settle_us"]
    long = analyse(*start_waves(160e-9), FINAL, VDD)["band_settle_us"]
    assert long / short == pytest.approx(2.0, rel=0.03)


def test_release_step_in_both_directions():
    up = analyse(*start_waves(50e-9, jump=+0.004), FINAL, VDD)
    down = analyse(*start_waves(50e-9, jump=-0.004), FINAL, VDD)
    assert up["release_step_pct"] == pytest.approx(0.4, abs=0.01)
    assert down["release_step_pct"] == pytest.approx(0.4, abs=0.01)


def test_release_time_read_from_the_falling_edge():
    result = analyse(*start_waves(50e-9), FINAL, VDD)
    assert result["release_us"] == pytest.approx((RELEASE - ENABLE) * 1e6, abs=1e-3)


def test_settled_from_the_start_gives_zero():
    time, waves = start_waves(1e-12)
    waves["track"] = np.full_like(time, FINAL)
    assert analyse(time, waves, FINAL, VDD)["band_settle_us"] == 0.0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_unsettled_run_fails():
    with pytest.raises(MeasureError, match="end of the run"):
        analyse(*start_waves(1.5e-6), FINAL, VDD)


def test_rising_fast_fails():
    with pytest.raises(MeasureError, match="bias_fast"):
        analyse(*start_waves(50e-9, fast_rises=True), FINAL, VDD)


def test_no_enable_fails():
    time, waves = start_waves(50e-9)
    waves["en"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="enable"):
        analyse(time, waves, FINAL, VDD)


def test_negative_operating_point_fails():
    with pytest.raises(MeasureError, match="not positive"):
        analyse(*start_waves(50e-9), -FINAL, VDD)


def write_run(folder, time, waves, final_text):
    columns = []
    for name in NAMES:
        columns += [time, waves[name]]
    np.savetxt(folder / "ring_start.txt", np.column_stack(columns))
    (folder / "ring_start_op.txt").write_text(final_text)


def run_script(folder):
    env = dict(os.environ, SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], env=env,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, *start_waves(100e-9, 200e-9), f"{FINAL * 1e6:.4f}\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "band_settle_us = 0.66" in done.stdout
    assert "release_step_pct = " in done.stdout


def test_script_fails_on_a_garbled_operating_point(tmp_path):
    write_run(tmp_path, *start_waves(50e-9), "no value\n")
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_a_missing_wave(tmp_path):
    (tmp_path / "ring_start_op.txt").write_text("140\n")
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_a_short_table(tmp_path):
    time, waves = start_waves(50e-9)
    write_run(tmp_path, time, waves, "140\n")
    lines = (tmp_path / "ring_start.txt").read_text().splitlines()
    (tmp_path / "ring_start.txt").write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines))
    assert run_script(tmp_path).returncode != 0

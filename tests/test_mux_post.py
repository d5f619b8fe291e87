# ============================================================================
# test_mux_post.py   tests of the clock mux phase search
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

from mux_post import NAMES, analyse  # noqa: E402
from model.measure import MeasureError  # noqa: E402

SCRIPT = ROOT / "benches" / "mux_post.py"
VDD = 1.8
REF_PERIOD = 20e-9
RING_PERIOD = 1.25e-9
REF_DELAY = 1e-9
RING_DELAY = 0.3e-9
CLOCK_TO_Q = 0.2e-9


# ----------------------------------------------------------------------------
# Synthetic mux
# ----------------------------------------------------------------------------

def square(time, period, delay):
    return ((time - delay) % period < period / 2).astype(float)


def second_fall(period, delay, after):
    """Second falling edge of a clock strictly after a time."""
    first = delay + period / 2
    index = np.floor((after - first) / period) + 1
    return first + (index + 1) * period


def mux_waves(toggles, stop, step=2e-12, ring_early=None, force_high=(), buffered_high=()):
    """Glitch-free mux, save that ring_early lands a ring enable before a falling edge."""
    ring_early = ring_early or {}
    time = np.arange(0.0, stop, step)
    ref = square(time, REF_PERIOD, REF_DELAY)
    ring = square(time, RING_PERIOD, RING_DELAY)

    sel = np.zeros_like(time)
    ref_enable = np.ones_like(time)
    ring_enable = np.zeros_like(time)
    for index, toggle in enumerate(toggles):
        to_ring = index % 2 == 0
        sel[time >= toggle] = 1.0 if to_ring else 0.0
        if to_ring:
            ref_off = second_fall(REF_PERIOD, REF_DELAY, toggle) + CLOCK_TO_Q
            ring_fall = second_fall(RING_PERIOD, RING_DELAY, ref_off)
            ring_on = ring_fall - ring_early[index] if index in ring_early else ring_fall + CLOCK_TO_Q
            ref_enable[time >= ref_off] = 0.0
            ring_enable[time >= ring_on] = 1.0
        else:
            ring_off = second_fall(RING_PERIOD, RING_DELAY, toggle) + CLOCK_TO_Q
            ref_on = second_fall(REF_PERIOD, REF_DELAY, ring_off) + CLOCK_TO_Q
            ring_enable[time >= ring_off] = 0.0
            ref_enable[time >= ref_on] = 1.0

    out = np.maximum(ref * ref_enable, ring * ring_enable)
    for start, length in force_high:
        out[(time >= start) & (time < start + length)] = 1.0
    buffered = out.copy()
    for start, length in buffered_high:
        buffered[(time >= start) & (time < start + length)] = 1.0
    waves = {"ref": ref, "ring": ring, "sel": sel, "out": out, "buffered": buffered}
    return time, {name: VDD * value for name, value in waves.items()}


TOGGLES = [100e-9, 202.578e-9, 305.156e-9, 407.734e-9]
STOP = 510e-9


def ring_fall_after(time):
    first = RING_DELAY + RING_PERIOD / 2
    return first + np.ceil((time - first) / RING_PERIOD) * RING_PERIOD


# ----------------------------------------------------------------------------
# Phase search
# ----------------------------------------------------------------------------

def test_clean_switching_gives_half_period():
    time, waves = mux_waves(TOGGLES, STOP)
    result = analyse(time, waves, VDD, min_toggles=4)
    assert result["min_phase_pct"] == pytest.approx(50.0, abs=0.5)
    assert result["fast_period"] == pytest.approx(RING_PERIOD, rel=1e-3)


def test_early_ring_enable_is_a_high_runt():
    time, waves = mux_waves(TOGGLES, STOP, ring_early={0: 0.25 * RING_PERIOD})
    result = analyse(time, waves, VDD, min_toggles=4)
    assert result["min_phase_pct"] == pytest.approx(25.0, abs=0.5)
    assert result["kind"] == "high"


def test_stretched_high_leaves_a_low_runt():
    fall = ring_fall_after(350e-9)
    time, waves = mux_waves(TOGGLES, STOP, force_high=[(fall, 0.35 * RING_PERIOD)])
    result = analyse(time, waves, VDD, min_toggles=4)
    assert result["min_phase_pct"] == pytest.approx(15.0, abs=0.5)
    assert result["kind"] == "low"


@pytest.mark.parametrize("first, second", [(0.25, 0.15), (0.15, 0.25)])
def test_shorter_runt_wins_in_either_order(first, second):
    early = {0: first * RING_PERIOD, 2: second * RING_PERIOD}
    time, waves = mux_waves(TOGGLES, STOP, ring_early=early)
    result = analyse(time, waves, VDD, min_toggles=4)
    assert result["min_phase_pct"] == pytest.approx(100 * min(first, second), abs=0.5)


def test_runt_after_the_buffer_is_caught():
    fall = ring_fall_after(150e-9)
    time, waves = mux_waves(TOGGLES, STOP, buffered_high=[(fall, 0.3 * RING_PERIOD)])
    result = analyse(time, waves, VDD, min_toggles=4)
    assert result["min_phase_pct"] == pytest.approx(20.0, abs=0.5)
    assert result["node"] == "buffered"


def test_output_stuck_on_reference_fails():
    time, waves = mux_waves(TOGGLES, STOP)
    waves["out"] = waves["ref"].copy()
    with pytest.raises(MeasureError, match="ring period"):
        analyse(time, waves, VDD, min_toggles=4)


def test_too_few_toggles_fails():
    time, waves = mux_waves(TOGGLES[:2], STOP)
    with pytest.raises(MeasureError, match="toggles"):
        analyse(time, waves, VDD, min_toggles=4)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_script(path, vdd="1.8"):
    env = dict(os.environ)
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], env=env, cwd=ROOT,
                          capture_output=True, text=True)


def write_wrdata(path, time, waves):
    columns = []
    for name in NAMES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def test_script_prints_known_answer(tmp_path):
    toggles = [100e-9 + index * 102.578125e-9 for index in range(16)]
    time, waves = mux_waves(toggles, 1740e-9, step=5e-12, ring_early={4: 0.3 * RING_PERIOD})
    path = tmp_path / "mux_wave.txt"
    write_wrdata(path, time, waves)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    line = [text for text in result.stdout.splitlines() if text.startswith("min_phase_pct = ")]
    assert len(line) == 1
    assert float(line[0].split("=")[1]) == pytest.approx(30.0, abs=0.8)


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "min_phase_pct" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    path = tmp_path / "mux_wave.txt"
    path.write_text("0 0.0 0 1.8\n1e-9 garbled 1e-9 0.0\n")
    result = run_script(path)
    assert result.returncode != 0
    assert "min_phase_pct" not in result.stdout


def test_script_fails_on_wrong_column_count(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "mux_wave.txt"
    np.savetxt(path, np.column_stack([time, time, time, time]))
    result = run_script(path)
    assert result.returncode != 0
    assert "min_phase_pct" not in result.stdout


def test_script_fails_without_supply(tmp_path):
    time, waves = mux_waves(TOGGLES, STOP, step=5e-12)
    path = tmp_path / "mux_wave.txt"
    write_wrdata(path, time, waves)
    result = run_script(path, vdd=None)
    assert result.returncode != 0
    assert "min_phase_pct" not in result.stdout

# ============================================================================
# test_corner_run.py   loop bench measurements on made-up edges
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "corner_run", Path(__file__).resolve().parent.parent / "benches" / "corner_run.py")
corner_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(corner_run)

RING = 1 / 800e6
REF = 1 / 50e6


# ----------------------------------------------------------------------------
# Count of ring cycles per divided period
# ----------------------------------------------------------------------------

def test_count_exact_ratio_has_no_error():
    ring = np.arange(200) * RING
    divider = ring[::16] + 0.3 * RING
    assert corner_run.count_errors(ring, divider) == 0


def test_count_catches_a_short_period():
    ring = np.arange(200) * RING
    divider = np.concatenate([ring[0:64:16], ring[63:200:16]]) + 0.3 * RING
    assert corner_run.count_errors(ring, divider) == 1


def test_count_catches_a_ratio_of_eight():
    ring = np.arange(200) * RING
    divider = ring[::8] + 0.3 * RING
    assert corner_run.count_errors(ring, divider) == divider.size - 1


def test_count_without_periods_fails():
    with pytest.raises(corner_run.BenchError):
        corner_run.count_errors(np.arange(10) * RING, np.array([0.0]))


# ----------------------------------------------------------------------------
# Sign of the correction
# ----------------------------------------------------------------------------

def test_correction_right_sign():
    errors = 100e-12 * 0.85 ** np.arange(12)
    assert corner_run.correction_ok(errors, np.array([1.0, 1.0]), 0.91, 0.90) == 1


def test_correction_catches_reversed_lead():
    errors = 100e-12 * 0.85 ** np.arange(12)
    assert corner_run.correction_ok(errors, np.array([0.0, 1.0]), 0.91, 0.90) == 0


def test_correction_catches_falling_vp():
    errors = 100e-12 * 0.85 ** np.arange(12)
    assert corner_run.correction_ok(errors, np.array([1.0]), 0.89, 0.90) == 0


def test_correction_catches_growing_error():
    errors = 100e-12 * 1.15 ** np.arange(12)
    assert corner_run.correction_ok(errors, np.array([1.0]), 0.91, 0.90) == 0


def test_correction_needs_cycles():
    with pytest.raises(corner_run.BenchError):
        corner_run.correction_ok(np.array([1e-12, 0.5e-12]), np.array([1.0]), 0.91, 0.90)


# ----------------------------------------------------------------------------
# Reference with a phase step
# ----------------------------------------------------------------------------

def test_reference_step_delays_later_edges_only():
    rises = corner_run.reference_rises(200e-9, first=2e-9, step_at=100e-9, step=1e-9)
    assert rises[0] == pytest.approx(2e-9)
    period = np.diff(rises)
    assert np.count_nonzero(np.abs(period - REF) > 1e-15) == 1
    assert period[np.argmax(period)] == pytest.approx(REF + 1e-9)


# ----------------------------------------------------------------------------
# Step figures
# ----------------------------------------------------------------------------

def test_step_figures_read_the_step(capsys):
    edges = 2e-9 + np.arange(60) * REF
    step_at = edges[30] - 1e-9
    errors = np.where(edges < step_at, 20e-12, 20e-12 - 1e-9 * 0.7 ** np.arange(60))
    errors[edges < step_at] = 20e-12
    later = edges >= step_at
    errors[later] = 20e-12 - 1e-9 * 0.7 ** np.arange(later.sum())
    largest = corner_run.step_figures(edges, errors, step_at, "test")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert largest == pytest.approx(abs(errors[-10:]).max())
    assert float(printed["prestep_error_test_ps"]) == pytest.approx(20.0)
    # 1 ns decaying by 0.7 a cycle leaves the 50 ps band after 9 cycles
    assert float(printed["settle_test_ns"]) == pytest.approx(1.0 + 9 * 20.0, abs=0.01)


def test_step_figures_need_edges_before_the_step():
    edges = 2e-9 + np.arange(20) * REF
    with pytest.raises(corner_run.BenchError):
        corner_run.step_figures(edges, np.zeros(20), edges[2], "test")


def test_step_figures_report_a_loop_that_never_settles(capsys):
    edges = 2e-9 + np.arange(40) * REF
    step_at = edges[20] - 1e-9
    errors = np.where(edges < step_at, 0.0, -1e-9)
    corner_run.step_figures(edges, errors, step_at, "test")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settled_test"]) == 0
    assert "settle_test_ns" not in printed
    assert float(printed["lock_error_test_ps"]) == pytest.approx(1000.0)

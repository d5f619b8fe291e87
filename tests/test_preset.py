# ============================================================================
# test_preset.py   tests of the integral code preset
# ============================================================================

import numpy as np
import pytest

from model.measure import MeasureError
from model.preset import preset_code


def ring(code, slope=130e3, bend=150.0):
    return 600e6 + slope * (code - 500) + bend * (code - 500) ** 2


CODES = np.array([492.0, 500.0, 508.0])


# ----------------------------------------------------------------------------
# Known curves
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [493.2, 500.0, 503.7, 507.9])
def test_quadratic_inverse_is_exact(code):
    assert preset_code(CODES, ring(CODES), ring(code)) == pytest.approx(code, abs=1e-6)


def test_unsorted_points():
    codes = CODES[[2, 0, 1]]
    assert preset_code(codes, ring(codes), ring(503.7)) == pytest.approx(503.7, abs=1e-6)


def test_doubled_slope_halves_the_offset():
    target = ring(504.0, bend=0.0)
    assert preset_code(CODES, ring(CODES, bend=0.0), target) == pytest.approx(504.0, abs=1e-6)
    assert preset_code(CODES, ring(CODES, slope=260e3, bend=0.0), target) == pytest.approx(502.0, abs=1e-6)


def test_two_points_are_a_line():
    codes = np.array([492.0, 508.0])
    assert preset_code(codes, ring(codes, bend=0.0), ring(497.0, bend=0.0)) == pytest.approx(497.0, abs=1e-6)


def test_more_points_fit_by_least_squares():
    codes = np.arange(488.0, 513.0, 4.0)
    assert preset_code(codes, ring(codes), ring(501.5)) == pytest.approx(501.5, abs=1e-6)


# ----------------------------------------------------------------------------
# Direction
# ----------------------------------------------------------------------------

def test_higher_target_gives_higher_code_on_a_rising_curve():
    assert preset_code(CODES, ring(CODES), ring(500.0) + 0.5e6) > 500.0
    assert preset_code(CODES, ring(CODES), ring(500.0) - 0.5e6) < 500.0


def test_falling_curve():
    freqs = ring(CODES, slope=-130e3, bend=-150.0)
    target = ring(505.0, slope=-130e3, bend=-150.0)
    assert preset_code(CODES, freqs, target) == pytest.approx(505.0, abs=1e-6)
    assert preset_code(CODES, freqs[::-1], target) != pytest.approx(505.0, abs=1.0)


def test_extrapolates_along_the_line():
    freqs = ring(CODES, bend=0.0)
    assert preset_code(CODES, freqs, ring(512.0, bend=0.0)) == pytest.approx(512.0, abs=1e-6)
    assert preset_code(CODES, freqs, ring(480.0, bend=0.0)) == pytest.approx(480.0, abs=1e-6)


def test_vertex_inside_span_falls_back_to_pieces():
    freqs = np.array([600e6, 601e6, 601.01e6])
    assert preset_code(CODES, freqs, 600.5e6) == pytest.approx(496.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-1.01, 1.01])
def test_target_far_outside_span_raises(offset):
    freqs = ring(CODES)
    span = freqs.max() - freqs.min()
    target = (freqs.max() if offset > 0 else freqs.min()) + offset * span
    with pytest.raises(MeasureError):
        preset_code(CODES, freqs, target)


def test_not_monotonic_raises():
    with pytest.raises(MeasureError):
        preset_code(CODES, [600e6, 601e6, 600.5e6], 600.2e6)
    with pytest.raises(MeasureError):
        preset_code(CODES, [600e6, 600e6, 601e6], 600.2e6)


def test_bad_points_raise():
    with pytest.raises(MeasureError):
        preset_code([500.0], [600e6], 600e6)
    with pytest.raises(MeasureError):
        preset_code([500.0, 500.0, 508.0], [600e6, 601e6, 602e6], 601e6)
    with pytest.raises(MeasureError):
        preset_code(CODES, [600e6, np.nan, 602e6], 601e6)
    with pytest.raises(MeasureError):
        preset_code(CODES, [600e6, 601e6], 601e6)

# ============================================================================
# test_plant_figures.py   lock, band and drift figures of the cases
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

from harness import HarnessError, acceptable_bands, expected_band, period_deviation  # noqa: E402
from benches.logic.cold_start import ColdStartError, worst_lock  # noqa: E402


class Steps:
    """Band b at code 227 runs at (5 + b) * 100 MHz."""

    def frequency(self, band, code):
        return (5 + band) * 100e6 + (code - 227) * 0.1e6


# ----------------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target, band", [(450e6, 0), (500e6, 0), (799e6, 2), (801e6, 3), (2e9, 7)])
def test_expected_band_is_the_highest_not_above_target(target, band):
    assert expected_band(Steps(), target) == band


def test_neighbour_is_accepted_only_near_a_boundary():
    assert acceptable_bands(Steps(), 850e6) == {3}
    assert acceptable_bands(Steps(), 795e6) == {2, 3}
    assert acceptable_bands(Steps(), 805e6) == {2, 3}


# ----------------------------------------------------------------------------
# Drift under lor
# ----------------------------------------------------------------------------

def test_period_deviation_known_answer_in_both_orders():
    period = 1 / 800e6
    fast, slow = 800e6 * 1.01, 800e6 / 1.02
    for trace in ([(1.0, fast), (2.0, slow)], [(1.0, slow), (2.0, fast)]):
        assert period_deviation(trace, 0.0, 3.0, period) == pytest.approx(0.02, rel=1e-12)


def test_period_deviation_keeps_to_its_span():
    trace = [(0.5, 400e6), (1.0, 800e6), (3.5, 400e6)]
    assert period_deviation(trace, 1.0, 3.0, 1 / 800e6) == pytest.approx(0.0, abs=1e-15)


def test_period_deviation_of_a_stopped_ring_is_infinite():
    assert period_deviation([(1.0, 0.0)], 0.0, 2.0, 1e-9) == math.inf


def test_period_deviation_without_samples_fails():
    with pytest.raises(HarnessError):
        period_deviation([(5.0, 1e9)], 0.0, 2.0, 1e-9)


# ----------------------------------------------------------------------------
# Worst lock time
# ----------------------------------------------------------------------------

def test_worst_lock_in_both_orders():
    assert worst_lock([{"lock_us": 9.0}, {"lock_us": 14.0}]) == 14.0
    assert worst_lock([{"lock_us": 14.0}, {"lock_us": 9.0}]) == 14.0


@pytest.mark.parametrize("rows", [[], [{"lock_us": float("nan")}], [{"lock_us": None}]])
def test_worst_lock_of_missing_or_garbled_times_fails(rows):
    with pytest.raises(ColdStartError):
        worst_lock(rows)

# ============================================================================
# test_drift_case.py   drift path and lock outages of the drift cases
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import logic_cases  # noqa: E402
from harness import Sample  # noqa: E402
from logic_cases import drift_path, outages  # noqa: E402
from model.blocks import MAP_CODES  # noqa: E402

US = 1e-6


def straight(scale):
    return scale * np.array([[700e6 + 100e6 * band + 0.2e6 * code for code in MAP_CODES] for band in range(8)])


def samples(levels, period=1 * US, first=0.0):
    return [Sample(first + k * period, {"lock": level}, 0) for k, level in enumerate(levels)]


# ----------------------------------------------------------------------------
# Drift path
# ----------------------------------------------------------------------------

def test_path_steps_the_supply_then_ramps_the_temperature():
    maps = {"lock": straight(1.0), "low": straight(0.97), "cold": straight(0.88)}
    times, path = drift_path(MAP_CODES, maps, "low", "cold")
    edge, spacing, ramp = logic_cases.SUPPLY_EDGE, logic_cases.SUPPLY_SPACING, logic_cases.TEMPERATURE_RAMP
    assert logic_cases.SUPPLY_STEPS == 3
    expected = [0, edge, edge + spacing, 2 * edge + spacing, 2 * (edge + spacing), 3 * edge + 2 * spacing,
                3 * (edge + spacing), 3 * (edge + spacing) + ramp]
    assert times == pytest.approx(expected)
    frequency = [tuning.frequency(4, 512) for tuning in path]
    nominal = 1100e6 + 0.2e6 * 512
    assert frequency[0] == pytest.approx(nominal)
    assert frequency[1] == pytest.approx(frequency[2]) == pytest.approx(nominal * 0.99)
    assert frequency[5] == pytest.approx(frequency[6]) == pytest.approx(nominal * 0.97)
    assert frequency[7] == pytest.approx(nominal * 0.88)


def test_path_without_its_points_fails():
    with pytest.raises(KeyError):
        drift_path(MAP_CODES, {"lock": straight(1.0), "cold": straight(0.88)}, "low", "cold")
    with pytest.raises(KeyError):
        drift_path(MAP_CODES, {"low": straight(0.97), "cold": straight(0.88)}, "low", "cold")


# ----------------------------------------------------------------------------
# Lock outages
# ----------------------------------------------------------------------------

def test_outages_from_the_lock_samples():
    spans, low_at_end = outages(samples([0, 1, 1, 0, 0, 1, 1, 0, 1, 1]), begin=0.5 * US)
    flat = [value for span in spans for value in span]
    assert flat == pytest.approx([2.5 * US, 2 * US, 6.5 * US, 1 * US])
    assert not low_at_end


@pytest.mark.parametrize("levels, longest", [([1, 0, 0, 0, 1, 0, 1], 3 * US), ([1, 0, 1, 0, 0, 0, 1], 3 * US)])
def test_longest_outage_in_both_orders(levels, longest):
    spans, _ = outages(samples(levels), begin=0.0)
    assert max(length for _, length in spans) == pytest.approx(longest)


def test_lock_low_at_the_end_is_flagged():
    spans, low_at_end = outages(samples([1, 1, 0, 0]), begin=0.0)
    assert spans == [] and low_at_end


def test_samples_without_lock_fail():
    with pytest.raises(KeyError):
        outages([Sample(1 * US, {"band": 3}, 0)], begin=0.0)

# ============================================================================
# test_pump_duty.py   tests of the pump pulse width read
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.noise import NoiseError

CASES = Path(__file__).resolve().parent / "cases" / "pump_duty"
VDD   = 1.71
LEVEL = VDD / 2
START = noise.PULSE_EDGE - noise.PULSE_LEAD


def trapezoid(time, *pulses, edge=50e-12):
    """Pulses given as (start of rise, width at half supply)."""
    value = np.zeros_like(time)
    for start, width in pulses:
        corners = [start, start + edge, start + width, start + width + edge]
        value = np.maximum(value, np.interp(time, corners, [0, VDD, VDD, 0], left=0, right=0))
    return value


def record(up, dn, time):
    return np.column_stack([time, up, time, dn])


# ----------------------------------------------------------------------------
# One pulse on arrays
# ----------------------------------------------------------------------------

TIME = np.arange(0, 1401) * 10e-12


def test_clean_pulse_width():
    value = trapezoid(TIME, (4.6e-9, 0.58e-9))
    assert noise.pulse_width(TIME, value, LEVEL, START) == pytest.approx(0.58e-9, rel=0.01)


def test_power_up_pulse_before_the_window_is_left_out():
    value = trapezoid(TIME, (0.1e-9, 0.45e-9), (4.6e-9, 0.58e-9))
    assert noise.pulse_width(TIME, value, LEVEL, START) == pytest.approx(0.58e-9, rel=0.01)


def test_two_pulses_in_the_window_fail():
    value = trapezoid(TIME, (4.6e-9, 0.58e-9), (6.0e-9, 0.3e-9))
    with pytest.raises(NoiseError, match="one clean pulse"):
        noise.pulse_width(TIME, value, LEVEL, START)


def test_pulse_high_at_the_window_start_fails():
    value = trapezoid(TIME, (2.8e-9, 0.6e-9), (4.6e-9, 0.58e-9))
    with pytest.raises(NoiseError, match="already high"):
        noise.pulse_width(TIME, value, LEVEL, START)


def test_no_pulse_fails():
    with pytest.raises(NoiseError, match="one clean pulse"):
        noise.pulse_width(TIME, np.zeros_like(TIME), LEVEL, START)


def test_unfinished_pulse_fails():
    value = np.interp(TIME, [4.6e-9, 4.65e-9], [0, VDD], left=0, right=VDD)
    with pytest.raises(NoiseError, match="one clean pulse"):
        noise.pulse_width(TIME, value, LEVEL, START)


def test_record_ending_before_the_window_fails():
    short = TIME[TIME < 2e-9]
    with pytest.raises(NoiseError, match="ends before"):
        noise.pulse_width(short, np.zeros_like(short), LEVEL, START)


@pytest.mark.parametrize("up_width, dn_width", [(0.5e-9, 0.7e-9), (0.7e-9, 0.5e-9)])
def test_unequal_up_and_dn_in_both_orders(up_width, dn_width):
    data = record(trapezoid(TIME, (4.6e-9, up_width)), trapezoid(TIME, (4.62e-9, dn_width)), TIME)
    widths = noise.pulse_widths(data, LEVEL, START)
    assert widths == pytest.approx([up_width, dn_width], rel=0.01)
    assert np.mean(widths) == pytest.approx(0.6e-9, rel=0.01)


# ----------------------------------------------------------------------------
# Pulse records
# ----------------------------------------------------------------------------

def read_case(name):
    return noise.pulse_widths(noise.read_columns(CASES / name, 4), LEVEL, START)


def test_clean_record():
    assert read_case("clean.txt") == pytest.approx([0.58e-9, 0.61e-9], rel=0.01)


def test_power_up_record_gives_the_aligned_pulse():
    widths = read_case("power_up.txt")
    assert widths == pytest.approx([0.58e-9, 0.61e-9], rel=0.01)


@pytest.mark.parametrize("name", ["doubled.txt", "missing.txt", "unfinished.txt"])
def test_bad_records_fail(name):
    with pytest.raises(NoiseError, match="one clean pulse"):
        read_case(name)


def test_missing_record_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_columns(tmp_path / "pulse.txt", 4)


# ----------------------------------------------------------------------------
# Deck and read together
# ----------------------------------------------------------------------------

def test_pump_duty_reads_after_the_power_up_pulse(tmp_path, monkeypatch):
    asked = {}

    def deck(env, workdir, icp_ref, vcm, edge_at):
        asked["edge_at"] = edge_at
        return "* pump pulse\n"

    def run(workdir, name, text):
        shutil.copy(CASES / "power_up.txt", Path(workdir) / "pulse.txt")
        return "pump 1.0e-05\npump 1.2e-05\n"

    monkeypatch.setattr(noise.decks, "pump_pulse", deck)
    monkeypatch.setattr(noise, "run_deck", run)
    mean, widths, currents = noise.pump_duty({"vdd": VDD}, tmp_path, {"icp_ref": 0.5, "vcm": 0.9})
    assert asked["edge_at"] == noise.PULSE_EDGE
    assert mean == pytest.approx(0.595e-9, rel=0.01)
    assert widths == pytest.approx([0.58e-9, 0.61e-9], rel=0.01)
    assert currents == pytest.approx([1.0e-5, 1.2e-5])

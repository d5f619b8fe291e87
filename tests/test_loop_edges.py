# ============================================================================
# test_loop_edges.py   loop bench edges, counts and control words
# ============================================================================

import numpy as np
import pytest

from benches.loop.edges import code_waveform, count_errors, held_kept, rate
from benches.loop.settings import BenchError

RING = 1 / 800e6


# ----------------------------------------------------------------------------
# Count of ring cycles per divided period
# ----------------------------------------------------------------------------

def test_count_exact_ratio_has_no_error():
    ring = np.arange(200) * RING
    divider = ring[::16] + 0.3 * RING
    assert count_errors(ring, divider, 16) == 0


def test_count_catches_a_short_period():
    ring = np.arange(200) * RING
    divider = np.concatenate([ring[0:64:16], ring[63:200:16]]) + 0.3 * RING
    assert count_errors(ring, divider, 16) == 1


def test_count_catches_a_ratio_of_eight():
    ring = np.arange(200) * RING
    divider = ring[::8] + 0.3 * RING
    assert count_errors(ring, divider, 16) == divider.size - 1


def test_count_without_periods_fails():
    with pytest.raises(BenchError):
        count_errors(np.arange(10) * RING, np.array([0.0]), 16)



# ----------------------------------------------------------------------------
# Control words and rates
# ----------------------------------------------------------------------------

def test_code_waveform_reads_each_bit_in_place():
    time = np.array([0.0, 1e-9])
    waves = {f"v_dac{bit}_": np.zeros(2) for bit in range(10)}
    waves["v_dac9_"] = np.array([1.8, 0.0])
    waves["v_dac0_"] = np.array([0.0, 1.8])
    waves["v_dac3_"] = np.array([1.8, 1.8])
    code = code_waveform(time, waves, 1.8)
    assert list(code) == [512 + 8, 1 + 8]


def test_rate_reads_the_edges_before_the_end():
    edges = np.arange(100) * 1.25e-9
    assert rate(edges, 50e-9, 20e-9) == pytest.approx(800e6)
    with pytest.raises(BenchError):
        rate(edges, 50e-9, 1e-9)




# ----------------------------------------------------------------------------
# Held band and code
# ----------------------------------------------------------------------------

def control_lines(code_at, band_at, time):
    """Waveforms of the band and code lines, from the band and code at each time."""
    waves = {}
    for bit in range(10):
        waves[f"v_dac{bit}_"] = np.array([1.8 * ((code_at(t) >> bit) & 1) for t in time])
    for bit in range(3):
        waves[f"v_band{bit}_"] = np.array([1.8 * ((band_at(t) >> bit) & 1) for t in time])
    return waves


def test_held_lines_kept_through_the_release():
    time = np.linspace(0, 100e-9, 101)
    waves = control_lines(lambda t: 601, lambda t: 3, time)
    held_kept(time, waves, 1.8, 3, 601, 40e-9, 90e-9)


@pytest.mark.parametrize("code_at, band_at", [
    (lambda t: 512 if 40e-9 <= t < 44e-9 else 601, lambda t: 3),
    (lambda t: 601, lambda t: 4 if t >= 41e-9 else 3),
    (lambda t: 600, lambda t: 3)])
def test_held_lines_changed_before_the_pump_fail(code_at, band_at):
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(BenchError):
        held_kept(time, control_lines(code_at, band_at, time), 1.8, 3, 601, 40e-9, 90e-9)


def test_held_lines_may_move_once_the_pump_runs():
    time = np.linspace(0, 100e-9, 101)
    waves = control_lines(lambda t: 602 if t > 91e-9 else 601, lambda t: 3, time)
    held_kept(time, waves, 1.8, 3, 601, 40e-9, 90e-9)


def test_release_after_the_pump_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(BenchError):
        held_kept(time, control_lines(lambda t: 601, lambda t: 3, time), 1.8, 3, 601, 95e-9, 90e-9)

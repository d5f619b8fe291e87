# ============================================================================
# test_loop_edges.py   loop bench edges, counts and control words
# ============================================================================

import numpy as np
import pytest

from benches.loop.edges import code_waveform, count_errors, held_kept, rate, segment_figures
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


# ----------------------------------------------------------------------------
# Open-loop segments
# ----------------------------------------------------------------------------

def segments(frequencies, switch_at, core=2e-3, before=0.2e-3, after=2.0e-3):
    """Ring edges, and supply currents at 1.8 V with the output's rising at switch_at."""
    edges = np.concatenate([index * 50e-9 + 1e-9 + np.arange(0, 49e-9, 1 / f)
                            for index, f in enumerate(frequencies)])
    time = np.linspace(0, 50e-9 * len(frequencies), 20001)
    waves = {"i_vvdd_": np.full_like(time, -core / 1.8),
             "i_vvddo_": np.where(time < switch_at, -before / 1.8, -after / 1.8)}
    return time, waves, edges


def test_segments_read_frequency_and_power_in_place():
    time, waves, edges = segments([790e6, 800e6, 810e6, 803e6], 175e-9)
    frequencies, power = segment_figures(time, waves, edges, [False, False, False, True], 1.8, "test")
    assert frequencies == pytest.approx([790e6, 800e6, 810e6, 803e6], rel=1e-9)
    assert [core for core, _ in power] == pytest.approx([2e-3] * 4, rel=1e-9)
    # before the mux passes the ring the output draws little; read after it
    assert power[1][1] == pytest.approx(0.2e-3, rel=1e-9)
    assert power[3][1] == pytest.approx(2.0e-3, rel=1e-9)


def test_selected_segment_before_the_switch_reads_low_without_the_skip():
    time, waves, edges = segments([800e6, 800e6], 82e-9)
    _, plain = segment_figures(time, waves, edges, [False, False], 1.8, "test")
    _, skipped = segment_figures(time, waves, edges, [False, True], 1.8, "test")
    assert plain[1][1] < 1.5e-3 and skipped[1][1] == pytest.approx(2.0e-3, rel=1e-9)


def test_stopped_ring_in_a_segment_fails():
    time, waves, edges = segments([800e6, 800e6], 75e-9)
    edges = edges[edges < 60e-9]
    with pytest.raises(BenchError):
        segment_figures(time, waves, edges, [False, False], 1.8, "test")

# ============================================================================
# test_ring_window.py   ring run windows sized from a probe's edges
# ============================================================================

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from model import blocks, noise_decks
from model.measure import MeasureError

VDD = 1.8


def square(period, stop, delay=0.0, step=5e-12):
    t = np.arange(0.0, stop, step)
    wave = np.where(((t - delay) % period) < period / 2, VDD, 0.0)
    wave[t < delay] = 0.0
    return t, wave


def pulse(period_ns):
    return f"PULSE(0 {VDD} 0.5n 50p 50p {period_ns / 2 - 0.05:.4g}n {period_ns:.4g}n)"


# ----------------------------------------------------------------------------
# Window from the probe's edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("period", [1.25e-9, 5e-9])
def test_window_holds_the_cycles(period):
    t, wave = square(period, 12e-9, delay=0.1e-9)
    first = 0.1e-9 + period * np.ceil((blocks.RING_SKIP - 0.1e-9) / period)
    window = blocks.ring_window(t, wave, VDD / 2)
    assert window == pytest.approx(first + (blocks.RING_CYCLES + 0.5) * period, abs=50e-12)


def test_window_leaves_out_edges_before_the_skip():
    # two fast edges inside the skip would halve the period read
    t, wave = square(4e-9, 20e-9, delay=0.0)
    fast = (t > 0.2e-9) & (t < 2.2e-9)
    wave[fast] = np.where((t[fast] % 1e-9) < 0.5e-9, VDD, 0.0)
    assert blocks.ring_window(t, wave, VDD / 2) == pytest.approx(4e-9 + 6.5 * 4e-9, abs=10e-12)


@pytest.mark.parametrize("edges", [0, 1])
def test_window_needs_two_edges(edges):
    t, wave = square(20e-9, 12e-9 if edges else 2e-9, delay=2.6e-9)
    assert blocks.ring_window(t, wave, VDD / 2) is None


# ----------------------------------------------------------------------------
# Runs sized from their probes
# ----------------------------------------------------------------------------

@dataclass
class Env:
    dir: Path
    vdd: float = VDD


SOURCE = f"* window test\nvsrc ring_out 0 {pulse(1)}\nrload ring_out 0 1k\n"


def runs(tmp_path, periods_ns):
    points = {period: [f"alter @vsrc[pulse] = [ 0 {VDD} 0.5n 50p 50p {period / 2 - 0.05:.4g}n {period:.4g}n ]"]
              for period in periods_ns}
    return blocks.ring_runs(Env(tmp_path), "window", SOURCE, points, (("ring", "v(ring_out)"),))


def test_runs_reach_the_cycles_at_every_speed(tmp_path):
    # 0.8 ns ends in its probe, 2.5 ns needs one sized run, 20 ns a longer
    # probe first
    files, _ = runs(tmp_path, [0.8, 2.5, 20])
    for period, path in files.items():
        t, w = blocks.measure.read_wrdata(path, ["ring"])
        assert blocks.ring_frequency(t, w["ring"], VDD / 2, blocks.RING_SKIP) == pytest.approx(1e9 / period, rel=1e-3)
        edges = blocks.measure.crossings(t, w["ring"], VDD / 2, "rise")
        assert np.count_nonzero(edges >= blocks.RING_SKIP) >= blocks.RING_CYCLES + 1
    assert re.search(r"window_0_\d\.dat", files[0.8].name)
    assert files[2.5].name.startswith("window_1_")
    assert files[20].name.startswith("window_2_")


def test_runs_fail_on_a_stopped_ring(tmp_path):
    with pytest.raises(MeasureError, match="fewer than two ring edges"):
        runs(tmp_path, [1.0, 400])


# ----------------------------------------------------------------------------
# Band sweep edges
# ----------------------------------------------------------------------------

def sweep(tmp_path, source):
    body = noise_decks.sized_edges(VDD / 2, 5, 15) + 'echo "point 0 $&tfirst $&tlast"\n'
    deck = f"* sweep test\n{source}\nrload ring_out 0 1k\n" + noise_decks.control(body)
    (tmp_path / "sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"^point 0 (\S+) (\S+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    # the noise estimate voids a run on any error line
    assert not re.search(r"^Error", result.stdout + result.stderr, re.M)
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("period_ns", [1.25, 6, 40])
def test_sweep_times_edges_5_and_15(tmp_path, period_ns):
    first, last = sweep(tmp_path, f"vsrc ring_out 0 {pulse(period_ns)}")
    assert first == pytest.approx((0.5 + 4 * period_ns + 0.025) * 1e-9, rel=1e-4)
    assert last - first == pytest.approx(10 * period_ns * 1e-9, rel=1e-4)


def test_sweep_of_a_flat_ring_gives_no_edges(tmp_path):
    assert sweep(tmp_path, "vsrc ring_out 0 0") == (0.0, 0.0)

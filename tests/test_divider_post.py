# ============================================================================
# test_divider_post.py   divider post script on synthetic waveforms
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("divider_post", ROOT / "benches" / "divider_post.py")
divider_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider_post)

VDD = 1.8
T = 1e-9


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def bits_of(word):
    return [(word >> i) & 1 for i in range(5)]


def levels(time, changes, start):
    """Step waveform holding each word bit from its change time."""
    value = np.full(time.shape, start, dtype=float)
    for at, level in changes:
        value[time >= at] = level
    return value


def build(periods, asked, loaded, glitches=(), wide=()):
    """Waveform set for divided periods (in input cycles).

    asked: (toggle time in cycles, word) for each ratio_load toggle.
    loaded: (edge index, word) for each register load.
    glitches: (time in cycles, width in cycles) of extra div_clk pulses.
    wide: edge indices whose div_clk pulse lasts three cycles, not one.
    """
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    time = np.arange(0, edges[-1] + 3, 0.05) * T
    cycles = time / T

    fin = np.where((cycles % 1.0) < 0.5, VDD, 0.0)
    div_clk = np.zeros_like(time)
    for k, edge in enumerate(edges):
        width = 3.0 if k in wide else 1.0
        div_clk[(cycles >= edge) & (cycles < edge + width)] = VDD
    for at, width in glitches:
        div_clk[(cycles >= at) & (cycles < at + width)] = VDD

    load = np.zeros_like(time)
    for j, (at, _) in enumerate(asked):
        load[cycles >= at] = VDD * ((j + 1) % 2)
    signals = {"fin": fin, "div_clk": div_clk, "ratio_load": load}
    for i in range(5):
        signals[f"ratio{i}"] = levels(cycles, [(at - 0.5, VDD * bits_of(word)[i]) for at, word in asked], 0.0)
        signals[f"p{i}"] = levels(cycles, [(edges[k] + 0.2, VDD * bits_of(word)[i]) for k, word in loaded], 0.0)
    return time, signals


def write(path, time, signals):
    columns = []
    for name in divider_post.NAMES:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns))


def up_then_down(glitch_in_first):
    """15, then 16 at edge 4, then 15 at edge 9, with one glitch."""
    periods = [15, 15, 15, 15, 16, 16, 16, 16, 16, 15, 15, 15]
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    asked = [(1.0, 15), (edges[1] + 2, 16), (edges[6] + 2, 15)]
    loaded = [(0, 15), (4, 16), (9, 15)]
    glitch = (edges[4] + 7.3, 0.3) if glitch_in_first else (edges[9] + 4.3, 0.3)
    return build(periods, asked, loaded, glitches=[glitch])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_fifteen_then_sixteen():
    periods = [15, 15, 15, 15, 16, 16, 16, 16]
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    time, signals = build(periods, [(1.0, 15), (edges[1] + 2, 16)], [(0, 15), (4, 16)])
    figures, changes, bad = divider_post.analyse(time, signals)
    assert changes[0]["periods"] == [15, 15, 15, 16, 16]
    assert (changes[0]["old"], changes[0]["new"]) == (15, 16)
    assert figures["switch_shortest"] == 15
    assert figures["switch_longest"] == 16
    assert figures["switch_missed"] == 0
    assert figures["switch_changes"] == 1
    assert figures["ratio_errors"] == 22
    assert 15 not in bad and 16 not in bad


def test_counts_rising_divider_edges():
    periods = [15, 15, 15, 15, 16, 16, 16, 16]
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    time, signals = build(periods, [(1.0, 15), (edges[1] + 2, 16)], [(0, 15), (4, 16)], wide={2, 5})
    figures, changes, _ = divider_post.analyse(time, signals)
    assert changes[0]["periods"] == [15, 15, 15, 16, 16]
    assert (figures["switch_shortest"], figures["switch_longest"]) == (15, 16)


def test_toggle_offset_from_nearest_edge():
    periods = [15, 15, 15, 15, 16, 16, 16, 16]
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    time, signals = build(periods, [(1.0, 15), (edges[2] - 0.15, 16)], [(0, 15), (4, 16)])
    figures, changes, _ = divider_post.analyse(time, signals)
    assert changes[0]["offset"] == pytest.approx(-0.15 * T, abs=0.03 * T)
    assert figures["switch_offsets"] == 1


def test_change_before_does_not_leak():
    periods = [31, 31, 31, 15, 15, 16, 16, 16]
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    asked = [(1.0, 31), (edges[0] + 2, 15), (edges[3] + 14.8, 16)]
    time, signals = build(periods, asked, [(0, 31), (3, 15), (5, 16)])
    figures, changes, _ = divider_post.analyse(time, signals)
    assert figures["switch_changes"] == 1
    assert changes[0]["periods"] == [15, 16, 16]
    assert (figures["switch_shortest"], figures["switch_longest"]) == (15, 16)


def test_late_load_is_missed():
    periods = [15, 15, 15, 15, 15, 15, 15, 16, 16]
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    time, signals = build(periods, [(1.0, 15), (edges[1] + 2, 16)], [(0, 15), (7, 16)])
    figures, _, bad = divider_post.analyse(time, signals)
    assert figures["switch_missed"] == 1
    assert 16 in bad


def test_wrong_ratio_is_an_error():
    periods = [15, 15, 15, 15, 17, 17, 17, 17]
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    time, signals = build(periods, [(1.0, 15), (edges[1] + 2, 16)], [(0, 15), (4, 16)])
    figures, _, bad = divider_post.analyse(time, signals)
    assert 16 in bad and 15 not in bad
    assert figures["switch_longest"] == 17


# ----------------------------------------------------------------------------
# Glitches, in either change
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("glitch_in_first", [True, False])
def test_glitch_shows_as_short_period(glitch_in_first):
    time, signals = up_then_down(glitch_in_first)
    figures, changes, bad = divider_post.analyse(time, signals)
    assert figures["switch_changes"] == 2
    assert figures["switch_shortest"] == (7 if glitch_in_first else 4)
    assert figures["switch_longest"] == 16
    assert (16 if glitch_in_first else 15) in bad


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    assert divider_post.main(["post", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("content", ["", "garbage here\n1 2 3\n", "1e-9 0.1 2e-9 0.2\n3e-9 0.3 4e-9 0.4\n"])
def test_garbled_file_fails(tmp_path, capsys, content):
    (tmp_path / "divider.txt").write_text(content)
    assert divider_post.main(["post", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_flat_clock_fails(tmp_path, capsys):
    periods = [15, 15, 15, 15, 16, 16, 16, 16]
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    time, signals = build(periods, [(1.0, 15), (edges[1] + 2, 16)], [(0, 15), (4, 16)])
    signals["fin"] = np.zeros_like(time)
    write(tmp_path / "divider.txt", time, signals)
    assert divider_post.main(["post", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_file_round_trip(tmp_path, capsys):
    periods = [15, 15, 15, 15, 16, 16, 16, 16]
    edges = 2.3 + np.concatenate([[0], np.cumsum(periods)])
    time, signals = build(periods, [(1.0, 15), (edges[1] + 2, 16)], [(0, 15), (4, 16)])
    write(tmp_path / "divider.txt", time, signals)
    assert divider_post.main(["post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "switch_shortest = 15" in out
    assert "switch_longest = 16" in out
    assert "switch_missed = 0" in out

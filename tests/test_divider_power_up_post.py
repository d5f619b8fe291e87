# ============================================================================
# test_divider_power_up_post.py   power-up post script on synthetic waveforms
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("divider_power_up_post",
                                              ROOT / "benches" / "divider_power_up_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

from model.measure import MeasureError  # noqa: E402

VDD = 1.8
T = 1e-9


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def build(periods, loads, toggles=(10.0, 150.0), start=20.0, words=None, release=5.0):
    """Waveforms with the input starting at `start` cycles.

    periods: input cycles of each divided period from the first divided edge.
    loads: (edge index, word) of each register load, the first at power-up.
    toggles: ratio_load toggle times in cycles.
    """
    edges = start + 7.0 + np.concatenate([[0], np.cumsum(periods)])
    time = np.arange(0, edges[-1] + 3, 0.05) * T
    cycles = time / T

    fin = np.where((cycles >= start) & (((cycles - start) % 1.0) < 0.5), VDD, 0.0)
    div_clk = np.zeros_like(time)
    for edge in edges:
        div_clk[(cycles >= edge) & (cycles < edge + 1.0)] = VDD
    load = np.zeros_like(time)
    for j, at in enumerate(toggles):
        load[cycles >= at] = VDD * ((j + 1) % 2)
    signals = {"fin": fin, "div_clk": div_clk, "ratio_load": load,
               "rst_n": np.where(cycles >= release, VDD, 0.0)}
    for i in range(5):
        bit = np.zeros_like(time)
        for k, word in loads:
            at = -1.0 if k is None else edges[k] + 0.2
            bit[cycles >= at] = VDD * ((word >> i) & 1)
        signals[f"p{i}"] = bit
        signals[f"ratio{i}"] = np.full(time.shape, VDD * ((16 >> i) & 1))
    return time, signals


def power_up(change_at=5, count=12, new=16):
    periods = [31] * change_at + [new] * (count - change_at)
    return build(periods, [(None, 31), (change_at, new)])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_clean_change_to_the_reset_word():
    figures, counts = post.analyse(*power_up())
    assert list(counts) == [31] * 5 + [16] * 7
    assert figures["power_up_word"] == 31
    assert figures["ratio_missed"] == 0
    assert figures["odd_periods"] == 0
    assert figures["toggles"] == 2
    assert figures["first_toggle_lead_ns"] == pytest.approx(10.0, abs=0.06)
    # first 16-cycle period starts 27 + 5 * 31 cycles in, release at 5
    assert figures["reset_word_ns"] == pytest.approx(27 + 155 - 5, abs=0.06)


def test_divider_left_at_31_is_missed():
    time, signals = build([31] * 12, [(None, 31)])
    figures, _ = post.analyse(time, signals)
    assert figures["ratio_missed"] == 1
    assert figures["odd_periods"] == 0
    assert "reset_word_ns" not in figures


def test_wrong_word_is_missed_and_odd():
    figures, _ = post.analyse(*power_up(new=8))
    assert figures["ratio_missed"] == 1
    assert figures["odd_periods"] == 7


def test_short_period_at_the_change_is_odd():
    periods = [31] * 5 + [9] + [16] * 6
    figures, _ = post.analyse(*build(periods, [(None, 31), (5, 16)]))
    assert figures["odd_periods"] == 1
    assert figures["ratio_missed"] == 0


def test_return_to_31_after_the_change_is_odd():
    periods = [31] * 3 + [16] * 2 + [31] + [16] * 6
    figures, _ = post.analyse(*build(periods, [(None, 31), (3, 16)]))
    assert figures["odd_periods"] == 1


def test_late_change_in_the_last_periods_is_missed():
    figures, _ = post.analyse(*power_up(change_at=10))
    assert figures["ratio_missed"] == 1
    assert figures["odd_periods"] == 0


def test_first_period_from_the_chain_state_is_not_judged():
    periods = [7] + [31] * 4 + [16] * 7
    figures, counts = post.analyse(*build(periods, [(None, 31), (5, 16)]))
    assert counts[0] == 7
    assert figures["odd_periods"] == 0


# ----------------------------------------------------------------------------
# Runs that do not test the power-up state
# ----------------------------------------------------------------------------

def test_toggle_after_the_input_starts_fails():
    time, signals = build([31] * 5 + [16] * 7, [(None, 31), (5, 16)], toggles=(30.0, 150.0))
    with pytest.raises(MeasureError, match="after the first input edge"):
        post.analyse(time, signals)


def test_register_not_at_31_before_the_first_edge_fails():
    time, signals = build([16] * 12, [(None, 16)])
    with pytest.raises(MeasureError, match="held 16"):
        post.analyse(time, signals)


def test_no_toggle_fails():
    time, signals = build([31] * 12, [(None, 31)], toggles=())
    with pytest.raises(MeasureError, match="never toggles"):
        post.analyse(time, signals)


def test_too_few_periods_fail():
    time, signals = build([31] * 4, [(None, 31)])
    with pytest.raises(MeasureError, match="divided periods"):
        post.analyse(time, signals)


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def write(path, time, signals):
    columns = []
    for name in post.NAMES:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns))


def test_main_prints_the_figures(tmp_path, capsys):
    write(tmp_path / "divider_power_up.txt", *power_up())
    assert post.main(["post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ratio_missed = 0\n" in out
    assert "odd_periods = 0\n" in out


def test_missing_file_fails(tmp_path):
    assert post.main(["post", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "divider_power_up.txt").write_text("0 1 2\n3 4\n")
    assert post.main(["post", str(tmp_path)]) == 1

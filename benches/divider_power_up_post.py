#!/usr/bin/env python3
# ============================================================================
# divider_power_up_post.py   divided periods after a power-up at 31
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from divider_post import chain_ratio, period_counts, swing_level  # noqa: E402
from model.measure import MeasureError, crossings, read_wrdata  # noqa: E402

NAMES = ["fin", "div_clk", "ratio_load",
         "ratio0", "ratio1", "ratio2", "ratio3", "ratio4",
         "p0", "p1", "p2", "p3", "p4", "rst_n"]
POWER_UP     = 31
RESET_WORD   = 16
LAST_PERIODS = 4


def toggles(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level, "rise"),
                                   crossings(time, value, level, "fall")]))


def register_at(time, signals, at, level):
    bits = [int(np.interp(at, time, signals[f"p{i}"]) > level) for i in range(5)]
    return chain_ratio(bits)


def analyse(time, signals):
    """Figures of one power-up run.

    The divider must hold its power-up word until one change and the reset
    word after it, and end on the reset word. The first period starts from
    the chain's own power-up state and is only printed.
    """
    level = swing_level(signals["fin"], "fin")
    fin_edges = crossings(time, signals["fin"], level, "rise")
    edges = crossings(time, signals["div_clk"], level, "rise")
    counts = period_counts(fin_edges, edges)
    if counts.size < LAST_PERIODS + 2:
        raise MeasureError(f"{counts.size} divided periods, at least {LAST_PERIODS + 2} needed")

    release = crossings(time, signals["rst_n"], level, "rise")
    if release.size != 1:
        raise MeasureError(f"rst_n rose {release.size} times, once expected")
    loads = toggles(time, signals["ratio_load"], level)
    if loads.size == 0:
        raise MeasureError("ratio_load never toggles")

    # The run tests the power-up state only if the first toggle comes before
    # the first input edge and the register then holds the power-up word.
    lead = fin_edges[0] - loads[0]
    start_word = register_at(time, signals, edges[0] - 0.5 * (edges[1] - edges[0]), level)
    if lead <= 0:
        raise MeasureError(f"the first toggle comes {-lead * 1e9:.1f} ns after the first input edge")
    if start_word != POWER_UP:
        raise MeasureError(f"the register held {start_word} before the first divided edge, not {POWER_UP}")

    judged = counts[1:]
    changed = np.nonzero(judged != POWER_UP)[0]
    first_change = int(changed[0]) if changed.size else judged.size
    odd = (np.sum((judged != POWER_UP) & (judged != RESET_WORD))
           + np.sum(judged[first_change:] == POWER_UP))
    missed = not np.all(counts[-LAST_PERIODS:] == RESET_WORD)

    figures = {
        "power_up_word":        start_word,
        "first_toggle_lead_ns": lead * 1e9,
        "toggles":              int(loads.size),
        "odd_periods":          int(odd),
        "ratio_missed":         int(missed),
    }
    if first_change < judged.size:
        figures["reset_word_ns"] = (edges[first_change + 1] - release[0]) * 1e9
    return figures, counts


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        print("divider_power_up_post: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        time, signals = read_wrdata(folder / "divider_power_up.txt", NAMES)
        figures, counts = analyse(time, signals)
    except MeasureError as error:
        print(f"divider_power_up_post: {error}", file=sys.stderr)
        return 1

    print("# input cycles per divided period: " + " ".join(str(int(c)) for c in counts))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ============================================================================
# divider_post.py   ratio and 15/16 change figures from divider waveforms
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, crossings, read_wrdata  # noqa: E402

NAMES = ["fin", "div_clk", "ratio_load",
         "ratio0", "ratio1", "ratio2", "ratio3", "ratio4",
         "p0", "p1", "p2", "p3", "p4"]
RATIOS = range(8, 32)
SWITCHES = {(15, 16), (16, 15)}
# The deck aims the toggles at up to 200 ps from the edge, and the pin's
# rise and fall delays differ by a few ps, so the count allows 20 ps more.
WINDOW = 220e-12
LOAD_EDGES = 4


# ----------------------------------------------------------------------------
# Words and edges
# ----------------------------------------------------------------------------

def chain_ratio(bits):
    """Division ratio of the chain for program bits p0..p4."""
    p0, p1, p2, p3, p4 = bits
    if p4:
        return 16 + 8 * p3 + 4 * p2 + 2 * p1 + p0
    return 8 + 4 * p2 + 2 * p1 + p0


def word_ratio(time, signals, prefix, at, level):
    bits = [int(np.interp(at, time, signals[f"{prefix}{i}"]) > level) for i in range(5)]
    return chain_ratio(bits)


def swing_level(value, name):
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < 1.0:
        raise MeasureError(f"{name} does not swing ({low:.2f} to {high:.2f} V)")
    return (low + high) / 2


def period_counts(fin_edges, divider_edges):
    """Input rising edges in each divided period [e_k, e_k+1)."""
    if divider_edges.size < 2:
        raise MeasureError("fewer than two divided edges")
    index = np.searchsorted(fin_edges, divider_edges, side="left")
    return np.diff(index)


# ----------------------------------------------------------------------------
# Requests and loads
# ----------------------------------------------------------------------------

def requests(time, signals, level):
    """Each ratio_load toggle with the word on the ratio pins at that time."""
    load = signals["ratio_load"]
    toggles = np.sort(np.concatenate([crossings(time, load, level, "rise"),
                                      crossings(time, load, level, "fall")]))
    if toggles.size == 0:
        raise MeasureError("ratio_load never toggles")
    return [(t, word_ratio(time, signals, "ratio", t, level)) for t in toggles]


def load_edge(edges, register, toggle, ratio):
    """Index of the first edge after the toggle from which the register holds ratio."""
    first = int(np.searchsorted(edges, toggle, side="right"))
    for k in range(first, min(first + LOAD_EDGES, register.size)):
        if register[k] == ratio:
            return k
    return None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def analyse(time, signals):
    level = swing_level(signals["fin"], "fin")
    fin_edges = crossings(time, signals["fin"], level, "rise")
    edges = crossings(time, signals["div_clk"], level, "rise")
    counts = period_counts(fin_edges, edges)

    # Register word in each period, read halfway through it
    middles = (edges[:-1] + edges[1:]) / 2
    register = np.array([word_ratio(time, signals, "p", t, level) for t in middles])

    asked = requests(time, signals, level)
    loads = [load_edge(edges, register, t, ratio) for t, ratio in asked]

    # Ratio range
    verdict = {}
    for j, ((_, ratio), start) in enumerate(zip(asked, loads)):
        good = start is not None
        if good:
            later = [k for k in loads[j + 1:] if k is not None]
            measured = counts[start + 1:later[0] if later else counts.size]
            good = measured.size > 0 and bool(np.all(measured == ratio))
        verdict[ratio] = verdict.get(ratio, True) and good
    bad = [ratio for ratio in RATIOS if not verdict.get(ratio, False)]

    # 15/16 changes
    changes = []
    for j in range(1, len(asked)):
        old, new = asked[j - 1][1], asked[j][1]
        if (old, new) not in SWITCHES:
            continue
        toggle = asked[j][0]
        nearest = edges[np.argmin(np.abs(edges - toggle))]
        before = max(int(np.searchsorted(edges, toggle, side="right")) - 2, 0)
        if loads[j - 1] is not None:
            before = max(before, loads[j - 1] + 1)
        start = loads[j]
        if start is None:
            around = counts[before:before + LOAD_EDGES + 2]
            missed = True
        else:
            around = counts[before:start + 2]
            missed = not np.any(counts[start:start + 2] == new)
        if around.size == 0:
            raise MeasureError(f"no divided period around the change at {toggle:.4e} s")
        changes.append({"old": old, "new": new, "offset": toggle - nearest,
                        "periods": around.tolist(), "missed": missed})
    if not changes:
        raise MeasureError("no 15/16 change in the waveforms")

    periods = np.concatenate([np.asarray(change["periods"]) for change in changes])
    figures = {
        "ratio_errors": len(bad),
        "switch_shortest": int(periods.min()),
        "switch_longest": int(periods.max()),
        "switch_missed": sum(change["missed"] for change in changes),
        "switch_changes": len(changes),
        "switch_offsets": sum(abs(change["offset"]) <= WINDOW for change in changes),
    }
    return figures, changes, bad


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        print("divider_post: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        time, signals = read_wrdata(folder / "divider.txt", NAMES)
        figures, changes, bad = analyse(time, signals)
    except MeasureError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        return 1

    for change in changes:
        periods = " ".join(str(p) for p in change["periods"])
        state = "missed" if change["missed"] else "loaded"
        print(f"# change {change['old']} to {change['new']}, toggle {change['offset'] * 1e12:+.0f} ps "
              f"from the nearest edge, {state}, periods {periods}")
    if bad:
        print("# ratios with errors: " + " ".join(str(r) for r in bad))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

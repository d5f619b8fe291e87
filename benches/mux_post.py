# ============================================================================
# mux_post.py   shortest output phase of the clock mux bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, crossings, read_wrdata  # noqa: E402

NAMES = ("ref", "ring", "sel", "out", "buffered")


# ----------------------------------------------------------------------------
# Clock periods
# ----------------------------------------------------------------------------

def clock_period(time, value, level):
    edges = crossings(time, value, level, "rise")
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges, a clock needs three or more")
    return float(np.median(np.diff(edges)))


# ----------------------------------------------------------------------------
# Output follows select
# ----------------------------------------------------------------------------

def check_follows(time, out, toggles, sel_high_after, level, ref_period, ring_period,
                  settle, tolerance):
    """Raise unless the output runs at the selected clock's period after each toggle."""
    stops = np.append(toggles[1:], time[-1])
    rises = crossings(time, out, level, "rise")
    for start, stop, high in zip(toggles, stops, sel_high_after):
        expected = ring_period if high else ref_period
        edges = rises[(rises > start + settle) & (rises <= stop)]
        if edges.size < 2:
            raise MeasureError(f"output has {edges.size} rising edges between "
                               f"{(start + settle) * 1e9:.3f} and {stop * 1e9:.3f} ns")
        error = np.abs(np.diff(edges) / expected - 1.0)
        if error.max() > tolerance:
            name = "ring" if high else "reference"
            raise MeasureError(f"output does not run at the {name} period after the "
                               f"toggle at {start * 1e9:.3f} ns")


# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------

def shortest_phase(time, out, level, start):
    """Shortest complete high or low phase that begins at or after start."""
    rises = crossings(time, out, level, "rise")
    falls = crossings(time, out, level, "fall")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    keep = edges >= start
    edges, rising = edges[keep], rising[keep]
    if edges.size < 2:
        raise MeasureError("output has fewer than two edges after the first toggle")
    if np.any(rising[1:] == rising[:-1]):
        raise MeasureError("output edges do not alternate")
    length = np.diff(edges)
    index = int(np.argmin(length))
    kind = "high" if rising[index] else "low"
    return float(length[index]), kind, float(edges[index + 1])


def analyse(time, waves, vdd, min_toggles=16, settle=None, tolerance=0.05):
    level = 0.5 * vdd
    ref_period = clock_period(time, waves["ref"], level)
    ring_period = clock_period(time, waves["ring"], level)
    fast_period = min(ref_period, ring_period)

    sel_rises = crossings(time, waves["sel"], level, "rise")
    sel_falls = crossings(time, waves["sel"], level, "fall")
    toggles = np.concatenate([sel_rises, sel_falls])
    high_after = np.concatenate([np.ones(sel_rises.size, bool), np.zeros(sel_falls.size, bool)])
    order = np.argsort(toggles)
    toggles, high_after = toggles[order], high_after[order]
    if toggles.size < min_toggles or sel_rises.size < min_toggles // 2 \
            or sel_falls.size < min_toggles // 2:
        raise MeasureError(f"select toggles {sel_rises.size} up and {sel_falls.size} down, "
                           f"{min_toggles // 2} each wanted")

    if settle is None:
        settle = 2.5 * ref_period + 4 * ring_period
    check_follows(time, waves["out"], toggles, high_after, level, ref_period, ring_period,
                  settle, tolerance)

    length, kind, end, node = min(
        shortest_phase(time, waves[node], level, toggles[0]) + (node,)
        for node in ("out", "buffered"))
    return {
        "min_phase_pct": 100.0 * length / fast_period,
        "length": length,
        "kind": kind,
        "end": end,
        "node": node,
        "fast_period": fast_period,
        "toggles": toggles.size,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ["SIGNOFF_DIR"], "mux_wave.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read_wrdata(path, NAMES)
    result = analyse(time, waves, vdd)
    print(f"shortest phase {result['kind']} {result['length'] * 1e12:.1f} ps at {result['node']}, ending at "
          f"{result['end'] * 1e9:.3f} ns, {result['toggles']} toggles")
    print(f"min_phase_pct = {result['min_phase_pct']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"mux_post: {error}", file=sys.stderr)
        sys.exit(1)

# ============================================================================
# ring_start_post.py   band current settling after bias enable
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, crossings, read_wrdata  # noqa: E402

NAMES     = ("track", "en", "fast")
WINDOW    = 10e-9       # the row's window, about three cycles of the lowest band
TOLERANCE = 0.01


# ----------------------------------------------------------------------------
# Window averages
# ----------------------------------------------------------------------------

def window_means(time, value, start, window):
    """Time-weighted means of value over whole windows from start to the end of the run."""
    count = int(np.floor((time[-1] - start) / window + 1e-9))
    if count < 2:
        raise MeasureError(f"the run holds {count} windows of {window * 1e9:.1f} ns after enable")
    bounds = start + window * np.arange(count + 1)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return np.diff(np.interp(bounds, time, area)) / window, bounds


# ----------------------------------------------------------------------------
# Settling and release step
# ----------------------------------------------------------------------------

def analyse(time, waves, final, vdd, window=WINDOW, tolerance=TOLERANCE):
    if not final > 0:
        raise MeasureError(f"operating-point current {final:.4g} is not positive")
    level = vdd / 2
    enables = crossings(time, waves["en"], level, "rise")
    releases = crossings(time, waves["fast"], level, "fall")
    if enables.size != 1:
        raise MeasureError(f"bias enable rises {enables.size} times, once expected")
    if releases.size != 1 or releases[0] <= enables[0]:
        raise MeasureError("bias_fast does not fall once after the bias enable")
    enable, release = float(enables[0]), float(releases[0])

    means, bounds = window_means(time, waves["track"], enable, window)
    error = np.abs(means / final - 1)
    if error[-1] > tolerance:
        raise MeasureError(f"band current {100 * error[-1]:.2f}% off its operating point "
                           f"at the end of the run")
    outside = np.nonzero(error > tolerance)[0]
    settle = bounds[outside[-1] + 1] - enable if outside.size else 0.0

    before, _ = window_means(time, waves["track"], release - window, window)
    after, _ = window_means(time, waves["track"], release, window)
    step = abs(after[0] / before[0] - 1)
    return {
        "band_settle_us": settle * 1e6,
        "release_step_pct": 100 * step,
        "release_us": (release - enable) * 1e6,
        "final_ua": final * 1e6,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def read_final(path):
    try:
        text = Path(path).read_text().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(text) != 1:
        raise MeasureError(f"{path}: one value expected, found {len(text)}")
    try:
        return float(text[0]) * 1e-6
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read_wrdata(folder / "ring_start.txt", NAMES)
    result = analyse(time, waves, read_final(folder / "ring_start_op.txt"), vdd)
    print(f"itrack {result['final_ua']:.2f} uA at the operating point, bias_fast released "
          f"{result['release_us']:.3f} us after enable")
    print(f"band_settle_us = {result['band_settle_us']:.3f}")
    print(f"release_step_pct = {result['release_step_pct']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"ring_start_post: {error}", file=sys.stderr)
        sys.exit(1)

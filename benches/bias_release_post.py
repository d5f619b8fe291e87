# ============================================================================
# bias_release_post.py   figures and table of the bias release bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, crossings, read_wrdata  # noqa: E402

NAMES      = ("track", "en", "fast", "band", "code", "dac")
WINDOW     = 10e-9       # about three cycles of the lowest band, as ring_start
LEVEL_SPAN = 100e-9      # end of each segment that gives its settled level
TOLERANCE  = 0.01
DRIFT      = TOLERANCE / 5   # change between the halves of a level span that marks it unsettled
SLOPE_SPAN = 400e-9      # end of the run whose slope gives the drift after the release
TREF       = 20e-9       # one reference cycle
ACQUIRE    = 2 * TREF    # release to the integrator's first step (pump_en, then two cycles)
MERGE      = 2e-9        # events closer than this are one event
TABLE      = "bias_release_table.txt"


# ----------------------------------------------------------------------------
# Window averages
# ----------------------------------------------------------------------------

def _area(time, value):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])


def span_mean(time, value, start, stop, area=None):
    """Time-weighted mean of value from start to stop."""
    if not stop > start:
        raise MeasureError(f"empty span {start:.4g} to {stop:.4g} s")
    area = _area(time, value) if area is None else area
    low, high = np.interp([start, stop], time, area)
    return (high - low) / (stop - start)


def window_means(time, value, start, stop, window=WINDOW, area=None):
    """Means over whole windows from start that end by stop, and their bounds."""
    count = int(np.floor((stop - start) / window + 1e-9))
    if count < 1:
        return np.zeros(0), np.array([start])
    area = _area(time, value) if area is None else area
    bounds = start + window * np.arange(count + 1)
    return np.diff(np.interp(bounds, time, area)) / window, bounds


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def _steps(time, value):
    """Times at which a stepped ideal value moves to another whole number.

    A ramp sampled at several points, which passes whole numbers on its way
    (4 to 6 through 5), is one step at its first change.
    """
    rounded = np.round(np.asarray(value, dtype=float))
    moved = np.nonzero(np.diff(rounded) != 0)[0]
    steps = []
    for index in moved:
        when = float(time[index])
        if steps and when - steps[-1] < MERGE:
            continue
        steps.append(when)
    return steps


def events(time, waves, vdd):
    """Enable, band and code changes and the release, merged when they share an edge.

    Returns a list of dicts with time, kinds, and the band, code and fast
    level of the segment that the event starts.
    """
    level = vdd / 2
    enables = crossings(time, waves["en"], level, "rise")
    releases = crossings(time, waves["fast"], level, "fall")
    if enables.size != 1:
        raise MeasureError(f"bias enable rises {enables.size} times, once expected")
    enable = float(enables[0])
    if waves["fast"][0] < level or np.interp(enable, time, waves["fast"]) < level:
        raise MeasureError("bias_fast is not high at the bias enable")
    if releases.size != 1 or releases[0] <= enable:
        raise MeasureError(f"bias_fast falls {releases.size} times, once after the enable expected")
    release = float(releases[0])

    found = [(enable, "enable")]
    found += [(when, "band") for when in _steps(time, waves["band"])]
    found += [(when, "code") for when in _steps(time, waves["code"])]
    found.append((release, "release"))
    if any(when < enable for when, kind in found if kind != "enable"):
        raise MeasureError("a band or code change comes before the bias enable")
    found.sort()

    merged = []
    for when, kind in found:
        if merged and when - merged[-1]["time"] < MERGE:
            merged[-1]["kinds"].append(kind)
        else:
            merged.append({"time": when, "kinds": [kind]})
    if merged[0]["kinds"] != ["enable"]:
        raise MeasureError("a band or code change shares the bias enable's edge")
    if "release" not in merged[-1]["kinds"]:
        raise MeasureError("the band or code changes after bias_fast falls; the release is expected last")
    return merged


# ----------------------------------------------------------------------------
# Segments and figures
# ----------------------------------------------------------------------------

def _settle(means, bounds, level, tolerance, length, span, drift):
    """Time from the segment's start to the end of its last window off level.

    A segment still off level within two spans of its end, or whose level
    moves by more than DRIFT between the halves of its span, has not
    settled, and reads its whole length.
    """
    if means.size == 0:
        raise MeasureError("a segment holds no whole window")
    if drift > DRIFT:
        return length
    error = np.abs(means / level - 1)
    outside = np.nonzero(error > tolerance)[0]
    if not outside.size:
        return 0.0
    settle = bounds[outside[-1] + 1] - bounds[0]
    return length if settle > length - 2 * span else settle


def analyse(time, waves, vdd, window=WINDOW, span=LEVEL_SPAN, tolerance=TOLERANCE):
    time = np.asarray(time, dtype=float)
    track = np.asarray(waves["track"], dtype=float)
    found = events(time, waves, vdd)
    area = _area(time, track)
    end = float(time[-1])

    segments = []
    for index, event in enumerate(found):
        start = event["time"]
        stop = found[index + 1]["time"] if index + 1 < len(found) else end
        if stop - start < 2 * span:
            raise MeasureError(f"segment from {start * 1e6:.3f} us is {1e9 * (stop - start):.0f} ns, "
                               f"shorter than twice the {1e9 * span:.0f} ns level span")
        level = span_mean(time, track, stop - span, stop, area)
        if not level > 0:
            raise MeasureError(f"band current level {level:.4g} A from {start * 1e6:.3f} us is not positive")
        first = span_mean(time, track, stop - span, stop - span / 2, area)
        second = span_mean(time, track, stop - span / 2, stop, area)
        means, bounds = window_means(time, track, start, stop, window, area)
        probe = start + 0.5 * (stop - start)
        segments.append({
            **event,
            "stop": stop,
            "level": level,
            "drift": abs(second / first - 1),
            "means": means,
            "bounds": bounds,
            "band": int(round(np.interp(probe, time, waves["band"]))),
            "code": int(round(np.interp(probe, time, waves["code"]))),
            "fast": int(np.interp(probe, time, waves["fast"]) > vdd / 2),
        })

    for segment in segments:
        # a segment that never came within tolerance before its level span
        # reads as its whole length, which no row can meet
        segment["settle"] = _settle(segment["means"], segment["bounds"], segment["level"], tolerance,
                                    segment["stop"] - segment["time"], span, segment["drift"])

    enable = segments[0]["time"]
    last = segments[-1]
    after = last["bounds"][:-1] >= last["time"] + ACQUIRE - 1e-15
    if not after.any():
        raise MeasureError("no window two reference cycles after the release")
    deviation = float(np.max(np.abs(last["means"][after] / last["level"] - 1)))
    drift = end_slope(time, track, last["stop"], last["level"], window, area)
    dac = np.asarray(waves["dac"], dtype=float)
    dac_level = span_mean(time, dac, last["stop"] - span, last["stop"])
    dac_drift = end_slope(time, dac, last["stop"], dac_level, window) if dac_level > 0 else float("nan")

    band_switches = [s for s in segments[1:-1] if "band" in s["kinds"]]
    code_steps = [s for s in segments[1:-1] if s["kinds"] == ["code"]]
    return {
        "enable": enable,
        "segments": segments,
        "start_settle_us": segments[0]["settle"] * 1e6,
        "code_settle_ns": [s["settle"] * 1e9 for s in code_steps],
        "band_switch_settle_ns": [s["settle"] * 1e9 for s in band_switches],
        "release_settle_ns": last["settle"] * 1e9,
        "release_deviation_pct": 100 * deviation,
        "level_drift_pct": 100 * max(s["drift"] for s in segments),
        "release_drift_pct_per_us": 100 * drift * 1e-6,
        "release_dac_drift_pct_per_us": 100 * dac_drift * 1e-6,
        "dac_level": dac_level,
        "release_us": (last["time"] - enable) * 1e6,
    }


def end_slope(time, value, stop, level, window=WINDOW, area=None, span=SLOPE_SPAN):
    """Slope of the window means over the last span before stop, over level, per s."""
    means, bounds = window_means(time, value, stop - span, stop, window, area)
    if means.size < 4:
        raise MeasureError(f"fewer than four windows in the last {span * 1e9:.0f} ns")
    centres = (bounds[:-1] + bounds[1:]) / 2
    return float(np.polyfit(centres - centres[0], means / level, 1)[0])


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table_text(result, corner="", vdd=None, temp=None):
    lines = ["# bias_release table: 10 ns window means of the ring's band current (itrack),",
             "# each over the settled level of its segment (the mean of its last "
             f"{LEVEL_SPAN * 1e9:.0f} ns)",
             f"# corner {corner or 'unknown'}",
             *([f"# vdd {vdd:g}"] if vdd is not None else []),
             *([f"# temp {temp:g}"] if temp is not None else []),
             f"# window_s {WINDOW:.6g}",
             "# segment lines: index, start_s from the enable, kinds, band, code, fast, level_a, settle_s"]
    enable = result["enable"]
    for index, s in enumerate(result["segments"]):
        lines.append(f"# segment {index} {s['time'] - enable:.6e} {'+'.join(s['kinds'])} "
                     f"{s['band']} {s['code']} {s['fast']} {s['level']:.6e} {s['settle']:.6e}")
    lines.append("# time_s  segment  normalised   (window centre from the enable)")
    for index, s in enumerate(result["segments"]):
        centres = (s["bounds"][:-1] + s["bounds"][1:]) / 2 - enable
        for centre, mean in zip(centres, s["means"]):
            lines.append(f"{centre:.6e} {index} {mean / s['level']:.6f}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read_wrdata(folder / "bias_release.txt", NAMES)
    result = analyse(time, waves, vdd)
    temp = os.environ.get("SIGNOFF_TEMP")
    (folder / TABLE).write_text(table_text(result, os.environ.get("SIGNOFF_CORNER", ""), vdd,
                                           float(temp) if temp else None))

    for index, s in enumerate(result["segments"]):
        print(f"segment {index} at {1e6 * (s['time'] - result['enable']):.3f} us "
              f"({'+'.join(s['kinds'])}): band {s['band']}, code {s['code']}, fast {s['fast']}, "
              f"itrack {s['level'] * 1e6:.2f} uA, settled in {s['settle'] * 1e9:.0f} ns, "
              f"level drift {100 * s['drift']:.3f} %")
    print(f"start_settle_us = {result['start_settle_us']:.4f}")
    for value in result["code_settle_ns"]:
        print(f"code_settle_ns = {value:.1f}")
    for value in result["band_switch_settle_ns"]:
        print(f"band_switch_settle_ns = {value:.1f}")
    print(f"release_settle_ns = {result['release_settle_ns']:.1f}")
    print(f"release_deviation_pct = {result['release_deviation_pct']:.4f}")
    print(f"level_drift_pct = {result['level_drift_pct']:.4f}")
    print(f"DAC output {result['dac_level'] * 1e6:.2f} uA at the end of the run")
    print(f"release_drift_pct_per_us = {result['release_drift_pct_per_us']:.4f}")
    print(f"release_dac_drift_pct_per_us = {result['release_dac_drift_pct_per_us']:.4f}")
    print(f"release_us = {result['release_us']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"bias_release_post: {error}", file=sys.stderr)
        sys.exit(1)

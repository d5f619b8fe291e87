# ============================================================================
# idac_start_post.py   DAC error after bias enable and code steps
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, crossings, read_wrdata  # noqa: E402

CODES            = (0, 31, 511, 512, 1023)
START_NAMES      = ("iout", "en", "fast", "settled", "iref", "ref_settled")
STEP_NAMES       = ("iout", "code")
REFERENCE_PERIOD = 20e-9
EDGE_MARGIN      = 1e-9


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def single_edge(time, value, level, edge, name):
    found = crossings(time, value, level, edge)
    if found.size != 1:
        raise MeasureError(f"{name} has {found.size} {edge} edges, one wanted")
    return float(found[0])


# ----------------------------------------------------------------------------
# Start-up from bias enable
# ----------------------------------------------------------------------------

def lsb_of(settled):
    """Mean step of the settled transfer, from the end codes."""
    for code in (0, 1023):
        if code not in settled:
            raise MeasureError(f"no settled current for code {code}")
    lsb = (settled[1023] - settled[0]) / 1023
    if not lsb > 0:
        raise MeasureError(f"settled full scale {settled[1023]:.4g} A is not above zero scale")
    return lsb


def start_error(time, waves, vdd, lsb):
    """Errors at the end of the start wait, the DAC in LSB and its reference in percent.

    Both are read EDGE_MARGIN before fast falls, because the bias's release
    switch kicks its output at the edge itself. Also the time from enable to
    the last sample outside 1 LSB, or None where the run ends outside.
    """
    enable = single_edge(time, waves["en"], 0.5 * vdd, "rise", "en")
    release = single_edge(time, waves["fast"], 0.5 * vdd, "fall", "fast")
    if release <= enable:
        raise MeasureError("fast falls before the bias is enabled")

    for name in ("settled", "ref_settled"):
        if not np.all(waves[name] == waves[name][0]):
            raise MeasureError(f"{name} current is not one value")
    settled = waves["settled"][0]
    reference = waves["ref_settled"][0]
    if not reference > 0:
        raise MeasureError(f"settled reference current {reference:.4g} A is not positive")

    end = release - EDGE_MARGIN
    if end <= enable:
        raise MeasureError("start wait is shorter than the edge margin")
    error = (np.interp(end, time, waves["iout"]) - settled) / lsb
    reference_error = 100.0 * (np.interp(end, time, waves["iref"]) / reference - 1.0)
    outside = np.nonzero(np.abs(waves["iout"] - settled) > lsb)[0]
    if outside.size and outside[-1] == time.size - 1:
        settle = None
    else:
        last = time[outside[-1]] if outside.size else time[0]
        settle = max(0.0, float(last - enable))
    return float(error), float(reference_error), settle


# ----------------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------------

def code_steps(time, code, hold=1e-9):
    """Times where the code moves from one held whole value to another, at its midpoint.

    A value counts as held when the code stays within 0.01 of it for at least
    hold, so that a ramp sample which happens to land on a whole value is not
    taken for a step of its own.
    """
    whole = np.round(code)
    flat = np.abs(code - whole) < 0.01
    runs = []
    start = None
    for index in range(time.size + 1):
        same = index < time.size and flat[index] and start is not None and whole[index] == whole[start]
        if same:
            continue
        if start is not None and time[index - 1] - time[start] >= hold:
            runs.append((start, index - 1))
        start = index if index < time.size and flat[index] else None
    if len(runs) < 2:
        raise MeasureError("code never steps between held values")

    steps = []
    for (_, last), (first, _) in zip(runs[:-1], runs[1:]):
        before, after = whole[last], whole[first]
        if before == after:
            continue
        window = slice(last, first + 1)
        edge = "rise" if after > before else "fall"
        found = crossings(time[window], code[window], 0.5 * (before + after), edge)
        steps.append((float(found[0]), int(before), int(after)))
    if not steps:
        raise MeasureError("code never steps between held values")
    return steps


def step_errors(time, iout, code, lsb, delay=REFERENCE_PERIOD):
    """Error in LSB one delay after each code step, against the end of its dwell."""
    steps = code_steps(time, code)
    ends = [step for step, _, _ in steps[1:]] + [time[-1]]
    results = []
    for (step, before, after), end in zip(steps, ends):
        if end - step < 4 * delay:
            raise MeasureError(f"dwell after the step at {step * 1e9:.1f} ns is under four delays")
        tail = (time >= end - 0.25 * (end - step)) & (time <= end)
        if np.count_nonzero(tail) < 2:
            raise MeasureError(f"too few points at the end of the dwell after {step * 1e9:.1f} ns")
        final = float(np.mean(iout[tail]))
        error = (np.interp(step + delay, time, iout) - final) / lsb
        results.append((before, after, float(error)))
    return results


def worst(values):
    if not len(values):
        raise MeasureError("no values to take the worst of")
    return float(np.max(np.abs(values)))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def analyse(folder, vdd):
    runs = {code: read_wrdata(Path(folder) / f"idac_start_{code}.txt", START_NAMES) for code in CODES}
    settled = {code: float(waves["settled"][0]) for code, (_, waves) in runs.items()}
    lsb = lsb_of(settled)

    starts = {code: start_error(time, waves, vdd, lsb) for code, (time, waves) in runs.items()}

    time, waves = read_wrdata(Path(folder) / "idac_step.txt", STEP_NAMES)
    steps = step_errors(time, waves["iout"], waves["code"], lsb)
    return lsb, starts, steps


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb, starts, steps = analyse(folder, vdd)

    for code, (error, reference, settle) in starts.items():
        when = f"within 1 LSB {settle * 1e9:.0f} ns after enable" if settle is not None \
            else "not within 1 LSB by the end of the run"
        print(f"code {code}: {error:+.2f} LSB and reference {reference:+.3f} % at the end of "
              f"the start wait, {when}")
    for before, after, error in steps:
        print(f"step {before} to {after}: {error:+.3f} LSB one reference cycle later")

    print(f"lsb_na = {lsb * 1e9:.4f}")
    print(f"start_error_lsb = {worst([error for error, _, _ in starts.values()]):.3f}")
    print(f"ref_start_error_pct = {worst([reference for _, reference, _ in starts.values()]):.4f}")
    print(f"step_error_lsb = {worst([error for _, _, error in steps]):.4f}")
    if all(settle is not None for _, _, settle in starts.values()):
        print(f"start_settle_ns = {max(settle for _, _, settle in starts.values()) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"idac_start_post: {error}", file=sys.stderr)
        sys.exit(1)

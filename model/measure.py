# ============================================================================
# measure.py   edge, period and power measurements on waveforms
# ============================================================================

import warnings

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors on one time axis.

    wrdata writes a time and value column pair for each vector.
    """
    if not names:
        raise MeasureError("no vector names given")
    try:
        # An empty file only warns in loadtxt, so silence it and let the shape check raise
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasureError(f"{path}: vector {names[index]} has its own time axis")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite point")
    return time, value


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError(f"no {what} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} edges are not finite and strictly increasing")
    return edges


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, value = _check(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(_edges(edges, "clock"))


def frequency(time, value, level, edge="rise", last=None):
    """Mean frequency over the last `last` periods (all when None)."""
    period = periods(crossings(time, value, level, edge))
    if last is not None:
        if last < 1 or period.size < last:
            raise MeasureError(f"{period.size} periods, {last} wanted")
        period = period[-last:]
    return 1.0 / np.mean(period)


def edge_errors(reference_edges, divider_edges):
    """Each divider edge minus the nearest reference edge.

    Positive when the divider lags the reference.
    """
    reference_edges = _edges(reference_edges, "reference")
    divider_edges = _edges(divider_edges, "divider")

    after = np.clip(np.searchsorted(reference_edges, divider_edges), 0, reference_edges.size - 1)
    before = np.maximum(after - 1, 0)
    late = divider_edges - reference_edges[before]
    early = divider_edges - reference_edges[after]
    return np.where(np.abs(early) < np.abs(late), early, late)


def largest_abs(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite value")
    return float(np.max(np.abs(values)))


def settling_time(t, err, band, reference):
    """Time from t[0] until err stays within reference +- band."""
    t, err = _check(t, err)
    if not band > 0:
        raise MeasureError(f"band {band} is not positive")
    outside = np.nonzero(np.abs(err - reference) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == err.size - 1:
        raise MeasureError("never settles within the record")
    return float(t[outside[-1] + 1] - t[0])


def peak_deviation(periods, nominal):
    """Largest deviation of one period's frequency from nominal, in Hz."""
    periods = np.asarray(periods, dtype=float)
    if periods.size == 0:
        raise MeasureError("no periods")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise MeasureError("periods must be finite and positive")
    if not nominal > 0:
        raise MeasureError(f"nominal frequency {nominal} is not positive")
    return float(np.max(np.abs(1.0 / periods - nominal)))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def mean_power(time, current, voltage, start, stop):
    """Mean power drawn from a supply over [start, stop].

    current is the ngspice branch current of the supply source, negative
    when the supply delivers power. voltage is the supply's value, a number
    or a waveform on the same time axis.
    """
    time, current = _check(time, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    if not np.all(np.isfinite(voltage)):
        raise MeasureError("supply voltage holds a non-finite point")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start}..{stop} outside {time[0]}..{time[-1]}")

    # Integrate over the exact window, not the samples inside it
    power = -current * voltage
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    energy = np.trapezoid(samples, window)
    return float(energy / (stop - start))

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


def paired_errors(reference_edges, divider_edges, start, period):
    """Edge errors paired by cycle index from the first reference edge at or after start.

    The first pair is the divider edge within half a reference period of that
    reference edge, and pair k takes the k-th edge of each after it. Divider
    edges more than half a period past the last reference edge are dropped.
    Positive when the divider lags. Returns the paired reference edges,
    divider edges and errors.
    """
    reference_edges = _edges(reference_edges, "reference")
    divider_edges = _edges(divider_edges, "divider")
    if not period > 0:
        raise MeasureError(f"reference period {period} is not positive")
    reference_edges = reference_edges[reference_edges >= start]
    if reference_edges.size < 1:
        raise MeasureError(f"no reference edge after {start:.4e} s")
    half = 0.5 * period

    first = reference_edges[0]
    near = np.nonzero(np.abs(divider_edges - first) < half)[0]
    if near.size != 1:
        raise MeasureError(f"{near.size} divider edges within half a period of the reference edge at {first:.4e} s")
    divider_edges = divider_edges[near[0]:]
    divider_edges = divider_edges[divider_edges < reference_edges[-1] + half]

    pairs = min(reference_edges.size, divider_edges.size)
    reference_edges, divider_edges = reference_edges[:pairs], divider_edges[:pairs]
    return reference_edges, divider_edges, divider_edges - reference_edges


def split_at_step(reference_edges, values, step_at):
    """Values before and after a step, classified by their reference edges."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    values = np.asarray(values, dtype=float)
    if reference_edges.shape != values.shape or reference_edges.ndim != 1:
        raise MeasureError("reference edges and values must be equal 1-D arrays")
    later = reference_edges >= step_at
    return values[~later], values[later]


def lock_figures(errors, last=10):
    """Largest absolute error of the last cycles, and the drift of their mean.

    The drift is the mean of the last half of the window less that of the
    first half, so a loop still pulling in shows it.
    """
    errors = np.asarray(errors, dtype=float)
    if last < 2 or last % 2:
        raise MeasureError(f"window of {last} cycles is not even")
    if errors.size < last:
        raise MeasureError(f"{errors.size} edge errors, {last} needed")
    window = errors[-last:]
    drift = np.mean(window[last // 2:]) - np.mean(window[:last // 2])
    return largest_abs(window), float(drift)


def window_means(time, value, starts, stops):
    """Time average of a waveform over each [start, stop] interval."""
    time, value = _check(time, value)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if starts.shape != stops.shape or np.any(stops <= starts):
        raise MeasureError("intervals must have stop after start")
    if starts.size and (starts.min() < time[0] or stops.max() > time[-1]):
        raise MeasureError("interval outside the waveform")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    return (np.interp(stops, time, area) - np.interp(starts, time, area)) / (stops - starts)


def values_at(time, value, instants):
    """Waveform value at each instant, linearly interpolated."""
    time, value = _check(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("instants must be a finite 1-D array of one or more times")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("instant outside the waveform")
    return np.interp(instants, time, value)


def linear_fit(response, *regressors):
    """Least-squares offset and slopes of response on the regressors.

    Returns the offset, the slopes and the slopes' standard errors.
    """
    response = np.asarray(response, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in regressors]
    if not columns or any(column.shape != response.shape for column in columns) or response.ndim != 1:
        raise MeasureError("response and regressors must be equal 1-D arrays")
    if response.size < len(columns) + 3:
        raise MeasureError(f"{response.size} samples for {len(columns)} regressors")
    matrix = np.column_stack([np.ones_like(response)] + columns)
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(response)):
        raise MeasureError("non-finite sample")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("regressors do not vary independently")
    solution, _, _, _ = np.linalg.lstsq(matrix, response, rcond=None)
    residual = response - matrix @ solution
    variance = residual @ residual / (response.size - matrix.shape[1])
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    return float(solution[0]), solution[1:], np.sqrt(np.diag(covariance))[1:]


def regression(response, *regressors):
    """Least-squares slopes of response on the regressors, with an offset.

    Returns the slopes and their standard errors.
    """
    _, slopes, errors = linear_fit(response, *regressors)
    return slopes, errors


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

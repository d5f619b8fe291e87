# ============================================================================
# figures.py   lock, gain, pump and step figures of the loop runs
# ============================================================================

import numpy as np

from benches.loop.edges import code_waveform, count_errors, loop_edges, pump_start, ring_edges
from benches.loop.settings import (FREF, LOCK_WINDOW, PERIOD, PUMP_AFTER, PUMP_BEFORE, RATIO,
                                   REF_STEP, SETTLE_BAND, BenchError, figure, log)
from model import measure


def print_counts(counts, ring_cycles=None):
    figure("accepted_points", counts["accepted"])
    figure("rejected_points", counts["rejected"])
    figure("solver_klu", int(counts["solver"] == "klu"))
    figure("seconds_per_point", counts["wall"] / counts["accepted"])
    if ring_cycles:
        figure("points_per_ring_cycle", counts["accepted"] / ring_cycles)


# ----------------------------------------------------------------------------
# Lock and correction
# ----------------------------------------------------------------------------

def lock_figures(errors, suffix=""):
    largest, drift = measure.lock_figures(errors, LOCK_WINDOW)
    figure(f"start_error{suffix}_ps", abs(errors[0]) * 1e12)
    figure(f"lock_error{suffix}_ps", largest * 1e12)
    figure(f"lock_drift{suffix}_ps", abs(drift) * 1e12)
    figure(f"lock_mean{suffix}_ps", np.mean(errors[-LOCK_WINDOW:]) * 1e12)
    if abs(drift) > 20e-12:
        log(f"lock{suffix}: the mean edge error still moves by {drift * 1e12:.1f} ps over five cycles")
    return largest


def correction_figures(t, w, vdd, first, divider, preset, suffix=""):
    """Oscillator gain from the divided periods, and the code's travel.

    The code at the start is the one loaded when the pump starts, read just
    before the first compared reference edge.
    """
    code = code_waveform(t, w, vdd)
    starts, stops = divider[:-1], divider[1:]
    frequency = RATIO / (stops - starts)
    vp = measure.window_means(t, w["v_xtop_vp_"], starts, stops)
    codes = measure.window_means(t, code, starts, stops)
    # A loop whose vp never moves has no gain to show, which fails the row
    kp = None
    try:
        if np.ptp(codes) > 0:
            (kp, _), (kp_error, _) = measure.regression(frequency, vp, codes)
        else:
            (kp,), (kp_error,) = measure.regression(frequency, vp)
    except measure.MeasureError as error:
        log(f"oscillator gain{suffix}: {error}")
        figure(f"kp_positive{suffix}", 0)
    else:
        figure(f"kp_loop{suffix}_mhz_per_v", kp / 1e6)
        figure(f"kp_loop{suffix}_sigma_mhz_per_v", kp_error / 1e6)
        figure(f"kp_positive{suffix}", int(kp > 3 * kp_error and kp > 0))

    loaded = code[np.searchsorted(t, first - 1e-9)]
    start = abs(loaded - preset)
    end = abs(np.mean(codes[-LOCK_WINDOW:]) - preset)
    figure(f"code_distance_start{suffix}_codes", start)
    figure(f"code_distance_end{suffix}_codes", end)
    figure(f"code_distance_ratio{suffix}", end / start)
    return kp


def pump_figures(t, w, reference, divider, suffix=""):
    """Step of vp across each cycle's PFD pulses, against that cycle's edge error.

    A lagging divider widens UP, whose source charges vp above vcm, so the
    step rises with the error (divider less reference). The step is read
    on vp less vcm, so that a move of vcm with the code is not taken for
    pump charge, and is regressed on the error and on vp's offset before
    the pulses, which the filter decays across the window. The null is the
    error at which the step vanishes with vp at vcm.
    """
    if "v_xtop_vp_" not in w or "v_xtop_vcm_" not in w:
        raise BenchError("pump answer: vp or vcm was not written")
    try:
        errors = divider - reference
        before = np.minimum(reference, divider) - PUMP_BEFORE
        after = np.maximum(reference, divider) + PUMP_AFTER
        held = w["v_xtop_vp_"] - w["v_xtop_vcm_"]
        level = measure.values_at(t, held, before)
        steps = measure.values_at(t, held, after) - level
        intercept, (answer, _), (answer_error, _) = measure.linear_fit(steps, errors, level)
    except measure.MeasureError as error:
        log(f"pump answer{suffix}: {error}")
        figure(f"pump_positive{suffix}", 0)
        return None
    figure(f"pump_answer{suffix}_mv_per_ns", answer * 1e-6)
    figure(f"pump_answer{suffix}_sigma_mv_per_ns", answer_error * 1e-6)
    positive = answer > 3 * answer_error and answer > 0
    figure(f"pump_positive{suffix}", int(positive))

    # A step that does not rise with the error has no null to speak of
    if positive:
        null = -intercept / answer
        log(f"pump answer{suffix}: nil at an edge error of {null * 1e12:.1f} ps")
        figure(f"pump_null{suffix}_ps", abs(null) * 1e12)
    return answer


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def step_figures(reference, divider, errors, step_at, suffix):
    """Settling time and peak error about a reference step."""
    before, after = measure.split_at_step(reference, errors, step_at)
    _, after_divider = measure.split_at_step(reference, divider, step_at)
    if before.size < 2 * LOCK_WINDOW or after.size < LOCK_WINDOW:
        raise BenchError(f"{suffix}: {before.size} cycles before the step and {after.size} after")
    largest, drift = measure.lock_figures(before, LOCK_WINDOW)
    quiet = np.mean(before[-LOCK_WINDOW:])
    figure(f"prestep_error_{suffix}_ps", abs(quiet) * 1e12)
    figure(f"prestep_drift_{suffix}_ps", abs(drift) * 1e12)

    periods = np.diff(np.concatenate([[divider[before.size - 1]], after_divider]))
    peak = measure.peak_deviation(periods, FREF) * RATIO
    figure(f"peak_{suffix}_mhz", peak / 1e6)
    # timed from the first stepped reference edge, as the model times it
    _, after_reference = measure.split_at_step(reference, reference, step_at)
    try:
        settle = measure.settling_time(after_reference, after, SETTLE_BAND, quiet)
    except measure.MeasureError as error:
        log(f"{suffix}: {error}")
        figure(f"settled_{suffix}", 0)
        return None, peak
    figure(f"settled_{suffix}", 1)
    figure(f"settle_{suffix}_ns", settle * 1e9)
    return settle, peak


def fitted_step(fitted, code):
    """Settling time and peak error of the model fitted to this corner's blocks."""
    from model.loop import step_response

    # A fitted loop that never settles leaves the agreement rows without a figure
    try:
        step = step_response(fitted.loop(RATIO, code=code), step_s=REF_STEP, band=SETTLE_BAND)
    except measure.MeasureError as error:
        log(f"fitted model: {error}")
        return None
    figure("settle_model_ns", step.settle_s * 1e9)
    figure("peak_model_mhz", step.peak_hz * RATIO / 1e6)
    return step.settle_s, step.peak_hz * RATIO


def agreement(measured, model):
    settle, peak = measured
    if settle is None:
        log("the settling run did not settle, so settling time has no agreement figure")
    else:
        figure("settle_agree_pct", abs(model[0] - settle) / settle * 100)
    figure("peak_agree_pct", abs(model[1] - peak) / peak * 100)


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

def lock_results(t, w, vdd, code, counts, cycles, step_at=None, name="lock"):
    """Figures of a run with every block transistors; returns its power at the end."""
    start = pump_start(t, w["v_pump_en_"], vdd)
    reference, divider, errors = loop_edges(t, w, vdd, start)
    if errors.size < cycles - 1:
        raise BenchError(f"{name} run: {errors.size} paired edges, {cycles} expected")
    if step_at is not None:
        step_figures(reference, divider, errors, step_at, name)
        errors, _ = measure.split_at_step(reference, errors, step_at)
        divider, _ = measure.split_at_step(reference, divider, step_at)

    # the two-run form takes the lock rows from the settling run
    lock_figures(errors, "_transistor")
    figure("lock_flag", int(w["v_lock_"][-1] > vdd / 2))
    figure("lor_seen", int(np.any(w["v_lor_"][t > start] > vdd / 2)))
    ring = ring_edges(t, w, vdd)
    figure("count_errors", count_errors(ring, divider, RATIO))
    correction_figures(t, w, vdd, reference[0], divider, code)
    pump_figures(t, w, reference[:divider.size], divider)
    print_counts(counts, ring.size)
    figure("lock_cycles", errors.size)
    figure(f"{name}_wall_s", counts["wall"])
    if "probe_wall" in counts:
        figure(f"{name}_probe_wall_s", counts["probe_wall"])

    window = (t[-1] - 5 * PERIOD, t[-1])
    return {"core": measure.mean_power(t, w["i_vvdd_"], vdd, *window),
            "output": measure.mean_power(t, w["i_vvddo_"], vdd, *window),
            "selected": bool(np.all(w["v_sel_ring_"][t >= window[0]] > vdd / 2))}


def power_figures(run, selected_output):
    """Analog power at the ring's rate, from a run's last five cycles.

    The logic selects the ring on the first lock, and until then the output
    buffer carries the 50 MHz reference, so a run that ends unselected takes
    the output buffer's share from the open-loop run with the ring selected.
    """
    if run["selected"]:
        figure("outbuf_power_mw", run["output"] * 1e3)
        figure("analog_power_mw", (run["core"] + run["output"]) * 1e3)
        return
    figure("core_power_mw", run["core"] * 1e3)
    figure("outbuf_power_mw", selected_output * 1e3)
    figure("analog_power_mw", (run["core"] + selected_output) * 1e3)
    log("output buffer power from the open-loop run, the ring not being selected in the lock run")

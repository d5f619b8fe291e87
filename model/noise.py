# ============================================================================
# noise.py   random jitter estimate from sensitivities and device noise
# ============================================================================

import json
import math
import re
import subprocess
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import noise_decks as decks
from model.loop import Loop, closed_loop, simulate
from model.measure import MeasureError, crossings

FREF         = 50e6
TARGET       = 800e6
BAND_LOW     = 10e3
BAND_HIGH    = 25e6
GRID         = np.geomspace(1e3, 25e6, 600)
STAGES       = 3
KICKS        = 32
KICK_CYCLES  = 5          # whole ring cycles from one kick to the next
KICK_CHARGE  = 1e-15
GOLDEN       = (math.sqrt(5) - 1) / 2
KICK_WIDTH   = 10e-12
WARM_UP      = 8e-9
STEPS        = 200        # time steps a ring cycle for jitter work
BIAS_POINTS  = 16
PROBE        = 10e-3      # vp offset for the oscillator gain
SETTLE_SKIP  = 1.5        # ring cycles after a kick left out of the fit
LIMIT_SKIP   = 512
LIMIT_CYCLES = 8192
PULSE_EDGE   = 4e-9       # aligned edges in the pump-pulse deck
PULSE_LEAD   = 1e-9       # pulse window opens this long before them
SUB_BANDS    = np.geomspace(decks.NOISE_LOW, decks.NOISE_TOP, 11)

SPECTRUM   = "Noise Spectral Density Curves"
INTEGRATED = "Integrated Noise"

GROUPS = {
    "xbias": "control",
    "xring": "control",
    "xidac": "integral",
    "xpump": "proportional",
    "xgm":   "proportional",
}


class NoiseError(MeasureError):
    pass


# ----------------------------------------------------------------------------
# ngspice runs and their files
# ----------------------------------------------------------------------------

def run_deck(workdir, name, deck):
    workdir = Path(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=workdir)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|timestep too small",
                                           text, re.M | re.I):
        raise NoiseError(f"ngspice failed on {name}, see {log_path}")
    return text


def read_raw(path, plot=None):
    """Vectors of an ngspice ASCII raw file as a dict of real arrays."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    head, found, body = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not found or not count or not points or "Variables:\n" not in head:
        raise NoiseError(f"{path}: not an ASCII raw file")
    name = re.search(r"^Plotname:\s*(.*)$", head, re.M)
    if plot is not None and (not name or name.group(1).strip() != plot):
        raise NoiseError(f"{path}: not a plot of {plot}")
    listing = head.split("Variables:\n", 1)[1]
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in re.findall(r"^\s*\d+\s+(\S+)", listing, re.M)]
    count, points = int(count.group(1)), int(points.group(1))
    values = body.split()
    if len(names) != count or points < 1 or len(values) != points * (count + 1):
        raise NoiseError(f"{path}: expected {points} points of {count} vectors")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: non-finite value")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_columns(path, count):
    """A wrdata file of count columns with finite values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: expected {count} finite columns, found {data.shape}")
    return data


def echo_lines(text, tag, fields):
    """Numbers of the echo lines starting with tag, one row per line."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            try:
                rows.append([float(value) for value in parts[1:]])
            except ValueError:
                raise NoiseError(f"unparsed line: {line!r}") from None
    if not rows or any(len(row) != fields for row in rows):
        raise NoiseError(f"no complete '{tag}' lines of {fields} fields")
    return np.array(rows)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def kick_shifts(edges, kick_times, period):
    """Edge shift caused by each kick, by least squares on one record.

    Every edge is t0 + n T plus the shifts of the kicks before it. Edges
    less than SETTLE_SKIP cycles after a kick are left out, because the
    amplitude is still recovering there.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.size < 8 or kick_times.size < 1:
        raise NoiseError("too few edges or kicks")
    cycle = np.round((edges - edges[0]) / period)
    if np.any(np.diff(cycle) != 1):
        raise NoiseError("an edge is missing or doubled in the kicked record")
    before = np.searchsorted(kick_times, edges, side="right")
    since = edges - np.where(before > 0, kick_times[np.maximum(before - 1, 0)], -np.inf)
    use = since > SETTLE_SKIP * period
    columns = [np.ones(edges.size), cycle * period]
    for index in range(kick_times.size):
        columns.append((before > index).astype(float) * period)
    matrix = np.column_stack(columns)[use]
    if matrix.shape[0] < matrix.shape[1] + 4:
        raise NoiseError("too few settled edges for the fit")
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[use], rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("a kick has no settled edge after it")
    residual = edges[use] - matrix @ solution
    return solution[2:] * period, float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kick_times, rising, period):
    """Phase of each kick in cycles after the last rising edge before it."""
    index = np.searchsorted(rising, kick_times) - 1
    if np.any(index < 0):
        raise NoiseError("a kick comes before the first edge")
    return ((kick_times - rising[index]) / period) % 1.0


def periodic_curve(phases, values, grid):
    order = np.argsort(phases)
    return np.interp(grid, phases[order], np.asarray(values)[order], period=1.0)


def isf_moments(phases, isf, points=4096):
    """Rms and mean of a sampled impulse sensitivity over one cycle."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 4 or np.ptp(phases) < 0.5:
        raise NoiseError("the impulse sensitivity needs four or more kicks spread over the cycle")
    grid = (np.arange(points) + 0.5) / points
    curve = periodic_curve(phases, isf, grid)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


# ----------------------------------------------------------------------------
# Spectra and integration
# ----------------------------------------------------------------------------

def jitter(frequency, phase_noise, carrier=TARGET, low=BAND_LOW, high=BAND_HIGH):
    """Rms jitter in seconds of a one-sided phase noise in rad^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.size < 2 or frequency[0] > low or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"spectrum does not cover {low:.3g} to {high:.3g} Hz")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise NoiseError("phase noise must be finite and not negative")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_noise, 1e-300))))
    power = np.trapezoid(values, grid)
    return math.sqrt(power) / (2 * math.pi * carrier)


def highpass(loop, frequency):
    """Power transfer from the oscillator's own phase to the output."""
    return np.abs(1 - closed_loop(loop, frequency)) ** 2


def on_grid(frequency, density, grid=GRID):
    frequency = np.asarray(frequency, dtype=float)
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def ring_phase_noise(isf, white, flicker, frequency):
    """Oscillator phase noise from the ISF at each frozen point.

    isf[j] in rad/C, white[j] in A^2/Hz and flicker[j, f] in A^2/Hz at the
    same points. White noise folds with the mean square of ISF times noise
    and flicker with the square of the mean of ISF times its amplitude.
    """
    isf = np.asarray(isf, dtype=float)
    white_part = np.mean(isf ** 2 * np.asarray(white))
    flicker_part = np.mean(isf[:, None] * np.sqrt(np.maximum(flicker, 0)), axis=0) ** 2
    return STAGES * (white_part + flicker_part) / (2 * math.pi * np.asarray(frequency)) ** 2


def sigma_delta_phase_noise(kdac, frequency, fref=FREF):
    """First-order sigma-delta quantisation, white, held for a reference period."""
    f = np.asarray(frequency, dtype=float)
    shaped = (2 * np.sin(np.pi * f / fref)) ** 2 * np.sinc(f / fref) ** 2
    return kdac ** 2 * (2 / (12 * fref)) * shaped / f ** 2


def edge_spectrum(errors, fref=FREF):
    """One-sided spectrum in s^2/Hz of a sequence of edge errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 64 or not np.all(np.isfinite(errors)):
        raise NoiseError("edge error record too short or not finite")
    errors = errors - np.mean(errors)
    count = errors.size
    spectrum = np.abs(np.fft.rfft(errors)) ** 2 / (count * fref)
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return np.fft.rfftfreq(count, 1 / fref), spectrum


def band_power(frequency, density, low, high):
    """Sum of a bin spectrum over the bins from low to high."""
    step = frequency[1] - frequency[0]
    inside = (frequency >= low - step / 2) & (frequency <= high + step / 2)
    return float(np.sum(density[inside]) * step)


# ----------------------------------------------------------------------------
# Device noise by group
# ----------------------------------------------------------------------------

COMPONENT = re.compile(r"(\.(1overf|id|ig[bds]|rb[dp][bds]|r[dsg])|_(1overf|thermal))$")


def device_powers(devices):
    """Integrated output noise power of one .noise run by device instance.

    Instances are named by their first two levels (xring.xm1). Returns the
    run's total and the instances, which must add up to it within 1%.
    """
    total = devices.get("onoise_total")
    if total is None:
        raise NoiseError("onoise_total is missing")
    total = float(total[0]) ** 2
    powers = {}
    for name, value in devices.items():
        match = re.match(r"onoise_total[._][a-z]+\.(x\w+)\.(\w+)", name)
        if not match or COMPONENT.search(name):
            continue
        key = f"{match.group(1)}.{match.group(2)}"
        powers[key] = powers.get(key, 0.0) + float(value[0]) ** 2
    if not total > 0 or abs(sum(powers.values()) - total) > 0.01 * total:
        raise NoiseError(f"device noise adds to {sum(powers.values()):.4g}, not the total {total:.4g}")
    return total, powers


def device_groups(devices):
    """Integrated output noise power of one .noise run by group of devices.

    Devices outside GROUPS may carry no more than a millionth of the total.
    """
    total, powers = device_powers(devices)
    groups, stray = {}, 0.0
    for name, power in powers.items():
        key = GROUPS.get(name.split(".")[0])
        if key is None:
            stray += power
        else:
            groups[key] = groups.get(key, 0.0) + power
    if stray > 1e-6 * total:
        raise NoiseError(f"noise total {total:.3g} with {stray:.3g} outside the groups")
    return groups


def flicker_share(devices):
    """White and flicker parts of one run's integrated output noise power.

    ngspice gives each integrated noise as an rms value, so they add in
    squares.
    """
    total = devices.get("onoise_total")
    if total is None:
        raise NoiseError("onoise_total is missing")
    flicker = sum(float(value[0]) ** 2 for name, value in devices.items()
                  if name.startswith("onoise_total") and re.search(r"[._]1overf$", name))
    return float(total[0]) ** 2 - flicker, flicker


def grouped_spectra(workdir, state):
    """Output noise density of each group, from the sub-band runs.

    Each group's share of a sub-band is placed at its centre and
    interpolated in log frequency, so the shares add to one everywhere.
    The instances' shares are kept for the breakdown by device.
    """
    frequency, total, centres, shares, instances = [], [], [], [], []
    for index in range(len(SUB_BANDS) - 1):
        spectrum = read_raw(Path(workdir) / f"noise_{state}_{index}_spectrum.raw", SPECTRUM)
        devices = read_raw(Path(workdir) / f"noise_{state}_{index}_devices.raw", INTEGRATED)
        groups = device_groups(devices)
        whole, powers = device_powers(devices)
        frequency.append(spectrum["frequency"])
        total.append(spectrum["onoise_spectrum"] ** 2)
        centres.append(math.sqrt(SUB_BANDS[index] * SUB_BANDS[index + 1]))
        shares.append({key: value / whole for key, value in groups.items()})
        instances.append({key: value / whole for key, value in powers.items()})
    frequency = np.concatenate(frequency)
    total = np.concatenate(total)
    order = np.argsort(frequency, kind="stable")
    keep = np.concatenate([[True], np.diff(frequency[order]) > 0])
    frequency, total = frequency[order][keep], total[order][keep]

    def share_of(parts, key):
        return np.interp(np.log(frequency), np.log(centres), [part.get(key, 0.0) for part in parts])

    spectra = {key: total * share_of(shares, key) for key in sorted(set(GROUPS.values()))}
    names = sorted(set().union(*instances))
    by_device = {name: total * share_of(instances, name) for name in names
                 if GROUPS.get(name.split(".")[0]) is not None}
    return frequency, spectra, by_device


# ----------------------------------------------------------------------------
# Corner measurements
# ----------------------------------------------------------------------------

def operating_points(env, workdir, band=4, codes=(0, 512, 1023)):
    text = run_deck(workdir, "quiet_points", decks.quiet_points(env, workdir, band, list(codes)))
    rows = echo_lines(text, "op", 8)
    code, idac = rows[:, 1], rows[:, 2]
    lsb, offset = np.polyfit(code, idac, 1)
    if not lsb > 0:
        raise NoiseError("DAC current does not rise with the code")
    return {"dac_lsb": lsb, "dac_offset": offset, "iunit": float(np.mean(rows[:, 3])),
            "vcm": float(rows[-1, 4]), "icp_ref": float(rows[-1, 5])}


def frequencies(text, count):
    rows = echo_lines(text, "point", 3)
    if rows.shape[0] != count:
        raise NoiseError(f"{rows.shape[0]} sweep points of {count}")
    span = rows[:, 2] - rows[:, 1]
    if np.any(rows[:, 1] <= 0) or np.any(span <= 0):
        raise NoiseError("a sweep point has no ring edges")
    return 10 / span


def tune(env, workdir, bias):
    """Band, DAC code and gains near TARGET at the corner, on the bias and DAC cells."""
    iunit, lsb, offset = bias["iunit"], bias["dac_lsb"], bias["dac_offset"]
    mid = offset + 512 * lsb
    full = offset + 1023 * lsb
    deck = decks.band_sweep(env, workdir, [(0, 512, 0.0), (7, 512, 0.0)])
    low, high = frequencies(run_deck(workdir, "sweep_bands", deck), 2)

    # period as a / I + b through both bands
    current = np.array([3 * iunit + mid, 10 * iunit + mid])
    a = (1 / low - 1 / high) / (1 / current[0] - 1 / current[1])
    b = 1 / high - a / current[1]
    wanted = a / (1 / TARGET - b)
    band = int(np.clip(round((wanted - mid) / iunit - 3), 0, 7))
    idac = float(np.clip(wanted - (3 + band) * iunit, 0.1 * full, 0.9 * full))

    centre = int(round((idac - offset) / lsb))
    step = max(1, int(round(0.05 * iunit / lsb)))
    settings = [(band, centre - step, 0.0), (band, centre, 0.0), (band, centre + step, 0.0),
                (band, centre, -PROBE), (band, centre, PROBE)]
    deck = decks.band_sweep(env, workdir, settings)
    found = frequencies(run_deck(workdir, "sweep_codes", deck), 5)
    kdac = (found[2] - found[0]) / (2 * step)
    if not kdac > 0:
        raise NoiseError("ring frequency does not rise with the DAC code")
    code = int(round(centre + (TARGET - found[1]) / kdac))
    if not 0 <= code <= 1023:
        raise NoiseError(f"no code of band {band} reaches {TARGET / 1e6:.0f} MHz")
    return {"band": band, "code": code, "idac": offset + code * lsb, "df_di": kdac / lsb,
            "kdac": kdac, "kp": (found[4] - found[3]) / (2 * PROBE),
            "frequency": found[1] + kdac * (code - centre)}


def kick_schedule(period, kicks=KICKS, cycles=KICK_CYCLES, start=WARM_UP):
    """Kick times that step through the cycle by the golden ratio.

    Steps of a fixed fraction of the predicted period bunch the kicks at one
    phase once the ring runs a fraction of a percent off that period (1/32
    a cycle against 4 cycles cancels with the ring 0.78% slow). The
    golden-ratio step keeps them spread for errors of several percent.
    """
    index = np.arange(kicks)
    return start + period * (index * cycles + (index * GOLDEN) % 1.0)


def impulse_sensitivity(env, workdir, bias, tuning):
    period = 1 / tuning["frequency"]
    step = period / STEPS
    kick_times = kick_schedule(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    kicks = [(start - KICK_WIDTH / 2, peak, KICK_WIDTH) for start in kick_times]
    stop = kick_times[-1] + (KICK_CYCLES + 1) * period
    run_deck(workdir, "isf", decks.ring_kicks(env, workdir, tuning["band"], bias["iunit"], tuning["idac"],
                                              bias["vcm"], kicks, stop, step))
    data = read_columns(Path(workdir) / "kicks.txt", 10)
    t = data[:, 0]
    nodes = data[:, [1, 3, 5]]
    half = env["vdd"] / 2
    rising = crossings(t, nodes[:, 0], half, "rise")
    rising = rising[rising > WARM_UP - 3 * period]
    quiet = rising[rising < kick_times[0] - KICK_WIDTH]
    if quiet.size < 3:
        raise NoiseError("no quiet ring cycle before the first kick")
    period = float(np.mean(np.diff(quiet)))
    # Edges are split at each kick's start, because an edge during its rise already feels it.
    shifts, residual = kick_shifts(rising, kick_times - KICK_WIDTH / 2, period)
    phases = kick_phases(kick_times, rising, period)

    # phase advance per unit charge
    isf = -2 * math.pi * shifts / period / KICK_CHARGE

    # frozen points of the last quiet cycle
    start = quiet[-2]
    at = start + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = np.column_stack([np.interp(at, t, nodes[:, column]) for column in range(3)])
    inside = (t >= start) & (t < start + period)
    gates = (float(np.mean(data[inside, 7])), float(np.mean(data[inside, 9])))
    return {"period": period, "phases": phases, "isf": isf, "residual": residual,
            "shifts": shifts, "points": points, "point_phases": np.arange(BIAS_POINTS) / BIAS_POINTS,
            "gates": gates}


def stage_spectra(env, workdir, bias, tuning, sensitivity):
    run_deck(workdir, "stage_noise", decks.stage_noise(env, workdir, tuning["band"], bias["iunit"],
                                                       tuning["idac"], bias["vcm"],
                                                       sensitivity["gates"], sensitivity["points"]))
    white, flicker, frequency = [], [], None
    bandwidth = decks.NOISE_TOP - decks.NOISE_LOW
    for index in range(BIAS_POINTS):
        spectrum = read_raw(Path(workdir) / f"stage_{index}_spectrum.raw", SPECTRUM)
        thermal, _ = flicker_share(read_raw(Path(workdir) / f"stage_{index}_devices.raw", INTEGRATED))
        if frequency is None:
            frequency = spectrum["frequency"]
        elif not np.array_equal(frequency, spectrum["frequency"]):
            raise NoiseError("stage noise runs have different frequency grids")
        density = thermal / bandwidth
        white.append(density)
        flicker.append(spectrum["onoise_spectrum"] ** 2 - density)
    return frequency, np.array(white), np.array(flicker)


def pulse_width(time, value, level, start):
    """Width of the one pulse that rises after start and falls in the record."""
    keep = time >= start
    time, value = time[keep], value[keep]
    if time.size < 2:
        raise NoiseError(f"the pump pulse record ends before {start * 1e9:.2f} ns")
    if value[0] >= level:
        raise NoiseError(f"the pump pulse is already high at {start * 1e9:.2f} ns")
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
        raise NoiseError("the pump pulse is not one clean pulse")
    return float(fall[0] - rise[0])


def pulse_widths(data, level, start):
    """UP and DN pulse widths from the pump-pulse deck's v(up) v(dn) record."""
    return [pulse_width(data[:, 0], data[:, column], level, start) for column in (1, 3)]


def pump_duty(env, workdir, bias):
    """Mean UP and DN pulse width with aligned edges, and the pump currents.

    The pulse is read only from PULSE_LEAD before the aligned edges, since
    the PFD's flops can power up set and give an earlier reset pulse.
    """
    deck = decks.pump_pulse(env, workdir, bias["icp_ref"], bias["vcm"], edge_at=PULSE_EDGE)
    text = run_deck(workdir, "pump_pulse", deck)
    currents = echo_lines(text, "pump", 1)[:, 0]
    if currents.size != 2 or not np.all(currents > 0):
        raise NoiseError(f"pump currents {currents} are not both positive")
    data = read_columns(Path(workdir) / "pulse.txt", 4)
    widths = pulse_widths(data, env["vdd"] / 2, PULSE_EDGE - PULSE_LEAD)
    return float(np.mean(widths)), widths, currents


def quiet_spectra(env, workdir, tuning):
    deck = decks.quiet_noise(env, workdir, tuning["band"], tuning["code"], SUB_BANDS)
    text = run_deck(workdir, "quiet_noise", deck)
    gains = echo_lines(text, "gain", 2)[0]
    if gains[0] <= 0 or gains[1] >= 0:
        raise NoiseError(f"starving gate gains {gains} have the wrong sign")
    filter_data = read_columns(Path(workdir) / "filter_impedance.txt", 4)
    impedance = np.hypot(filter_data[:, 1], filter_data[:, 3])
    resistance = float(impedance[0])
    corner = np.interp(resistance / math.sqrt(2), impedance[::-1], filter_data[::-1, 0])
    return {"idle": grouped_spectra(workdir, "idle"), "pumping": grouped_spectra(workdir, "pumping"),
            "r": resistance, "c": 1 / (2 * math.pi * corner * resistance)}


def limit_cycle(loop):
    """Edge errors of the noiseless sampled loop in lock."""
    run = simulate(loop, LIMIT_SKIP + LIMIT_CYCLES)
    return run.error[LIMIT_SKIP:]


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def development_loop(measured):
    """Loop with the gains measured here, for use until a fitted one is given.

    kp, kdac, Icp, R and C are measured at the corner, and every other
    parameter keeps model.loop's value.
    """
    quiet = measured["quiet"]
    return replace(Loop(), ratio=int(round(TARGET / FREF)), kp=measured["tuning"]["kp"],
                   kdac=measured["tuning"]["kdac"], icp=float(np.mean(measured["pump"])),
                   r=quiet["r"], c=quiet["c"])


def measure_corner(env, workdir):
    """Every simulation the estimate needs at one corner."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    bias = operating_points(env, workdir)
    tuning = tune(env, workdir, bias)
    sensitivity = impulse_sensitivity(env, workdir, bias, tuning)
    stage = stage_spectra(env, workdir, bias, tuning, sensitivity)
    duty_width, widths, currents = pump_duty(env, workdir, bias)
    quiet = quiet_spectra(env, workdir, tuning)
    return {"bias": bias, "tuning": tuning, "sensitivity": sensitivity, "stage": stage,
            "pulse": duty_width, "pulse_widths": widths, "pump": currents, "quiet": quiet}


def source_spectra(measured, loop):
    """Output phase noise of each source in rad^2/Hz on GRID, in closed loop."""
    tuning, quiet = measured["tuning"], measured["quiet"]
    shaping = highpass(loop, GRID)
    frequency = GRID
    df_di = tuning["df_di"]

    # ring stages
    sensitivity = measured["sensitivity"]
    stage_frequency, white, flicker = measured["stage"]
    isf_points = periodic_curve(sensitivity["phases"], sensitivity["isf"], sensitivity["point_phases"])
    ring_open = ring_phase_noise(isf_points, white, flicker, stage_frequency)
    spectra = {"ring": on_grid(stage_frequency, ring_open) * shaping}

    # control current, proportional path and DAC, referred to isum
    duty = measured["pulse"] * FREF
    idle_frequency, idle, _ = quiet["idle"]
    pump_frequency, pumping, _ = quiet["pumping"]
    current = {
        "control": on_grid(idle_frequency, idle["control"]),
        "proportional": (1 - duty) * on_grid(idle_frequency, idle["proportional"])
        + duty * on_grid(pump_frequency, pumping["proportional"]),
        "dac": on_grid(idle_frequency, idle["integral"]),
    }
    for key, density in current.items():
        spectra[key] = df_di ** 2 * density / frequency ** 2 * shaping

    # sigma-delta quantisation of the integral path
    spectra["sigma_delta"] = sigma_delta_phase_noise(tuning["kdac"], frequency) * shaping
    return spectra


def device_jitter(measured, loop, count=8):
    """Largest contributions by device instance to the current-referred sources, in ps.

    The breakdown is of the idle loop, without the pump's pulses.
    """
    frequency, _, by_device = measured["quiet"]["idle"]
    shaping = highpass(loop, GRID) * measured["tuning"]["df_di"] ** 2 / GRID ** 2
    figures = {name: jitter(GRID, on_grid(frequency, density) * shaping) * 1e12
               for name, density in by_device.items()}
    return dict(sorted(figures.items(), key=lambda item: -item[1])[:count])


def combine(spectra, cycle_errors, carrier=TARGET):
    """Jitter in ps by source, total and the detector's rms edge error."""
    ps = {key: jitter(GRID, value, carrier) * 1e12 for key, value in spectra.items()}
    cycle_frequency, cycle_density = edge_spectrum(cycle_errors)
    limit_ps = math.sqrt(band_power(cycle_frequency, cycle_density, BAND_LOW, BAND_HIGH)) * 1e12
    ps["limit_cycle"] = limit_ps

    # the noiseless run already holds the sigma-delta pattern, so the larger stands for both
    by_source = {
        "ring": ps["ring"],
        "control": ps["control"],
        "proportional": ps["proportional"],
        "integral": math.hypot(ps["dac"], max(ps["sigma_delta"], limit_ps)),
    }
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))

    random = sum(np.trapezoid(spectra[key], GRID) for key in ("ring", "control", "proportional", "dac"))
    pattern = max(float(np.var(cycle_errors)),
                  float(np.trapezoid(spectra["sigma_delta"], GRID)) / (2 * math.pi * carrier) ** 2)
    sigma = math.sqrt(random / (2 * math.pi * carrier) ** 2 + pattern)
    return {"total_ps": total, "sigma_ps": sigma * 1e12, "by_source": by_source, "parts_ps": ps}


def estimate(env, loop, workdir):
    """Random jitter at 800 MHz from 10 kHz to 25 MHz at one corner.

    env holds header, netlist, vdd and corner (the paths signoff gives in
    SIGNOFF_HEADER and SIGNOFF_NETLIST, whose cells must include bias, pfd,
    chargepump, gm, ring and idac); loop is a model.loop.Loop at ratio 16,
    or None for the development loop built from the gains measured here.
    The decks and raw files go into workdir.

    Returns a dict: total_ps, sigma_ps (rms edge error at the detector),
    by_source (ring, control, proportional, integral, in ps rms), parts_ps,
    loop_sigma_ps (the sigma the loop was linearised at), spectra (the
    offset grid and each source's output phase noise in rad^2/Hz) and the
    figures measured at the corner. Every figure is an estimate from
    simulated sensitivities and device noise, since ngspice has no periodic
    noise analysis.
    """
    started = time.time()
    measured = measure_corner(env, workdir)
    result = evaluate(measured, loop)
    result["corner"] = env.get("corner", "?")
    result["temp_c"] = env.get("temp_c", "")
    result["vdd"] = env.get("vdd", "")
    result["wall_s"] = time.time() - started
    return result


def evaluate(measured, loop, iterations=8):
    """The estimate from one corner's measurements and a loop.

    The bang-bang gain depends on sigma, which the shaped noise sets, so
    the loop's sigma is iterated to agreement within 1%.
    """
    given = loop is not None
    if loop is None:
        loop = development_loop(measured)
    cycle_errors = limit_cycle(loop)
    for _ in range(iterations):
        sigma = combine(source_spectra(measured, loop), cycle_errors)["sigma_ps"] * 1e-12
        converged = abs(sigma - loop.sigma) < 0.01 * sigma
        loop = replace(loop, sigma=sigma)
        if converged:
            break
    spectra = source_spectra(measured, loop)
    result = combine(spectra, cycle_errors)
    result["devices_ps"] = device_jitter(measured, loop)

    sensitivity = measured["sensitivity"]
    isf_rms, isf_dc = isf_moments(sensitivity["phases"], sensitivity["isf"])
    result.update({
        "loop":                "given" if given else "development",
        "loop_sigma_ps":       loop.sigma * 1e12,
        "loop_icp_a":          loop.icp,
        "loop_r_ohm":          loop.r,
        "loop_c_f":            loop.c,
        "kp_hz_per_v":         measured["tuning"]["kp"],
        "kdac_hz":             measured["tuning"]["kdac"],
        "df_di_hz_per_a":      measured["tuning"]["df_di"],
        "band":                measured["tuning"]["band"],
        "code":                measured["tuning"]["code"],
        "ring_hz":             1 / sensitivity["period"],
        "isf_rms_rad_per_fc":  isf_rms * 1e-15,
        "isf_dc_rad_per_fc":   isf_dc * 1e-15,
        "isf_fit_residual_ps": sensitivity["residual"] * 1e12,
        "pump_pulse_ps":       measured["pulse"] * 1e12,
        "pump_up_a":           float(measured["pump"][0]),
        "pump_dn_a":           float(measured["pump"][1]),
        "filter_r_ohm":        measured["quiet"]["r"],
        "filter_c_f":          measured["quiet"]["c"],
        "spectra":             {"offset_hz": GRID.tolist(),
                                **{key: value.tolist() for key, value in spectra.items()}},
    })
    return result


def save(result, path):
    Path(path).write_text(json.dumps(result, indent=1))


def load(path):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from error
    if "spectra" not in result or "offset_hz" not in result["spectra"]:
        raise NoiseError(f"{path}: no spectra")
    return result


def report(result):
    """Figure lines of one estimate, name = number."""
    figures = [("jitter_ps", result["total_ps"])]
    figures += [(f"jitter_{key}_ps", value) for key, value in result["by_source"].items()]
    figures += [(f"jitter_{key}_part_ps", result["parts_ps"][key])
                for key in ("dac", "sigma_delta", "limit_cycle")]
    figures += [("sigma_ps", result["sigma_ps"]),
                ("isf_rms_rad_per_fc", result["isf_rms_rad_per_fc"]),
                ("isf_dc_rad_per_fc", result["isf_dc_rad_per_fc"]),
                ("isf_fit_residual_ps", result["isf_fit_residual_ps"]),
                ("ring_mhz", result["ring_hz"] / 1e6),
                ("kp_mhz_per_v", result["kp_hz_per_v"] / 1e6),
                ("kdac_khz_per_code", result["kdac_hz"] / 1e3),
                ("pump_pulse_ps", result["pump_pulse_ps"]),
                ("pump_up_ua", result["pump_up_a"] * 1e6),
                ("pump_dn_ua", result["pump_dn_a"] * 1e6),
                ("noise_wall_s", result["wall_s"])]
    return [f"{name} = {value:.6g}" for name, value in figures]

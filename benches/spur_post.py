# ============================================================================
# spur_post.py   reference spur from the spur bench's held ripple and ring gain
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, crossings, read_wrdata  # noqa: E402

NAMES = ("vp", "vcm", "vg", "ring", "ref", "div", "lead")
KP_NAMES = ("vg", "vcm", "ring")
INFO_KEYS = ("vdd", "r_filter", "period", "dft_start", "dft_stop", "kp_start", "kp_stop")
WHOLE_TOLERANCE = 1e-6      # a window's length in reference cycles, off a whole number
MIN_OFFSET_STEP = 1e-3      # V: the two transconductor offsets must differ by at least this


# ----------------------------------------------------------------------------
# Windows and the DFT
# ----------------------------------------------------------------------------

def whole_cycles(start, stop, period):
    """Number of whole reference cycles in [start, stop]; anything else fails."""
    if not (period > 0 and stop > start):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s with period {period:.4g} s is empty")
    cycles = (stop - start) / period
    count = int(round(cycles))
    if count < 1 or abs(cycles - count) > WHOLE_TOLERANCE:
        raise MeasureError(f"window of {cycles:.6f} reference cycles is not a whole number")
    return count


def _inside(time, start, stop):
    slack = 1e-13     # the deck's last point lands on its stop time to rounding
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"waveform {time[0]:.4g} to {time[-1]:.4g} s does not cover "
                           f"the window {start:.4g} to {stop:.4g} s")


def _piecewise(time, value, start, stop):
    """The waveform cut to [start, stop], with the ends interpolated."""
    _inside(time, start, stop)
    keep = (time > start) & (time < stop)
    t = np.concatenate([[start], time[keep], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[keep],
                        [np.interp(stop, time, value)]])
    return t, v


def window_mean(time, value, start, stop):
    t, v = _piecewise(time, value, start, stop)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def harmonic(time, value, start, stop, frequency):
    """Complex amplitude of value's component at frequency over [start, stop].

    The waveform is taken as piecewise linear between its points and the
    integral of v*exp(-j*w*t) is exact for that, so an uneven time step
    costs nothing. A sinusoid a*cos(w*t + p) gives a*exp(j*p).
    """
    t, v = _piecewise(time, value, start, stop)
    w = 2 * np.pi * frequency
    dt = np.diff(t)
    if np.any(dt < 0):
        raise MeasureError("time is not monotonic")
    keep = dt > 0
    t0, t1 = t[:-1][keep], t[1:][keep]
    v0, v1 = v[:-1][keep], v[1:][keep]
    h = t1 - t0
    slope = (v1 - v0) / h
    e0, e1 = np.exp(-1j * w * t0), np.exp(-1j * w * t1)
    # integral of (v0 + slope*(t - t0)) * exp(-j*w*t) over [t0, t1]
    part = (v0 * e0 - v1 * e1) / (1j * w) + slope * (e1 - e0) / (w * w)
    return complex(2 * np.sum(part) / (stop - start))


def ring_frequency(time, ring, start, stop, level):
    """Mean ring frequency over [start, stop] from its rising crossings."""
    edges = crossings(time, ring, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} ring edges in {start:.4g} to {stop:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def paired_skews(time, ref, div, start, stop, level, period):
    """Divider less reference rising edge, each reference edge in the window paired
    with the divider edge nearest it."""
    ref_edges = crossings(time, ref, level, "rise")
    div_edges = crossings(time, div, level, "rise")
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no reference or divider edge in the window")
    skews = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) > period / 4:
            raise MeasureError(f"no divider edge within a quarter period of the "
                               f"reference edge at {edge:.4g} s")
        skews.append(nearest - edge)
    return np.array(skews)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def spur_dbc(kp, amplitude, fref):
    """Sideband of narrowband FM: 20*log10(beta/2), beta = Kp*A1/fref."""
    beta = kp * amplitude / fref
    if not beta > 0:
        raise MeasureError(f"modulation index {beta:.4g} is not positive")
    return 20 * np.log10(beta / 2)


def analyse(time, waves, info, low, high):
    period = info["period"]
    fref = 1 / period
    vdd = info["vdd"]
    level = vdd / 2
    resistance = info["r_filter"]
    if not resistance > 0:
        raise MeasureError(f"filter resistance {resistance:.4g} ohm is not positive")
    d0, d1 = info["dft_start"], info["dft_stop"]
    whole_cycles(d0, d1, period)

    ripple = waves["vp"] - waves["vcm"]
    first = harmonic(time, ripple, d0, d1, fref)
    amplitude = abs(first)
    mean_offset = window_mean(time, ripple, d0, d1)
    charge = mean_offset / resistance * period

    # periodicity: the same component over the cycle before the window
    before = harmonic(time, ripple, d0 - period, d0, fref) if time[0] <= d0 - period else first
    cycle_drift = abs(before - first) / amplitude if amplitude > 0 else 0.0

    # ring gain, from the deck's second and third transients (each a pair of
    # time and waves): pump off, vp clamped to vcm, the transconductor's
    # input held below and then above the window's mean offset
    window = (info["kp_start"], info["kp_stop"])
    x_lo, x_hi = (window_mean(t, w["vg"] - w["vcm"], *window) for t, w in (low, high))
    f_lo, f_hi = (ring_frequency(t, w["ring"], *window, level) for t, w in (low, high))
    if not x_hi - x_lo > MIN_OFFSET_STEP:
        raise MeasureError(f"transconductor offsets {1e3 * x_lo:.2f} and {1e3 * x_hi:.2f} mV "
                           f"are not {1e3 * MIN_OFFSET_STEP:g} mV apart")
    kp = (f_hi - f_lo) / (x_hi - x_lo)
    if not kp > 0:
        raise MeasureError(f"ring gain {kp / 1e6:.3f} MHz/V is not positive")

    skews = paired_skews(time, waves["ref"], waves["div"], d0, d1, level, period)
    return {
        "spur_dbc": spur_dbc(kp, amplitude, fref),
        "q_net_fc": charge * 1e15,
        "lock_skew_ps": float(np.mean(skews)) * 1e12,
        "kp_mhz_per_v": kp / 1e6,
        "ripple_fref_mv": amplitude * 1e3,
        "vp_offset_mv": mean_offset * 1e3,
        "ripple_cycle_drift_pct": 100 * cycle_drift,
        "ring_mhz": (f_lo + f_hi) / 2e6,
        "kp_offsets_mv": (x_lo * 1e3, x_hi * 1e3),
        "skew_spread_ps": float(np.ptp(skews)) * 1e12,
    }


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_info(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    info = {}
    for line in lines:
        words = line.replace('"', " ").split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}: line {line!r} is not a name and a value")
        try:
            value = float(words[1])
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from error
        if not np.isfinite(value):
            raise MeasureError(f"{path}: {words[0]} is not finite")
        info[words[0]] = value
    missing = [key for key in INFO_KEYS if key not in info]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return info


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ["SIGNOFF_DIR"])
    info = read_info(folder / "spur_info.txt")
    time, waves = read_wrdata(folder / "spur_wave.txt", NAMES)
    low = read_wrdata(folder / "spur_kp_low.txt", KP_NAMES)
    high = read_wrdata(folder / "spur_kp_high.txt", KP_NAMES)
    r = analyse(time, waves, info, low, high)
    print(f"vp less vcm {r['vp_offset_mv']:.3f} mV mean, {r['ripple_fref_mv']:.4f} mV at fref, "
          f"change of that component from the cycle before {r['ripple_cycle_drift_pct']:.2f}%")
    print(f"ring {r['ring_mhz']:.2f} MHz; transconductor input at "
          f"{r['kp_offsets_mv'][0]:.2f} and {r['kp_offsets_mv'][1]:.2f} mV from vcm; "
          f"skew spread over the window {r['skew_spread_ps']:.3f} ps")
    for name in ("spur_dbc", "q_net_fc", "lock_skew_ps", "kp_mhz_per_v",
                 "ripple_fref_mv", "vp_offset_mv"):
        print(f"{name} = {r[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"spur_post: {error}", file=sys.stderr)
        sys.exit(1)

# ============================================================================
# synthetic.py   a band current of known settling for the bias_release post
# ============================================================================

"""Synthetic run of the bias_release deck with known figures.

The sequence is the deck's: enable at 20 ns, and on reference edges after it
the search's code step (52), three band switches (124, 196, 268) and the
release with the start code (287), ending 1 us later. Each segment's current
moves from the level before it to its own level as an exponential of a given
time constant; the start begins after a delay. A ring ripple of one period,
which every 10 ns window averages out, rides on the current. The DAC's
output is a fixed share of the current without the ripple.

For an exponential that covers a fraction f of its level, the deviation
falls to 1% after tau * ln(100 f), and the post's 10 ns windows read that
to within one window.
"""

import numpy as np

VDD     = 1.8
STEP    = 0.2e-9
RIPPLE  = 1.25e-9
TREF    = 20e-9
ENABLE  = 20e-9
EDGES   = {"search": 52, "step1": 124, "step2": 196, "step3": 268, "release": 287}
STOP    = ENABLE + EDGES["release"] * TREF + 1e-6

# levels in A, band and code of each segment, as in the deck
LEVELS = {"start": 100e-6, "search": 90e-6, "step1": 70e-6, "step2": 80e-6,
          "step3": 70e-6, "release": 78e-6}
BANDS  = {"start": 4, "search": 4, "step1": 2, "step2": 3, "step3": 2, "release": 2}
CODES  = {"start": 512, "search": 227, "step1": 227, "step2": 227, "step3": 227, "release": 607}
ORDER  = ("start", "search", "step1", "step2", "step3", "release")

NAMES  = ("track", "en", "fast", "band", "code", "dac")
DAC_SHARE = 0.3


def event_time(name):
    return ENABLE if name == "start" else ENABLE + EDGES[name] * TREF


def settle_after(tau, before, after, tolerance=0.01):
    """Time for an exponential from before to after to come within tolerance of after."""
    fraction = abs(before - after) / after
    return tau * np.log(fraction / tolerance) if fraction > tolerance else 0.0


def waves(start_tau=100e-9, start_delay=200e-9, switch_tau=30e-9, code_tau=10e-9,
          release_tau=15e-9, release_jump=0.0, jump_tau=200e-9, fast_rises=False,
          levels=None, stop=STOP, ripple=0.05, release_drift=0.0):
    """Time and waves as read_wrdata gives them, in the order of NAMES."""
    levels = dict(LEVELS, **(levels or {}))
    time = np.arange(0.0, stop, STEP)
    track = np.zeros_like(time)
    band = np.full_like(time, BANDS["start"], dtype=float)
    code = np.full_like(time, CODES["start"], dtype=float)
    taus = {"search": code_tau, "step1": switch_tau, "step2": switch_tau, "step3": switch_tau,
            "release": release_tau}

    since = time - ENABLE - start_delay
    track = np.where(since > 0, levels["start"] * (1 - np.exp(-np.clip(since, 0, None) / start_tau)), 0.0)
    for previous, name in zip(ORDER, ORDER[1:]):
        at = event_time(name)
        late = time >= at
        before = levels[previous]
        after = levels[name]
        shape = after + (before - after) * np.exp(-np.clip(time - at, 0, None) / taus[name])
        if name == "release":
            shape = shape * (1 + release_jump * np.exp(-np.clip(time - at, 0, None) / jump_tau))
            # a slow rise, in fractions of the level per s
            shape = shape * (1 + release_drift * np.clip(time - at, 0, None))
        track = np.where(late, shape, track)
        band = np.where(late, BANDS[name], band)
        code = np.where(late, CODES[name], code)

    dac = DAC_SHARE * track
    track = track + ripple * track * np.sin(2 * np.pi * time / RIPPLE)
    en = VDD * (time >= ENABLE)
    release = event_time("release")
    fast = VDD * ((time >= release) if fast_rises else (time < release))
    return time, {"track": track, "en": en.astype(float), "fast": fast.astype(float),
                  "band": band, "code": code, "dac": dac}


def expected(start_tau=100e-9, start_delay=200e-9, switch_tau=30e-9, code_tau=10e-9,
             release_tau=15e-9, levels=None):
    """Figures the post should read, in its units, before window rounding."""
    levels = dict(LEVELS, **(levels or {}))
    return {
        "start_settle_us": (start_delay + start_tau * np.log(100)) * 1e6,
        "code_settle_ns": [settle_after(code_tau, levels["start"], levels["search"]) * 1e9],
        "band_switch_settle_ns": [settle_after(switch_tau, levels[a], levels[b]) * 1e9
                                  for a, b in (("search", "step1"), ("step1", "step2"), ("step2", "step3"))],
        "release_settle_ns": settle_after(release_tau, levels["step3"], levels["release"]) * 1e9,
    }


def write(path, time, values):
    """An ngspice wrdata file: a time and value column pair for each vector."""
    columns = []
    for name in NAMES:
        columns += [time, values[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")

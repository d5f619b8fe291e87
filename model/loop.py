# ============================================================================
# loop.py   linear and sampled models of the hybrid loop
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from model.measure import MeasureError, largest_abs, peak_deviation, settling_time
from model.registers import STEP_SHIFT


ACCUMULATOR_BITS = 18
FRACTION_BITS    = 8
CODE_MAX         = 1023


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    fref:           float = 50e6
    ratio:          int   = 16
    icp:            float = 37e-6
    r:              float = 20e3
    c:              float = 0.9e-12
    share:          float = 0.015
    slope:          float = 1.4
    ut:             float = 0.026
    kp:             float | None = None
    saturation:     float | None = None                      # Hz, largest proportional shift
    kdac:           float = 18e-6 / 1024 * 7.5e6 / 1e-6      # Hz per code at the output, placeholder ring slope
    step:           int   = 2**STEP_SHIFT
    sigma:          float = 2e-12                            # rms edge error, assumed until a noise estimate exists
    delay:          float = 0.5                              # integral path, in reference periods
    lock_code:      float = 500.37                           # off a whole code so that the sigma-delta dithers
    acquire_step:   int   = 4096
    acquire_cycles: int   = 16

    @property
    def fout(self):
        return self.ratio * self.fref

    @property
    def gain(self):
        """Ring gain at the transconductor input, Hz/V."""
        if self.kp is not None:
            return self.kp
        return self.fout * self.share / (2 * self.slope * self.ut)

    @property
    def limit(self):
        """Largest proportional frequency shift, Hz."""
        if self.saturation is not None:
            return self.saturation
        return self.share * self.fout


# ----------------------------------------------------------------------------
# Linear model
# ----------------------------------------------------------------------------

def open_loop(params, f):
    """Loop gain at frequencies f, with the bang-bang gain linearised at sigma."""
    p = params
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = p.r / (1 + s * p.r * p.c)
    proportional = p.icp * z * p.gain / (p.ratio * s)

    bang_bang = math.sqrt(2 / math.pi) / p.sigma
    ramp = bang_bang * p.step / 2**FRACTION_BITS * p.kdac * p.fref
    integral = ramp * np.exp(-s * p.delay / p.fref) / (p.fout * s**2)
    return proportional + integral


def crossover(params):
    """Crossover of the proportional path below the ripple pole, Hz."""
    return params.icp * params.r * params.gain / (2 * math.pi * params.ratio)


def integral_zero(params):
    """Frequency where the linearised integral path meets the proportional path, Hz."""
    bang_bang = math.sqrt(2 / math.pi) / params.sigma
    ramp = bang_bang * params.step / 2**FRACTION_BITS * params.kdac * params.fref
    return ramp / (params.fout * 2 * math.pi * crossover(params)) / (2 * math.pi)


def closed_loop(params, f):
    """Reference-to-output phase transfer."""
    gain = open_loop(params, f)
    return gain / (1 + gain)


def bandwidth_peaking(params, fmin=1e3, fmax=None):
    """-3 dB bandwidth in Hz and peaking in dB of the closed loop."""
    fmax = params.fref / 2 if fmax is None else fmax
    grid = np.geomspace(fmin, fmax, 4000)
    level = 20 * np.log10(np.abs(closed_loop(params, grid)))

    def db(f):
        return 20 * np.log10(abs(closed_loop(params, f)))

    # Peak
    top = int(np.argmax(level))
    peaking = max(level[top], 0.0)
    if 0 < top < grid.size - 1:
        bounds = (math.log10(grid[top - 1]), math.log10(grid[top + 1]))
        best = minimize_scalar(lambda exponent: -db(10**exponent), bounds=bounds, method="bounded",
                               options={"xatol": 1e-9})
        peaking = max(-best.fun, peaking)

    # First fall through -3 dB
    below = np.nonzero(level < -3.0103)[0]
    below = below[below > top]
    if below.size == 0:
        raise MeasureError(f"closed loop stays above -3 dB up to {fmax:.3g} Hz")
    index = below[0]
    bandwidth = brentq(lambda f: db(f) + 10 * math.log10(2), grid[index - 1], grid[index], xtol=1e-6)
    return bandwidth, peaking


# ----------------------------------------------------------------------------
# Sampled model
# ----------------------------------------------------------------------------

@dataclass
class Run:
    ref:    np.ndarray
    div:    np.ndarray
    error:  np.ndarray
    code:   np.ndarray
    lead:   np.ndarray
    period: np.ndarray


# Gauss-Legendre points for the phase integral
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)


def simulate(params, cycles, ref_step_at=None, ref_step_s=1e-9, preset_code=None, acquire=False,
             initial_error_s=0.0):
    """Edge-by-edge model of the loop over a number of reference cycles.

    Per reference cycle k it returns the divider edge error div[k] - ref[k],
    the DAC code in force after edge k and the lead decision of pair k.
    period[k] is div[k + 1] - div[k].
    """
    p = params
    if not p.c > 0:
        raise MeasureError("the sampled model needs a filter capacitor")
    if cycles < 2:
        raise MeasureError("need two or more cycles")
    period = 1 / p.fref
    tau = p.r * p.c
    preset = p.lock_code if preset_code is None else preset_code

    def reference(k):
        late = ref_step_at is not None and k >= ref_step_at
        return k * period + (ref_step_s if late else 0.0)

    def frequency(code, v):
        return p.fout + p.kdac * (code - p.lock_code) + p.limit * np.tanh(v * p.gain / p.limit)

    def voltage(v0, current, h):
        target = current * p.r
        return target + (v0 - target) * np.exp(-h / tau)

    def phase(code, v0, current, h):
        times = 0.5 * h * (_NODES + 1)
        return 0.5 * h * float(np.dot(_WEIGHTS, frequency(code, voltage(v0, current, times))))

    # Logic state
    accumulator_max = 2**ACCUMULATOR_BITS - 1
    accumulator = min(max(round(preset * 2**FRACTION_BITS), 0), accumulator_max)
    delta = 0
    code = min(accumulator >> FRACTION_BITS, CODE_MAX)

    # Analog state, starting half a period before the first reference edge
    t = -0.5 * period
    v = 0.0
    remaining = frequency(code, 0.0) * (0.5 * period + initial_error_s)
    if remaining <= 0:
        raise MeasureError("initial error puts the first divider edge before the start")
    up = down = False

    div = []
    codes = np.zeros(cycles, dtype=int)
    leads = np.zeros(cycles, dtype=int)
    k = 0
    while k < cycles or len(div) < cycles:
        if k > 2 * cycles + 16:
            raise MeasureError(f"divider {k - len(div)} edges behind the reference")
        current = p.icp * (int(up) - int(down))
        h = reference(k) - t
        if frequency(code, v) <= 0:
            raise MeasureError(f"ring stopped at code {code}")
        turns = phase(code, v, current, h)

        # Divider edge first
        if turns >= remaining:
            until = min(remaining / frequency(code, v), h)
            for _ in range(20):
                correction = (phase(code, v, current, until) - remaining) / frequency(code, voltage(v, current, until))
                until -= correction
                if abs(correction) < 1e-19:
                    break
            else:
                raise MeasureError(f"divider edge after reference edge {k} did not converge")
            t += until
            v = voltage(v, current, until)
            remaining = p.ratio
            div.append(t)
            up, down = (False, False) if up else (False, True)
            continue

        # Reference edge
        t = reference(k)
        v = voltage(v, current, h)
        remaining -= turns
        if k >= 1:
            # The pair k - 1 is decided by now: an absent divider edge means the reference came first
            lead = len(div) < k or div[k - 1] > reference(k - 1)
            if k <= cycles:
                leads[k - 1] = lead
            if acquire:
                size = max(p.acquire_step >> (k // p.acquire_cycles), p.step)
            else:
                size = p.step
            accumulator = min(max(accumulator + (size if lead else -size), 0), accumulator_max)
            delta += accumulator & (2**FRACTION_BITS - 1)
            carry = delta >> FRACTION_BITS
            delta &= 2**FRACTION_BITS - 1
            code = min((accumulator >> FRACTION_BITS) + carry, CODE_MAX)
        if k < cycles:
            codes[k] = code
        up, down = (False, False) if down else (True, False)
        k += 1

    div = np.array(div[:cycles])
    ref = np.array([reference(k) for k in range(cycles)])
    leads[-1] = div[-1] > ref[-1]
    return Run(ref=ref, div=div, error=div - ref, code=codes, lead=leads, period=np.diff(div))


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

@dataclass
class Step:
    settle_s: float
    peak_hz:  float
    run:      Run
    at:       int


def step_response(params, before=400, after=600, step_s=1e-9, band=50e-12):
    """Settling time and peak frequency error after a reference phase step."""
    if before < 64:
        raise MeasureError("need 64 or more cycles before the step")
    run = simulate(params, before + after, ref_step_at=before, ref_step_s=step_s)
    quiet = np.mean(run.error[before - 64:before])
    settle = settling_time(run.ref[before:], run.error[before:], band, quiet)
    peak = peak_deviation(run.period[before - 1:], params.fref)
    return Step(settle_s=settle, peak_hz=peak, run=run, at=before)


def lock_error(run, last=10):
    """Largest edge error over the last cycles of a run."""
    return largest_abs(run.error[-last:])


def tracking_rms(params, cycles=600, skip=200):
    """Rms edge error in lock of the noiseless model.

    It holds only the sigma-delta and bang-bang cycles, so it is a floor for
    the sigma of the linear model, which ring and pump noise raise.
    """
    return limit_cycle(params, cycles, skip)[0]


def limit_cycle(params, cycles=600, skip=200):
    """Rms and peak edge error in lock of the noiseless model, about zero."""
    if skip >= cycles - 16:
        raise MeasureError("too few cycles after the skip")
    error = simulate(params, cycles).error[skip:]
    return float(np.sqrt(np.mean(error**2))), float(np.max(np.abs(error)))


# ----------------------------------------------------------------------------
# First-cut numbers
# ----------------------------------------------------------------------------

def main():
    sigma = Loop().sigma
    print(f"bang-bang gain linearised at sigma {sigma * 1e12:.1f} ps, 1 ns reference step, 50 ps settling band")
    print(f"{'N':>3} {'fout MHz':>9} {'Kp MHz/V':>9} {'bw MHz':>7} {'peak dB':>8} {'settle ns':>10} {'peak kHz':>9} {'peak %':>7} {'rms ps':>7}")
    for ratio in range(10, 17):
        params = replace(Loop(), ratio=ratio)
        bandwidth, peaking = bandwidth_peaking(params)
        step = step_response(params)
        print(f"{ratio:3d} {params.fout / 1e6:9.0f} {params.gain / 1e6:9.1f} {bandwidth / 1e6:7.3f} {peaking:8.3f}"
              f" {step.settle_s * 1e9:10.1f} {step.peak_hz / 1e3:9.1f} {100 * step.peak_hz / params.fref:7.3f}"
              f" {tracking_rms(params) * 1e12:7.2f}")


if __name__ == "__main__":
    main()

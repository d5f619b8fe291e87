# ============================================================================
# plant.py   event-driven analog loop around the logic
# ============================================================================

import dataclasses
import json
import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from model.bias_response import BiasResponse, BiasResponseError
from model.loop import CODE_MAX, Loop


RATIO_MIN = 8
RATIO_MAX = 31
BANDS     = 8
CODES     = CODE_MAX + 1


class PlantError(ValueError):
    pass


def _finite_positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise PlantError(f"{name} must be a finite positive number, got {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# Tuning map
# ----------------------------------------------------------------------------

class TuningTable:
    """Ring frequency in Hz at every band and DAC code, from a table."""

    def __init__(self, table):
        table = np.asarray(table, dtype=float)
        if table.shape != (BANDS, CODES):
            raise PlantError(f"tuning table must be {BANDS} x {CODES}, got {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise PlantError("tuning table holds a non-finite or non-positive frequency")
        if np.any(np.diff(table, axis=1) <= 0):
            raise PlantError("tuning table is not rising in code within a band")
        self.table = table

    @classmethod
    def from_polynomials(cls, coefficients):
        """Per-band polynomials in the code, lowest power first."""
        coefficients = list(coefficients)
        if len(coefficients) != BANDS:
            raise PlantError(f"need {BANDS} band polynomials, got {len(coefficients)}")
        codes = np.arange(CODES, dtype=float)
        return cls([np.polynomial.Polynomial(np.asarray(c, dtype=float))(codes) for c in coefficients])

    @classmethod
    def sample(cls, tuning):
        """Table of any object with frequency(band, code) in Hz."""
        return cls([[tuning.frequency(band, code) for code in range(CODES)] for band in range(BANDS)])

    def frequency(self, band, code):
        if not (0 <= band < BANDS and 0 <= code < CODES):
            raise PlantError(f"band {band} or code {code} out of range")
        return float(self.table[band, code])


class Drift:
    """Tuning map scaled by a linear ramp from 1 to 1 + amount."""

    def __init__(self, start, length, amount):
        self.start = float(start)
        self.length = _finite_positive("drift length", length)
        self.amount = float(amount)
        if not math.isfinite(self.start) or not -0.5 < self.amount < 0.5:
            raise PlantError("drift start must be finite and its amount within +-50%")

    def scale(self, times, band=None, code=None):
        ramp = np.clip((np.asarray(times) - self.start) / self.length, 0.0, 1.0)
        return 1.0 + self.amount * ramp


class MapDrift:
    """Tuning map moved through a list of maps, linearly in time between them.

    times are offsets from start, the first 0 and rising, and maps are
    objects with frequency(band, code). The plant's own map is the first.
    """

    def __init__(self, start, times, maps):
        self.start = float(start)
        self.times = np.asarray(times, dtype=float)
        if (self.times.ndim != 1 or self.times.size < 2 or self.times[0] != 0
                or not np.all(np.isfinite(self.times)) or np.any(np.diff(self.times) <= 0)):
            raise PlantError("map drift times must start at 0 and rise")
        if len(maps) != self.times.size or not all(hasattr(m, "frequency") for m in maps):
            raise PlantError("map drift needs one map with frequency(band, code) for each time")
        if not math.isfinite(self.start):
            raise PlantError("map drift start must be finite")
        self.maps = list(maps)
        self._ratios = {}

    def ratios(self, band, code):
        key = (band, code)
        if key not in self._ratios:
            values = np.array([m.frequency(band, code) for m in self.maps], dtype=float)
            if not (np.all(np.isfinite(values)) and np.all(values > 0)):
                raise PlantError(f"map drift holds a bad frequency at band {band} code {code}")
            self._ratios[key] = values / values[0]
        return self._ratios[key]

    def scale(self, times, band, code):
        return np.interp(np.asarray(times, dtype=float) - self.start, self.times, self.ratios(band, code))


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

class Reference:
    """Reference rising edges at phase + k / fref, with a step, gaps and a stop."""

    def __init__(self, fref, phase=0.0, step_at=None, step=0.0, gaps=(), stop=None):
        self.fref = _finite_positive("fref", fref)
        self.period = 1.0 / self.fref
        if not (math.isfinite(phase) and 0 <= phase < self.period):
            raise PlantError(f"reference start phase must lie in one period, got {phase!r}")
        self.phase = float(phase)
        self.step_at = step_at
        self.step = float(step)
        self.gaps = []
        for start, length in gaps:
            self.gap(start, length)
        if stop is not None:
            self.gap(stop, math.inf)

    def gap(self, start, length=math.inf):
        if not math.isfinite(start) or not length > 0:
            raise PlantError(f"bad reference gap at {start!r} of {length!r}")
        self.gaps.append([float(start), float(start) + length])

    def resume(self, at):
        """End the open gap at a time."""
        for gap in self.gaps:
            if gap[1] == math.inf and gap[0] <= at:
                gap[1] = float(at)
                return
        raise PlantError("no open reference gap to end")

    def phase_step(self, at, step):
        self.step_at = float(at)
        self.step = float(step)

    def nominal(self, index):
        return self.phase + index * self.period

    def rise(self, index):
        """Time of rising edge index, or None where the edge is missing."""
        nominal = self.nominal(index)
        for start, end in self.gaps:
            if start <= nominal < end:
                return None
        if self.step_at is not None and nominal >= self.step_at:
            nominal += self.step
        return nominal

    def missing(self, start, end):
        """Edges missing from the nominal train over a time span."""
        first = math.ceil((start - self.phase) / self.period)
        last = math.floor((end - self.phase) / self.period)
        return sum(self.rise(index) is None for index in range(max(first, 0), last + 1))


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

@dataclass
class Controls:
    band:       int = 0
    code:       int = 0
    pump_en:    int = 0
    bias_en:    int = 0
    bias_fast:  int = 1
    ratio:      int = 16
    ratio_load: int = 0


@dataclass
class Event:
    time: float
    kind: str


# Gauss-Legendre points for the ring phase
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)


class Plant:
    """PFD, pump, transconductor, ring and divider in time, edge by edge.

    bias_tau is the time constant of the bias start with the filters
    shorted, in s; band switches are then instant. It may instead be a
    measured response, the mapping of model.bias_response.BiasResponse.to_dict,
    which scales the ring by the transistor bench's band current after the
    enable, each band switch and the fall of bias_fast (see _respond).
    """

    def __init__(self, loop, tuning, reference, divider_ratio=RATIO_MAX, divider_sync=0,
                 bias_tau=160e-9, filter_tau=40e-6, retimer_delay=0.3e-9, longest_step=5e-9,
                 record=False):
        if not isinstance(loop, Loop):
            raise PlantError("loop must be a model.loop.Loop")
        for name in ("icp", "r", "c", "share", "fref"):
            _finite_positive(f"loop.{name}", getattr(loop, name))
        if loop.share >= 0.5:
            raise PlantError(f"loop.share {loop.share} is not a small fraction")
        _finite_positive("loop gain", loop.gain)
        if not hasattr(tuning, "frequency"):
            raise PlantError("tuning map has no frequency(band, code)")
        for band, code in ((0, 0), (BANDS - 1, CODE_MAX)):
            _finite_positive(f"tuning frequency at band {band} code {code}", tuning.frequency(band, code))
        if not RATIO_MIN <= divider_ratio <= RATIO_MAX:
            raise PlantError(f"divider ratio {divider_ratio} outside {RATIO_MIN} to {RATIO_MAX}")
        if divider_sync not in (0, 1):
            raise PlantError(f"divider synchroniser level {divider_sync!r} is not 0 or 1")

        self.loop = loop
        self.tuning = tuning
        self.reference = reference
        self.tau = loop.r * loop.c
        self.knee = loop.share * loop.fout / loop.gain          # vp at which tanh bends, V
        self.response = None
        if isinstance(bias_tau, Mapping):
            try:
                self.response = BiasResponse.from_dict(bias_tau)
            except BiasResponseError as error:
                raise PlantError(f"bias response: {error}") from error
            self.bias_tau = None
        else:
            self.bias_tau = _finite_positive("bias_tau", bias_tau)
        self.filter_tau = _finite_positive("filter_tau", filter_tau)
        self.retimer_delay = _finite_positive("retimer_delay", retimer_delay)
        self.longest_step = _finite_positive("longest_step", longest_step)
        self.drift = None
        self._frequencies = {}

        # Time and analog state
        self.time = 0.0
        self.vp = 0.0
        self.bias = 0.0
        self.controls = Controls()

        # Measured response: enable time, and the last band switch or release
        # with the ring's frequency over its new centre when it came
        self.enabled_at = None
        self.switch_at = None
        self.switch_gain = 1.0
        self.switch_release = False
        self.up = False
        self.down = False

        # Retimer
        self.lead = 0
        self.lead_next = None

        # Reference
        self.ref_index = 0
        self.ref_clk = 0
        self.ref_fall_at = None

        # Divider, with no reset, its synchroniser flops at one power-up level
        self.ratio_active = int(divider_ratio)
        self.sync = [int(divider_sync)] * 3
        self.div_clk = 0
        self.to_transition = self.ratio_active - self.ratio_active // 2
        self.cycles = 0.0
        self.loaded = [self.ratio_active]

        # Records
        self.record = record
        self.div_rises = []
        self.ref_rises = []
        self.trace = []

    # ------------------------------------------------------------------------
    # Continuous part
    # ------------------------------------------------------------------------

    def _center(self, band=None, code=None):
        c = self.controls
        key = (c.band if band is None else band, c.code if code is None else code)
        if key not in self._frequencies:
            self._frequencies[key] = self.tuning.frequency(*key)
        return self._frequencies[key]

    def _current(self):
        return self.loop.icp * (int(self.up) - int(self.down))

    def _bias_target_tau(self):
        # Bias and DAC currents settle together. Once bias_fast falls the
        # mirror-line filters are in, and any remaining error settles at their
        # time constant.
        if not self.controls.bias_en:
            return 0.0, self.bias_tau
        return 1.0, self.bias_tau if self.controls.bias_fast else self.filter_tau

    def _response_scale(self, at):
        """Measured bias scale at absolute times at, over the present centre."""
        at = np.asarray(at, dtype=float)
        if self.enabled_at is None:
            return np.zeros_like(at)
        scale = self.response.start(at - self.enabled_at)
        if self.switch_at is not None:
            scale = scale * self._switch_factor(at - self.switch_at)
        return scale

    def _switch_factor(self, since):
        """Scale over the new centre, since seconds after the last switch."""
        remaining = self.response.remaining(since, self.switch_release)
        return 1.0 + (self.switch_gain - 1.0) * remaining

    def _response_settled(self):
        if self.enabled_at is None or not self.response.start_done(self.time - self.enabled_at):
            return False
        return self.switch_at is None or self.response.switch_done(self.time - self.switch_at,
                                                                   self.switch_release)

    def _states(self, h):
        """vp and bias scale at offsets h from the present time."""
        target = self._current() * self.loop.r
        vp = target + (self.vp - target) * np.exp(-h / self.tau)
        if self.response is not None:
            return vp, self._response_scale(self.time + h)
        level, tau = self._bias_target_tau()
        bias = level + (self.bias - level) * np.exp(-h / tau)
        return vp, bias

    def frequency_at(self, h):
        """Ring frequency at offsets h from the present time, Hz."""
        h = np.asarray(h, dtype=float)
        vp, bias = self._states(h)
        center = self._center() * bias
        if self.drift is not None:
            center = center * self.drift.scale(self.time + h, self.controls.band, self.controls.code)
        return center * (1.0 + self.loop.share * np.tanh(vp / self.knee))

    def frequency(self):
        return float(self.frequency_at(0.0))

    def _steady(self):
        """Ring frequency when nothing moves it between events, else None."""
        if self.up or self.down or self.vp != 0.0 or self.drift is not None:
            return None
        if self.response is not None:
            return self._center() if self._response_settled() else None
        level, _ = self._bias_target_tau()
        if abs(self.bias - level) > 1e-12:
            return None
        return self._center() * level

    def _turns(self, h):
        steady = self._steady()
        if steady is not None:
            return steady * h
        times = 0.5 * h * (_NODES + 1.0)
        return 0.5 * h * float(np.dot(_WEIGHTS, self.frequency_at(times)))

    def _advance(self, h):
        if h <= 0:
            return
        if self.bias > 0 or self.controls.bias_en:
            self.cycles += self._turns(h)
        vp, bias = self._states(np.float64(h))
        self.vp = float(vp) if abs(vp) > 1e-12 else 0.0
        self.bias = float(bias) if abs(bias - round(float(bias))) > 1e-12 else float(round(float(bias)))
        self.time += h

    def _crossing(self, h, remaining):
        """Offset at which the ring completes a number of turns, within h."""
        f0 = self.frequency()
        until = min(remaining / f0, h) if f0 > 0 else h
        for _ in range(40):
            slope = float(self.frequency_at(until))
            if slope <= 0:
                raise PlantError(f"ring stopped while a divider edge was due at {self.time:.6e} s")
            correction = (self._turns(until) - remaining) / slope
            until = min(max(until - correction, 0.0), h)
            if abs(correction) < 1e-17:
                return until
        raise PlantError(f"divider edge after {self.time:.6e} s did not converge")

    # ------------------------------------------------------------------------
    # Inputs from the logic
    # ------------------------------------------------------------------------

    def set_controls(self, band, code, pump_en, bias_en, bias_fast, ratio, ratio_load):
        if not (0 <= band < BANDS and 0 <= code <= CODE_MAX and 0 <= ratio <= RATIO_MAX):
            raise PlantError(f"logic drove band {band}, code {code} or ratio {ratio} out of range")
        c = self.controls
        if self.response is not None:
            self._respond(int(band), int(code), int(bias_en), int(bias_fast))
        c.band, c.code, c.ratio, c.ratio_load = int(band), int(code), int(ratio), int(ratio_load)
        c.bias_en, c.bias_fast = int(bias_en), int(bias_fast)
        c.pump_en = int(pump_en)

        # The PFD flops are held in reset while the pump is disabled
        if not c.pump_en:
            self.up = self.down = False

    def _respond(self, band, code, bias_en, bias_fast):
        """Start the measured response that new controls set off.

        The enable starts the start response. A band switch, or the fall of
        bias_fast (on which the logic loads the start code), starts a switch
        response from the frequency the ring has then: its scale over the new
        centre falls from that ratio to 1 as the measured fraction of the step
        still to go. A code change alone is instant, as the DAC settles within
        a reference cycle. The logic never lowers bias_en; if it did, the
        ring would stop at once.
        """
        c = self.controls
        if not bias_en:
            self.enabled_at = self.switch_at = None
            return
        if self.enabled_at is None:
            self.enabled_at = self.time
            self.switch_at = None
            return
        release = bool(c.bias_fast) and not bias_fast
        if band == c.band and not release:
            return
        before = self._center()
        if self.switch_at is not None:
            before *= float(self._switch_factor(self.time - self.switch_at))
        self.switch_gain = before / self._center(band, code)
        self.switch_at = self.time
        self.switch_release = release

    # ------------------------------------------------------------------------
    # Events
    # ------------------------------------------------------------------------

    def _next_reference(self, horizon):
        if self.ref_fall_at is not None:
            return self.ref_fall_at, "ref_fall"
        index = self.ref_index
        while self.reference.nominal(index) <= horizon + self.reference.period:
            rise = self.reference.rise(index)
            if rise is not None:
                self.ref_index = index
                return max(rise, self.time), "ref_rise"

            # Only passed edges are skipped for good, since a gap can still end
            if self.reference.nominal(index) <= self.time:
                self.ref_index = index + 1
            index += 1
        return math.inf, None

    def step(self, until):
        """Advance to the next pin event, or to until if none comes first."""
        while True:
            horizon = min(until, self.time + self.longest_step)
            candidates = [self._next_reference(horizon), (until, "end")]
            if self.lead_next is not None:
                candidates.append((self.lead_next[0], "lead"))
            known_time, known_kind = min(candidates, key=lambda item: item[0])
            h = known_time - self.time
            reached = h <= self.longest_step
            h = max(min(h, self.longest_step), 0.0)

            # Divider transition first
            if h > 0 and (self.bias > 0 or self.controls.bias_en):
                turns = self._turns(h)
                if turns >= self.to_transition:
                    self._advance(self._crossing(h, self.to_transition))
                    return self._divider_edge()
                self.to_transition -= turns
            self._advance(h)
            if not reached:
                continue

            self.time = known_time
            if known_kind == "end":
                return Event(self.time, "end")
            if known_kind == "lead":
                self.lead = self.lead_next[1]
                self.lead_next = None
                return Event(self.time, "lead")
            if known_kind == "ref_rise":
                return self._reference_rise()
            return self._reference_fall()

    def _sample(self):
        if self.record:
            self.trace.append((self.time, self.frequency()))

    def _pair_done(self, reference_first):
        """Both pulses high: the retimer decides and the PFD resets."""
        self.lead_next = (self.time + self.retimer_delay, int(reference_first))
        self.up = self.down = False

    def _reference_rise(self):
        self.ref_clk = 1
        self.ref_fall_at = self.time + 0.5 * self.reference.period
        self.ref_index += 1
        self.ref_rises.append(self.time)
        if self.controls.pump_en:
            if self.down:
                self._pair_done(reference_first=False)
            else:
                self.up = True
        self._sample()
        return Event(self.time, "ref_rise")

    def _reference_fall(self):
        self.ref_clk = 0
        self.ref_fall_at = None
        return Event(self.time, "ref_fall")

    def _divider_edge(self):
        n = self.ratio_active
        if self.div_clk:
            self.div_clk = 0
            self.to_transition = n - n // 2
            return Event(self.time, "div_fall")

        # Reload register and toggle synchroniser, all on the divider's own edge
        if self.sync[1] != self.sync[2]:
            word = self.controls.ratio
            if not RATIO_MIN <= word <= RATIO_MAX:
                raise PlantError(f"divider loaded ratio word {word}, outside {RATIO_MIN} to {RATIO_MAX}")
            self.ratio_active = word
            self.loaded.append(word)
        self.sync = [self.controls.ratio_load, self.sync[0], self.sync[1]]

        self.div_clk = 1
        self.to_transition = self.ratio_active // 2
        self.div_rises.append(self.time)
        if self.controls.pump_en:
            if self.up:
                self._pair_done(reference_first=True)
            else:
                self.down = True
        self._sample()
        return Event(self.time, "div_rise")

    # ------------------------------------------------------------------------
    # Stimulus during a run
    # ------------------------------------------------------------------------

    def stop_reference(self):
        self.reference.gap(self.time)

    def resume_reference(self):
        self.reference.resume(self.time)

    def set_drift(self, length, amount):
        self.drift = Drift(self.time, length, amount)

    def set_map_drift(self, times, maps):
        self.drift = MapDrift(self.time, times, maps)


# ----------------------------------------------------------------------------
# Committed cases
# ----------------------------------------------------------------------------

def load_case(path):
    """Loop, tuning table and bias time constant of a generated plant case."""
    try:
        case = json.loads(open(path).read())
        loop = dataclasses.replace(Loop(), **case["loop"])
        tuning = TuningTable.from_polynomials([band["coefficients"] for band in case["tuning"]])
        bias_tau = _finite_positive("bias_tau_s", case["bias_tau_s"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise PlantError(f"{path}: {error}") from error
    return loop, tuning, bias_tau

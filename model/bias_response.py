# ============================================================================
# bias_response.py   measured band current for the model's lock run
# ============================================================================

"""The ring's band current against time from the bias_release bench.

The bench (benches/bias_release.sp) runs the sequence that the logic drives
on transistors: bias enable with the filters shorted, the search's code step,
three band switches and the fall of bias_fast with the start code. Its post
writes a table of 10 ns window means, each over the settled level of its
segment (benches/bias_release_post.py). From it this module forms

  start    S(t): the band current over its settled level, t from the enable
  switch   D(t): the fraction of a band switch's step not yet made, t from
           the switch, of the slowest of the bench's band switches
  release  D(t): the same for the fall of bias_fast with the start code's
           load, which the logic makes on one edge

and the plant (model/plant.py) scales the ring's frequency by them in place
of the first-order start with bias_tau and the instant band switch. Each
response is taken as complete after its table: S is 1 and D is 0.

Tables of the corners the bench was run at are kept under model/bias_release/
as the post wrote them, with the corner, supply and temperature in the header.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TABLE_DIR = Path(__file__).resolve().parent / "bias_release"
KEY       = "bias_response"


class BiasResponseError(ValueError):
    pass


def _curve(name, times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise BiasResponseError(f"{name}: two or more points of time and value expected")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BiasResponseError(f"{name}: a non-finite point")
    if times[0] != 0.0 or np.any(np.diff(times) <= 0):
        raise BiasResponseError(f"{name}: time must start at 0 and rise")
    return times, values


@dataclass
class BiasResponse:
    """Start, band switch and release responses in time from their events."""

    start_t: np.ndarray
    start_s: np.ndarray
    switch_t: np.ndarray
    switch_d: np.ndarray
    release_t: np.ndarray
    release_d: np.ndarray
    source: str = ""

    def __post_init__(self):
        self.start_t, self.start_s = _curve("start", self.start_t, self.start_s)
        self.switch_t, self.switch_d = _curve("switch", self.switch_t, self.switch_d)
        self.release_t, self.release_d = _curve("release", self.release_t, self.release_d)
        if self.start_s[0] != 0.0 or self.switch_d[0] != 1.0 or self.release_d[0] != 1.0:
            raise BiasResponseError("the start must begin at 0 and each switch at 1")

    # ------------------------------------------------------------------------
    # Values
    # ------------------------------------------------------------------------

    def start(self, since):
        """Band current over its level, since the enable (s, array)."""
        since = np.asarray(since, dtype=float)
        value = np.interp(since, self.start_t, self.start_s, left=0.0, right=1.0)
        return np.where(since >= self.start_t[-1], 1.0, value)

    def remaining(self, since, release=False):
        """Fraction of a switch's step not yet made, since the switch (s, array)."""
        times, values = (self.release_t, self.release_d) if release else (self.switch_t, self.switch_d)
        since = np.asarray(since, dtype=float)
        value = np.interp(since, times, values, left=1.0, right=0.0)
        return np.where(since >= times[-1], 0.0, value)

    def start_done(self, since):
        return since >= self.start_t[-1]

    def switch_done(self, since, release=False):
        return since >= (self.release_t if release else self.switch_t)[-1]

    # ------------------------------------------------------------------------
    # Case files
    # ------------------------------------------------------------------------

    def to_dict(self):
        return {KEY: {"source": self.source,
                      "start": [self.start_t.tolist(), self.start_s.tolist()],
                      "switch": [self.switch_t.tolist(), self.switch_d.tolist()],
                      "release": [self.release_t.tolist(), self.release_d.tolist()]}}

    @classmethod
    def from_dict(cls, data):
        try:
            body = data[KEY]
            return cls(*body["start"], *body["switch"], *body["release"], source=str(body.get("source", "")))
        except (KeyError, TypeError) as error:
            raise BiasResponseError(f"not a bias response: {error}") from error


# ----------------------------------------------------------------------------
# Bench table
# ----------------------------------------------------------------------------

_SEGMENT = re.compile(r"^# segment (\d+) (\S+) (\S+) (\d+) (\d+) ([01]) (\S+) (\S+)$")


def read_table(path):
    """Header fields, segments and rows of a bias_release table."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BiasResponseError(f"{path}: {error}") from error
    if not lines or not lines[0].startswith("# bias_release table"):
        raise BiasResponseError(f"{path}: not a bias_release table")
    header, segments, rows = {}, [], []
    for line in lines:
        match = _SEGMENT.match(line)
        try:
            if match:
                index, start, kinds, band, code, fast, level, settle = match.groups()
                segments.append({"index": int(index), "start": float(start), "kinds": kinds.split("+"),
                                 "band": int(band), "code": int(code), "fast": int(fast),
                                 "level": float(level), "settle": float(settle)})
            elif line.startswith("# ") and len(line.split()) == 3 and line.split()[1] in ("corner", "vdd", "temp"):
                header[line.split()[1]] = line.split()[2]
            elif not line.startswith("#") and line.strip():
                time, segment, value = line.split()
                rows.append((float(time), int(segment), float(value)))
        except ValueError as error:
            raise BiasResponseError(f"{path}: {line!r}: {error}") from error
    if not segments or [s["index"] for s in segments] != list(range(len(segments))):
        raise BiasResponseError(f"{path}: segments missing or out of order")
    if not rows:
        raise BiasResponseError(f"{path}: no rows")
    return header, segments, np.array(rows)


def _remaining(rows, segments, index):
    """Fraction of segment index's step from the level before it still to go."""
    this, before = segments[index], segments[index - 1]
    step = before["level"] - this["level"]
    if abs(step) < 1e-3 * this["level"]:
        raise BiasResponseError(f"segment {index} steps by less than 0.1% of its level")
    chosen = rows[rows[:, 1] == index]
    since = chosen[:, 0] - this["start"]
    fraction = (chosen[:, 2] - 1.0) * this["level"] / step
    return np.concatenate([[0.0], since]), np.concatenate([[1.0], fraction])


def from_table(path):
    """Response of one corner from the bench's table."""
    header, segments, rows = read_table(path)
    if segments[0]["kinds"] != ["enable"] or "release" not in segments[-1]["kinds"]:
        raise BiasResponseError(f"{path}: the table does not run from the enable to the release")
    start_rows = rows[rows[:, 1] == 0]
    start_t = np.concatenate([[0.0], start_rows[:, 0]])
    start_s = np.concatenate([[0.0], start_rows[:, 2]])

    switches = [s["index"] for s in segments[1:-1] if "band" in s["kinds"]]
    if not switches:
        raise BiasResponseError(f"{path}: no band switch")
    # the slowest switch: the largest area of its remaining fraction
    curves = [_remaining(rows, segments, index) for index in switches]
    areas = [float(np.trapezoid(np.abs(d), t)) if hasattr(np, "trapezoid") else float(np.trapz(np.abs(d), t))
             for t, d in curves]
    switch_t, switch_d = curves[int(np.argmax(areas))]
    release_t, release_d = _remaining(rows, segments, len(segments) - 1)
    source = f"{Path(path).name}: corner {header.get('corner', '?')}"
    return BiasResponse(start_t, start_s, switch_t, switch_d, release_t, release_d, source=source)


def for_corner(corner, vdd=None, temp=None, folder=TABLE_DIR):
    """Response kept for a corner, or None where none was measured there.

    A table is used only at the supply and temperature it was measured at,
    so that runs at the crossings keep the first-order start.
    """
    path = Path(folder) / f"{corner}.txt"
    if not path.is_file():
        return None
    header, _, _ = read_table(path)
    for name, value in (("vdd", vdd), ("temp", temp)):
        if value is None:
            continue
        if name not in header:
            return None
        if not math.isclose(float(header[name]), float(value), rel_tol=0, abs_tol=1e-6):
            return None
    return from_table(path)

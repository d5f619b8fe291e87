# ============================================================================
# harness.py   enkfab_logic in cocotb around the plant model
# ============================================================================

import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.loop import Loop  # noqa: E402
from model.plant import Plant, Reference, TuningTable, load_case  # noqa: E402

FS = 1e-15

OUTPUTS = ("band", "dac", "ratio", "ratio_load", "pump_en", "bias_en", "bias_fast",
           "sel_ring", "lock", "lor", "cal_fail")

ADDR_RATIO     = 0
ADDR_CONTROL   = 1
ADDR_PRESET_LO = 2
ADDR_PRESET_HI = 3
ADDR_STATUS    = 4
ADDR_CODE_LO   = 5
ADDR_CODE_HI   = 6
ADDR_STEP      = 7

RESET_CYCLES = 4


class HarnessError(RuntimeError):
    pass


@dataclass
class BusOp:
    kind:  str
    addr:  int
    data:  int = 0
    wait:  int = 0
    done:  bool = False
    value: int | None = None
    time:  float | None = None


@dataclass
class Sample:
    time:     float
    outputs:  dict
    lead:     int


@dataclass
class Flags:
    rises: dict = field(default_factory=dict)
    falls: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Plant set-up from the environment
# ----------------------------------------------------------------------------

def plant_setup():
    """Loop, tuning map and bias time constant named by PLANT_CASE."""
    path = os.environ.get("PLANT_CASE")
    if not path:
        raise HarnessError("PLANT_CASE is not set")
    if path.endswith(".table.json"):
        data = json.loads(Path(path).read_text())
        return Loop(**data["loop"]), TuningTable(data["table"]), data["bias_tau_s"]
    return load_case(path)


def record_result(test, name, passed, figure, **values):
    """One case result, appended to the file named by PLANT_RESULTS."""
    path = os.environ.get("PLANT_RESULTS")
    if not path:
        raise HarnessError("PLANT_RESULTS is not set")
    line = {"test": test, "case": name, "passed": bool(passed), "figure": figure, "values": values}
    with open(path, "a") as handle:
        handle.write(json.dumps(line) + "\n")


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

class Harness:
    """One run of the logic around a fresh plant.

    phase places the reference's first edge as a fraction of its period.
    divider_ratio and divider_sync are the divider's word and synchroniser
    level at power-up, since it has no reset.
    """

    def __init__(self, dut, loop, tuning, bias_tau, phase=0.0, fref=None, divider_ratio=31,
                 divider_sync=0):
        self.dut = dut
        fref = loop.fref if fref is None else fref
        self.reference = Reference(fref, phase=phase * (1.0 / fref))
        self.plant = Plant(loop, tuning, self.reference, divider_ratio=divider_ratio,
                           divider_sync=divider_sync, bias_tau=bias_tau, record=True)
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.outputs = {name: 0 for name in OUTPUTS}
        self.unknown = set()
        self.flags = Flags()
        self.samples = []
        self.lead_force = None
        self.release = None
        self.origin_fs = int(get_sim_time(unit="fs"))
        self.now_fs = self.origin_fs
        self.bus = []
        self.bus_active = None
        self.bus_idle = 0
        self.pins = {"ref_clk": 0, "div_clk": 0, "lead": 0}

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    async def _at(self, time):
        target = max(self.origin_fs + int(round(time / FS)), self.now_fs + 1)
        await Timer(target - self.now_fs, unit="fs")
        self.now_fs = target

    def _drive(self, name, value):
        if self.pins[name] != value:
            self.pins[name] = value
            getattr(self.dut, name).value = value

    def _lead_value(self):
        force = self.lead_force
        if force is None:
            return self.plant.lead
        if force == "alternate":
            return len(self.plant.ref_rises) % 2
        return int(force)

    def _read_outputs(self):
        time = self.plant.time
        for name, handle in self.handles.items():
            try:
                value = int(handle.value)
            except ValueError:
                self.unknown.add(name)
                value = self.outputs[name]
            old = self.outputs[name]
            if value != old and name in ("lock", "lor", "cal_fail", "sel_ring", "pump_en"):
                if value:
                    self.flags.rises.setdefault(name, []).append(time)
                else:
                    self.flags.falls.setdefault(name, []).append(time)
            self.outputs[name] = value
        o = self.outputs
        self.plant.set_controls(o["band"], o["dac"], o["pump_en"], o["bias_en"], o["bias_fast"],
                                o["ratio"], o["ratio_load"])

    # ------------------------------------------------------------------------
    # Register bus
    # ------------------------------------------------------------------------

    def _bus_on_fall(self):
        if self.bus_active is not None:
            op = self.bus_active
            if op.kind == "read":
                op.value = int(self.dut.reg_rdata.value)
            op.done = True
            self.bus_active = None
        self.dut.reg_we.value = 0
        if not self.bus:
            return
        op = self.bus[0]
        if self.bus_idle < op.wait:
            self.bus_idle += 1
            return
        self.bus.pop(0)
        self.bus_idle = 0
        op.time = self.plant.time + 0.5 * self.reference.period
        self.dut.reg_addr.value = op.addr
        if op.kind == "write":
            self.dut.reg_wdata.value = op.data
            self.dut.reg_we.value = 1
        self.bus_active = op

    def write(self, addr, data, wait=0):
        """Queue a write, placed wait reference cycles after the previous one."""
        op = BusOp("write", addr, data & 0xFF, wait)
        self.bus.append(op)
        return op

    def read(self, addr, wait=0):
        op = BusOp("read", addr, wait=wait)
        self.bus.append(op)
        return op

    async def bus_done(self, ops, timeout=20e-6):
        ops = ops if isinstance(ops, list) else [ops]
        if not await self.run(timeout, until=lambda: all(op.done for op in ops)):
            raise HarnessError("register bus did not finish")

    # ------------------------------------------------------------------------
    # Run
    # ------------------------------------------------------------------------

    async def start(self, reset_cycles=RESET_CYCLES):
        dut = self.dut

        # Leave any read-only phase left by an earlier run in the same test
        await Timer(1, unit="ps")
        self.origin_fs = self.now_fs = int(get_sim_time(unit="fs"))
        dut.rst_n.value = 0
        self.pins = {"ref_clk": 0, "div_clk": 0, "lead": 0}
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.lead.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        await self._at(self.plant.time + 1e-12)
        await ReadOnly()
        self._read_outputs()
        self.unknown.clear()
        await self.run(reset_cycles * self.reference.period)
        dut.rst_n.value = 1
        self.release = self.plant.time

    async def run(self, duration, until=None):
        """Run the plant and the logic for a time, or until a condition holds."""
        plant = self.plant
        end = plant.time + duration
        while True:
            event = plant.step(end)
            await self._at(event.time)
            kind = event.kind
            if kind in ("ref_rise", "ref_fall"):
                self._drive("ref_clk", plant.ref_clk)
            elif kind in ("div_rise", "div_fall"):
                self._drive("div_clk", plant.div_clk)
            if kind == "ref_fall":
                self._bus_on_fall()
            self._drive("lead", self._lead_value())

            if kind in ("ref_rise", "div_rise", "div_fall"):
                await ReadOnly()
                self._read_outputs()
                if kind == "ref_rise":
                    self.samples.append(Sample(plant.time, dict(self.outputs), self.pins["lead"]))
            if until is not None and until():
                return True
            if kind == "end":
                return False

    async def run_until(self, condition, timeout):
        return await self.run(timeout, until=condition)

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    def first_rise(self, name, after=0.0):
        return next((t for t in self.flags.rises.get(name, []) if t >= after), None)

    def falls_between(self, name, start, end):
        return [t for t in self.flags.falls.get(name, []) if start <= t <= end]

    def ring_frequency(self, start, end):
        """Mean ring frequency over a span, from the divider edges and the ratio in force."""
        edges = [t for t in self.plant.div_rises if start <= t <= end]
        if len(edges) < 3:
            raise HarnessError(f"fewer than three divider edges from {start:.3e} to {end:.3e} s")
        return (len(edges) - 1) / (edges[-1] - edges[0]) * self.plant.ratio_active

    def divided_frequency(self, start, end):
        edges = [t for t in self.plant.div_rises if start <= t <= end]
        if len(edges) < 3:
            raise HarnessError(f"fewer than three divider edges from {start:.3e} to {end:.3e} s")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    def codes(self, start, end):
        return [s.outputs["dac"] for s in self.samples if start <= s.time <= end]

    def period_deviation(self, start, end, period):
        return period_deviation(self.plant.trace, start, end, period)


def period_deviation(trace, start, end, period):
    """Largest relative deviation of the ring period from a period over a span.

    The trace holds the ring frequency at every pin event. Between events vp
    and the bias move monotonically, so the extremes fall on the events.
    """
    inside = [frequency for time, frequency in trace if start <= time <= end]
    if not inside:
        raise HarnessError(f"no ring frequency recorded from {start:.3e} to {end:.3e} s")
    if min(inside) <= 0:
        return math.inf
    return max(abs(1.0 / frequency - period) / period for frequency in inside)


class Scaled:
    """A tuning map with every frequency scaled by one factor."""

    def __init__(self, tuning, factor):
        self.tuning = tuning
        self.factor = factor

    def frequency(self, band, code):
        return self.factor * self.tuning.frequency(band, code)


def expected_band(tuning, target, search_code=227):
    """Highest band whose frequency at the search code is not above target, else band 0."""
    chosen = 0
    for band in range(8):
        if tuning.frequency(band, search_code) <= target:
            chosen = band
    return chosen


def acceptable_bands(tuning, target, margin=0.02, search_code=227):
    """The expected band, and its neighbour when target sits within a count's resolution of the boundary."""
    bands = {expected_band(tuning, target, search_code)}
    for band in range(8):
        boundary = tuning.frequency(band, search_code)
        if abs(boundary - target) < margin * target:
            bands.update({band, max(band - 1, 0)})
    return bands


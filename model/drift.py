# ============================================================================
# drift.py   ring tuning maps at supply and temperature points
# ============================================================================

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks
from model.blocks import MAP_CODES, Environment, check_map, ring_gain, sum_table
from model.measure import MeasureError

ROOT      = Path(__file__).resolve().parent.parent
KIT_MODEL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS     = ("bias", "pfd", "retimer", "chargepump", "gm", "ring", "idac",
             "div23_tspc", "div23_static", "clkmux", "outbuf")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The sign-off runs' ngspice settings. The kit's models parse only in hsa mode.
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")


class DriftError(MeasureError):
    pass


@dataclass(frozen=True)
class Point:
    name:    str
    vdd:     float
    temp:    float
    process: str = "tt"


# ----------------------------------------------------------------------------
# Decks of one point
# ----------------------------------------------------------------------------

def corner_header(point, kit=KIT_MODEL):
    """Kit models of the point's process, nominal res and cap, its temperature and supply."""
    if point.process not in PROCESSES:
        raise DriftError(f"no process {point.process!r} in the kit")
    if not (1.0 < point.vdd < 2.0 and -55 <= point.temp <= 150):
        raise DriftError(f"point {point.name}: {point.vdd} V or {point.temp} C outside the kit's range")
    files = ([f"continuous/parameters_fet_{point.process}.spice",
              "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice"]
             + [f"continuous/models_{kind}.spice"
                for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
             + [f"corners/{point.process}.spice",
                f"corners/{point.process}/specialized_cells.spice",
                "rescap/res_typical__cap_typical.spice",
                "rescap/res_typical__cap_typical__lin.spice"])
    missing = [name for name in files if not (Path(kit) / name).is_file()]
    if missing:
        raise DriftError(f"kit model files missing under {kit}: {', '.join(missing)}")

    lines = [f"* {point.name}: {point.process}, {point.vdd} V, {point.temp} C"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {Path(kit) / name}" for name in files]
    lines += [".option seed=1", f".temp {point.temp:g}", f".param vdd={point.vdd:g}"]
    return "\n".join(lines) + "\n"


def cell_netlist(netlist_dir, cells=CELLS):
    """The leaf netlists as subcircuits, with xschem's commented top lines restored."""
    parts = []
    for cell in cells:
        path = Path(netlist_dir) / f"{cell}.spice"
        if not path.is_file():
            raise DriftError(f"no netlist {path}; run make netlists")
        text = path.read_text()
        text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.M | re.I)
        text = re.sub(r"^\.end\s*$", "", text, flags=re.M | re.I)
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            raise DriftError(f"{path} defines no subcircuit {cell}")
        parts.append(text)
    return "\n".join(parts)


def environment(point, workdir, netlist_dir=ROOT / "build" / "netlist"):
    """A run folder for one point, laid out as a sign-off run folder."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    header = workdir / "header.spice"
    header.write_text(corner_header(point))
    netlist = workdir / "cells.spice"
    netlist.write_text(cell_netlist(netlist_dir))
    return Environment(dir=workdir, header=str(header), netlist=str(netlist), vdd=point.vdd, corner=point.name)


# ----------------------------------------------------------------------------
# Tuning map
# ----------------------------------------------------------------------------

def tuning_map(ring, ring_isum, dac):
    """Ring frequency at every band and map code, from the ring and DAC runs."""
    isum = sum_table(ring_isum, dac)
    table = ring_gain(ring_isum, ring)(isum)
    check_map(MAP_CODES, table)
    return table


def measure_point(point, workdir, netlist_dir=ROOT / "build" / "netlist"):
    env = environment(point, workdir, netlist_dir)
    ring, ring_isum, dac, _, _, seconds = blocks.measure_ring(env)
    return {"name": point.name, "process": point.process, "vdd": point.vdd, "temp": point.temp,
            "table": tuning_map(ring, ring_isum, dac).tolist(), "ring": ring.tolist(),
            "ring_isum": ring_isum.tolist(), "dac": dac.tolist(), "seconds": seconds}


class MapTuning:
    """Ring frequency at any band and code, by the model's curve through a map."""

    def __init__(self, table, codes=MAP_CODES):
        codes, table = check_map(codes, table)
        self.curves = [blocks._curve(codes, row) for row in table]

    def frequency(self, band, code):
        return float(self.curves[band](code))


def blend(before, after, weight):
    """Map a fraction of the way from one map to another, point by point."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != after.shape:
        raise DriftError("maps differ in shape")
    if not 0 <= weight <= 1:
        raise DriftError(f"blend weight {weight} outside 0 to 1")
    return before + weight * (after - before)


def shift(before, after):
    """Relative frequency change from one map to another, the largest of each sign."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != after.shape or before.size == 0:
        raise DriftError("maps differ in shape")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after)) and np.all(before > 0)):
        raise DriftError("a map holds a missing or non-positive frequency")
    ratio = after / before - 1
    return float(ratio.min()), float(ratio.max())


# ----------------------------------------------------------------------------
# Band step expected from a drift
# ----------------------------------------------------------------------------

NEAR_LOW  = 32               # tracked code at or below which the band steps down
NEAR_HIGH = 991              # tracked code at or above which the band steps up
REACH     = (-1024, 2047)    # codes over which a band's curve is extended


def needed_code(codes, freqs, target, reach=REACH):
    """Code at which one band's curve, extended past the DAC, meets target."""
    curve = blocks._curve(codes, freqs)
    low, high = reach
    span = curve(np.linspace(low, high, 257))
    if np.any(np.diff(span) <= 0):
        raise DriftError("band curve does not rise over the extended codes")
    if not span[0] <= target <= span[-1]:
        raise DriftError(f"{target / 1e6:.1f} MHz lies beyond codes {low} to {high} of the band")
    return blocks.rising_crossing(curve, target, low, high)


def band_step(codes, before, after, target):
    """Lock band and code before a drift, the code that band needs after it, and the step due.

    The step is +1 when the needed code reaches the upper threshold, -1 when
    it reaches the lower one, and 0 when the band can hold the target.
    """
    band, code = blocks.lock_point(codes, before, target)
    needed = needed_code(codes, np.asarray(after, dtype=float)[band], target)
    step = 1 if needed >= NEAR_HIGH else -1 if needed <= NEAR_LOW else 0
    return band, code, needed, step


def load_maps(path):
    """Map codes and the tuning map of every point of a generated drift case."""
    try:
        case = json.loads(Path(path).read_text())
        codes = np.asarray(case["codes"], dtype=float)
        maps = {point["name"]: check_map(codes, point["table"])[1] for point in case["points"]}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise DriftError(f"{path}: {error}") from error
    if "lock" not in maps:
        raise DriftError(f"{path}: no lock point")
    return codes, maps

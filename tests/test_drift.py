# ============================================================================
# test_drift.py   drift maps, corner headers and the plant's map drift
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from model import drift
from model.blocks import MAP_CODES
from model.drift import (DriftError, MapTuning, Point, band_step, blend, cell_netlist, corner_header, load_maps,
                         needed_code, shift, tuning_map)
from model.loop import Loop
from model.plant import MapDrift, Plant, PlantError, Reference

CODES = np.array(MAP_CODES, dtype=float)
UNIT  = 6e-6
HZ_A  = 1.5e13


def runs(unit=UNIT, hz_per_amp=HZ_A):
    """Ring proportional to (3 + band + 1.8 code / 1023) units of current."""
    dac = 1.8 * unit * CODES / 1023
    ring_isum = np.array([[(3 + band) * unit, (4.8 + band) * unit] for band in range(8)])
    return hz_per_amp * ring_isum, ring_isum, dac


class Straight:
    def __init__(self, scale=1.0):
        self.scale = scale

    def frequency(self, band, code):
        return self.scale * (700e6 + 100e6 * band + 0.2e6 * code)


# ----------------------------------------------------------------------------
# Header and netlist
# ----------------------------------------------------------------------------

def test_header_carries_the_point():
    text = corner_header(Point("hot", 1.71, 125, "ss"))
    assert ".temp 125\n" in text and ".param vdd=1.71\n" in text
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "parameters_fet_tt" not in text


def test_header_of_an_unknown_process_or_kit_fails(tmp_path):
    with pytest.raises(DriftError):
        corner_header(Point("x", 1.8, 25, "nokit"))
    with pytest.raises(DriftError, match="missing"):
        corner_header(Point("x", 1.8, 25), kit=tmp_path)
    with pytest.raises(DriftError):
        corner_header(Point("x", 18.0, 25))


def test_netlist_restores_the_subcircuit(tmp_path):
    (tmp_path / "cell.spice").write_text("** sch_path: x\n**.subckt cell a b\nr1 a b 1k\n**.ends\n.end\n")
    text = cell_netlist(tmp_path, ("cell",))
    assert ".subckt cell a b\n" in text and "\n.ends\n" in text
    assert "\n.end\n" not in text


def test_netlist_missing_or_wrong_fails(tmp_path):
    with pytest.raises(DriftError, match="no netlist"):
        cell_netlist(tmp_path, ("cell",))
    (tmp_path / "cell.spice").write_text("**.subckt other a b\n**.ends\n")
    with pytest.raises(DriftError, match="no subcircuit"):
        cell_netlist(tmp_path, ("cell",))


def test_run_folder_is_absolute_with_its_files(tmp_path, monkeypatch):
    (tmp_path / "netlists").mkdir()
    for cell in drift.CELLS:
        (tmp_path / "netlists" / f"{cell}.spice").write_text(f"**.subckt {cell} a\n**.ends\n")
    monkeypatch.chdir(tmp_path)
    env = drift.environment(Point("cold", 1.71, -40), "run", tmp_path / "netlists")
    assert env.dir == tmp_path / "run" and env.dir.is_absolute()
    assert env.vdd == 1.71 and env.corner == "cold"
    assert ".temp -40\n" in Path(env.header).read_text()
    assert ".subckt ring a\n" in Path(env.netlist).read_text()
    assert "set ngbehavior=hsa" in (env.dir / ".spiceinit").read_text()


# ----------------------------------------------------------------------------
# Maps
# ----------------------------------------------------------------------------

def test_tuning_map_of_a_proportional_ring():
    table = tuning_map(*runs())
    assert table[2, 2] == pytest.approx(HZ_A * UNIT * (5 + 1.8 * 512 / 1023), rel=1e-9)
    assert table[7, -1] == pytest.approx(HZ_A * UNIT * 11.8, rel=1e-9)


def test_tuning_map_with_a_falling_dac_fails():
    ring, ring_isum, dac = runs()
    with pytest.raises(Exception):
        tuning_map(ring, ring_isum, dac[::-1])
    with pytest.raises(Exception):
        tuning_map(ring, ring_isum, dac[:3])


def test_map_tuning_follows_its_table():
    table = tuning_map(*runs())
    tuning = MapTuning(table)
    assert tuning.frequency(3, 768) == pytest.approx(table[3, 3], rel=1e-9)
    assert tuning.frequency(3, 100) == pytest.approx(HZ_A * UNIT * (6 + 1.8 * 100 / 1023), rel=1e-9)


def test_shift_in_both_orders():
    before = np.full((2, 3), 100.0)
    after = before * np.array([[1.02, 1.0, 0.97], [1.0, 1.01, 1.0]])
    low, high = shift(before, after)
    assert low == pytest.approx(-0.03) and high == pytest.approx(0.02)
    low, high = shift(after, before)
    assert low == pytest.approx(1 / 1.02 - 1) and high == pytest.approx(1 / 0.97 - 1)


def test_blend_between_maps():
    before, after = np.full((2, 3), 100.0), np.full((2, 3), 90.0)
    assert blend(before, after, 0)[1, 2] == 100.0
    assert blend(before, after, 1 / 3)[0, 0] == pytest.approx(96.6666667)
    assert blend(after, before, 1 / 3)[0, 0] == pytest.approx(93.3333333)
    with pytest.raises(DriftError):
        blend(before, after, 1.5)
    with pytest.raises(DriftError):
        blend(before, after[:, :2], 0.5)


def test_shift_of_garbled_maps_fails():
    with pytest.raises(DriftError):
        shift(np.ones((2, 3)), np.ones((2, 2)))
    with pytest.raises(DriftError):
        shift(np.zeros((2, 3)), np.ones((2, 3)))
    with pytest.raises(DriftError):
        shift(np.ones((2, 3)), np.full((2, 3), np.nan))


def test_committed_drift_maps_load():
    codes, maps = load_maps(Path(__file__).resolve().parent / "cases" / "drift_tt.json")
    assert {"lock", "low_hot", "high_cold"} <= set(maps)
    assert list(codes) == list(MAP_CODES)


def test_garbled_drift_case_fails(tmp_path):
    path = tmp_path / "case.json"
    with pytest.raises(DriftError):
        load_maps(path)
    table = tuning_map(*runs()).tolist()
    path.write_text(json.dumps({"codes": list(MAP_CODES), "points": [{"name": "low", "table": table}]}))
    with pytest.raises(DriftError, match="no lock"):
        load_maps(path)
    falling = [row[::-1] for row in table]
    path.write_text(json.dumps({"codes": list(MAP_CODES), "points": [{"name": "lock", "table": falling}]}))
    with pytest.raises(DriftError):
        load_maps(path)


# ----------------------------------------------------------------------------
# Band step due
# ----------------------------------------------------------------------------

def straight_map(scale=1.0):
    return scale * np.array([[700e6 + 100e6 * band + 0.2e6 * code for code in CODES] for band in range(8)])


def test_needed_code_past_the_dac():
    assert needed_code(CODES, straight_map()[4], 1100e6 + 0.2e6 * 1100) == pytest.approx(1100, abs=1e-6)
    assert needed_code(CODES, straight_map()[4], 1100e6 - 0.2e6 * 40) == pytest.approx(-40, abs=1e-6)
    with pytest.raises(DriftError):
        needed_code(CODES, straight_map()[4], 5e9)


@pytest.mark.parametrize("start, scale, step", [(700, 0.95, 1), (700, 1.03, 0), (300, 1.06, -1), (300, 0.95, 0)])
def test_band_step_follows_the_drift(start, scale, step):
    target = 1100e6 + 0.2e6 * start
    band, code, needed, due = band_step(CODES, straight_map(), straight_map(scale), target)
    assert (band, due) == (4, step)
    assert code == pytest.approx(start, abs=1e-6)
    assert needed == pytest.approx((target / scale - 1100e6) / 0.2e6, abs=1e-3)


def test_band_step_of_mismatched_maps_fails():
    with pytest.raises(Exception):
        band_step(CODES, straight_map(), straight_map()[:, :3], 1240e6)


# ----------------------------------------------------------------------------
# Plant map drift
# ----------------------------------------------------------------------------

def test_map_drift_moves_between_maps_in_time():
    moved = MapDrift(1e-6, [0, 2e-6, 6e-6], [Straight(), Straight(0.99), Straight(1.03)])
    assert moved.scale(0.5e-6, 4, 100) == pytest.approx(1.0)
    assert moved.scale(2e-6, 4, 100) == pytest.approx(0.995)
    assert moved.scale(5e-6, 4, 100) == pytest.approx(1.01)
    assert moved.scale(20e-6, 4, 100) == pytest.approx(1.03)


def test_map_drift_follows_the_band_and_code():
    class Uneven(Straight):
        def frequency(self, band, code):
            return super().frequency(band, code) + (5e6 if band == 2 else 0)

    moved = MapDrift(0, [0, 1e-6], [Straight(), Uneven()])
    assert moved.scale(1e-6, 1, 0) == pytest.approx(1.0)
    assert moved.scale(1e-6, 2, 0) == pytest.approx(1 + 5e6 / 900e6)


def test_plant_frequency_follows_the_map_drift():
    plant = Plant(Loop(), Straight(), Reference(50e6), divider_ratio=16)
    plant.bias = 1.0
    plant.set_controls(4, 500, 0, 1, 1, 16, 0)
    plant.set_map_drift([0, 4e-6], [Straight(), Straight(0.98)])
    assert plant.frequency() == pytest.approx(1200e6)
    while plant.time < 2e-6:
        plant.step(2e-6)
    assert plant.time == pytest.approx(2e-6)
    assert plant.frequency() == pytest.approx(1200e6 * 0.99, rel=1e-9)


@pytest.mark.parametrize("times, count", [([0, 0], 2), ([1e-6, 2e-6], 2), ([0, 1e-6], 1), ([0], 1)])
def test_map_drift_garbled_fails(times, count):
    with pytest.raises(PlantError):
        MapDrift(0, times, [Straight()] * count)

# ============================================================================
# test_bias_response.py   measured bias response and its use in the plant
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "bias_release"))

import synthetic  # noqa: E402
from bias_release_post import analyse, table_text  # noqa: E402
from model import bias_response  # noqa: E402
from model.bias_response import BiasResponse, BiasResponseError, for_corner, from_table  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.plant import Plant, PlantError, Reference  # noqa: E402

FREF = 50e6


class Flat:
    """Ring at one frequency per band, independent of the code."""

    def frequency(self, band, code):
        return 500e6 * (1 + 0.1 * band) + 1e4 * code


def write_table(folder, corner="tt", vdd=1.8, temp=25.0, **options):
    result = analyse(*synthetic.waves(ripple=0.0, **options), synthetic.VDD)
    path = Path(folder) / f"{corner}.txt"
    path.write_text(table_text(result, corner, vdd, temp))
    return path


def simple():
    """Start a ramp over 100 ns; switches that go linearly in 20 and 40 ns."""
    return BiasResponse([0.0, 100e-9], [0.0, 1.0], [0.0, 20e-9], [1.0, 0.0],
                        [0.0, 40e-9], [1.0, 0.0], source="simple")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_table_gives_start_and_slowest_switch(tmp_path):
    response = from_table(write_table(tmp_path, switch_tau=30e-9, release_tau=15e-9))
    assert response.start_s[0] == 0.0 and response.start_s[-1] == pytest.approx(1.0, abs=1e-3)
    # synthetic start: zero until 200 ns, then 1 - exp(-t/100 ns)
    assert float(response.start(200e-9 + 100e-9)) == pytest.approx(1 - np.exp(-1), abs=0.05)
    # the switch fraction falls as exp(-t/30 ns), read at 10 ns window centres
    for since in (25e-9, 45e-9, 65e-9):
        assert float(response.remaining(since)) == pytest.approx(np.exp(-since / 30e-9), abs=0.04)
        assert float(response.remaining(since, release=True)) == pytest.approx(np.exp(-since / 15e-9),
                                                                               abs=0.04)
    assert float(response.remaining(1e-3)) == 0.0 and float(response.start(1e-3)) == 1.0


def test_round_trip_through_a_case_file(tmp_path):
    response = from_table(write_table(tmp_path))
    again = BiasResponse.from_dict(response.to_dict())
    assert np.array_equal(again.switch_d, response.switch_d)
    assert again.source == response.source


def test_table_kept_only_at_its_supply_and_temperature(tmp_path):
    write_table(tmp_path, corner="ss", vdd=1.71, temp=125.0)
    assert for_corner("ss", 1.71, 125, folder=tmp_path) is not None
    assert for_corner("ss", 1.71, -40, folder=tmp_path) is None
    assert for_corner("ss", 1.89, 125, folder=tmp_path) is None
    assert for_corner("tt", 1.8, 25, folder=tmp_path) is None


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path)
    path.write_text(path.read_text().replace(" 3 ", " x ", 1) + "1.0 2\n")
    with pytest.raises(BiasResponseError):
        from_table(path)
    (tmp_path / "tt.txt").write_text("not a table\n")
    with pytest.raises(BiasResponseError):
        for_corner("tt", folder=tmp_path)


def test_kept_tables_read(tmp_path):
    for path in sorted(bias_response.TABLE_DIR.glob("*.txt")):
        response = from_table(path)
        assert response.start_t[-1] > 0.5e-6
        assert abs(float(response.start(response.start_t[-1] - 1e-12)) - 1) < 0.01


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

def advance(p, until):
    while p.time < until:
        p.step(until)


def plant(response=None):
    return Plant(Loop(), Flat(), Reference(FREF, phase=1e-9),
                 bias_tau=(response or simple()).to_dict())


def test_plant_rejects_a_garbled_response():
    with pytest.raises(PlantError, match="bias response"):
        Plant(Loop(), Flat(), Reference(FREF), bias_tau={"bias_response": {"start": [[0.0], [0.0]]}})


def test_start_follows_the_measured_curve():
    p = plant()
    p.set_controls(4, 227, 0, 1, 1, 16, 0)
    centre = Flat().frequency(4, 227)
    assert p.frequency_at(0.0) == pytest.approx(0.0)
    assert p.frequency_at(50e-9) == pytest.approx(0.5 * centre, rel=1e-9)
    assert p.frequency_at(150e-9) == pytest.approx(centre, rel=1e-12)


def test_band_switch_is_continuous_and_reaches_the_new_centre():
    p = plant()
    p.set_controls(4, 227, 0, 1, 1, 16, 0)
    advance(p, 200e-9)
    old, new = Flat().frequency(4, 227), Flat().frequency(6, 227)
    p.set_controls(6, 227, 0, 1, 1, 16, 0)
    assert p.frequency() == pytest.approx(old, rel=1e-12)
    assert p.frequency_at(10e-9) == pytest.approx(0.5 * (old + new), rel=1e-9)
    assert p.frequency_at(20e-9) == pytest.approx(new, rel=1e-12)


def test_code_change_alone_is_instant_and_release_takes_its_own_curve():
    p = plant()
    p.set_controls(4, 227, 0, 1, 1, 16, 0)
    advance(p, 200e-9)
    p.set_controls(4, 300, 0, 1, 1, 16, 0)
    assert p.frequency() == pytest.approx(Flat().frequency(4, 300), rel=1e-12)
    old, new = Flat().frequency(4, 300), Flat().frequency(4, 703)
    p.set_controls(4, 703, 1, 1, 0, 16, 0)
    assert p.frequency_at(20e-9) == pytest.approx(0.5 * (old + new), rel=1e-9)
    assert p.frequency_at(40e-9) == pytest.approx(new, rel=1e-12)


def test_plain_time_constant_unchanged():
    p = Plant(Loop(), Flat(), Reference(FREF), bias_tau=160e-9)
    p.set_controls(4, 227, 0, 1, 1, 16, 0)
    centre = Flat().frequency(4, 227)
    assert p.frequency_at(160e-9) == pytest.approx(centre * (1 - np.exp(-1)), rel=1e-9)
    p.bias = 1.0
    p.set_controls(6, 227, 0, 1, 1, 16, 0)
    assert p.frequency() == pytest.approx(Flat().frequency(6, 227), rel=1e-12)

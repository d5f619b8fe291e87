# ============================================================================
# test_logic_preset.py   acquisition from a preset start on the plant
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches" / "logic", ROOT / "tests" / "logic"):
    sys.path.insert(0, str(folder))

import runner  # noqa: E402
from harness import HarnessError  # noqa: E402
from preset_cases import lock_point  # noqa: E402

# Start of the transistor loop bench: 8 codes off, reference 300 ps behind
ACQUIRE_LIMIT = 100


class Linear:
    def frequency(self, band, code):
        return 400e6 + 100e6 * band + 0.2e6 * code


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------

def test_lock_point_of_a_linear_map():
    band, code = lock_point(Linear(), 650e6)
    assert band == 2
    assert code == pytest.approx(250.0)


def test_lock_point_outside_every_band_fails():
    with pytest.raises(HarnessError, match="outside band"):
        lock_point(Linear(), 2e9)


# ----------------------------------------------------------------------------
# Plant runs
# ----------------------------------------------------------------------------

def test_preset_start_acquires_within_limit():
    records = runner.run("preset_cases", ROOT / "build" / "preset_cocotb", ROOT / "tests" / "cases" / "plant_tt.json")
    assert len(records) == 2, [r["figure"] for r in records]
    for record in records:
        values = record["values"]
        assert record["passed"], record["figure"]
        assert values["start_ps"] == pytest.approx(300, abs=20)
        assert abs(values["start_codes"]) > 7.5
        assert 0 < values["acquire_cycles"] < ACQUIRE_LIMIT, record["figure"]

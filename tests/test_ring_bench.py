# ============================================================================
# test_ring_bench.py   ring bench figures on stand-in cells
# ============================================================================

import csv
import re
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
BENCH     = ROOT / "benches" / "ring.sp"
STANDINS  = ROOT / "tests" / "cases" / "ring" / "standins.sp"
OVERLAP   = 71.84
GAIN      = 35.0
FIGURES   = ("failed_points", "fmin_mhz", "fmax_mhz", "overlap_pct", "kvco_mhz_per_ua", "ring_power_mw", "f_power_mhz")


def frequency(band, code):
    return 100 * (3 + band) + 0.5 * (1 + band / 10) * code


def run(tmp_path, params=""):
    title, body = BENCH.read_text().split("\n", 1)
    deck = "\n".join([title, ".param vdd=1.8", f".include {STANDINS}", params,
                      body.replace("$ROOT", str(ROOT))])
    (tmp_path / "ring.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(printed[name]) for name in FIGURES if name in printed}


def table(tmp_path):
    with open(tmp_path / "ring_table.csv", newline="") as handle:
        return list(csv.DictReader(handle))


# ----------------------------------------------------------------------------
# Every point measured
# ----------------------------------------------------------------------------

def test_figures_of_a_known_ring(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["failed_points"] == 0
    assert figures["fmin_mhz"] == pytest.approx(frequency(0, 0), rel=5e-3)
    assert figures["fmax_mhz"] == pytest.approx(frequency(7, 1023), rel=5e-3)
    # band 6 to 7 is the smallest of the seven overlaps, 718.4 MHz over 1,000
    # (74.1 % from band 5 to 6)
    assert figures["overlap_pct"] == pytest.approx(OVERLAP, rel=1e-2)
    # band 4: 358.4 MHz over 512 codes of 20 nA
    assert figures["kvco_mhz_per_ua"] == pytest.approx(GAIN, rel=1e-2)
    # band 5 at code 0 runs at 800 MHz, 1.8 V at 0.8 mA
    assert figures["f_power_mhz"] == pytest.approx(800, rel=5e-3)
    assert figures["ring_power_mw"] == pytest.approx(1.44, rel=5e-3)

    rows = table(tmp_path)
    assert len(rows) == 40
    row = next(row for row in rows if (row["band"], row["code"]) == ("4", "768"))
    assert float(row["idac_ua"]) == pytest.approx(768 * 0.02, rel=5e-3)
    assert float(row["f_mhz"]) == pytest.approx(frequency(4, 768), rel=5e-3)


# ----------------------------------------------------------------------------
# A failed point fails only the figures resting on it
# ----------------------------------------------------------------------------

def test_dead_bottom_point(tmp_path):
    result, figures = run(tmp_path, ".param dead=1 dead_band=0 dead_code=0")
    assert "point 0, band 0, code 0 failed" in result.stdout
    assert figures["failed_points"] == 1
    assert "fmin_mhz" not in figures
    assert "ring_power_mw" not in figures and "f_power_mhz" not in figures
    assert figures["fmax_mhz"] == pytest.approx(frequency(7, 1023), rel=5e-3)
    assert figures["overlap_pct"] == pytest.approx(OVERLAP, rel=1e-2)
    assert len(table(tmp_path)) == 39


def test_dead_overlap_point(tmp_path):
    result, figures = run(tmp_path, ".param dead=1 dead_band=3 dead_code=1023")
    assert "point 19, band 3, code 1023 failed" in result.stdout
    assert "overlap_pct" not in figures
    assert figures["fmin_mhz"] == pytest.approx(frequency(0, 0), rel=5e-3)
    assert figures["fmax_mhz"] == pytest.approx(frequency(7, 1023), rel=5e-3)
    assert figures["kvco_mhz_per_ua"] == pytest.approx(GAIN, rel=1e-2)


def test_dead_gain_point(tmp_path):
    result, figures = run(tmp_path, ".param dead=1 dead_band=4 dead_code=256")
    assert "kvco_mhz_per_ua" not in figures
    assert figures["overlap_pct"] == pytest.approx(OVERLAP, rel=1e-2)

# ============================================================================
# test_logic_synth.py   yosys smoke synthesis of the logic
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "logic"))

from synth_check import SynthError, parse_report, run_synth  # noqa: E402


def test_logic_maps_without_latches():
    report = parse_report(run_synth())
    assert report["latches"] == []
    assert report["unmapped"] == []
    assert 300 < report["cells"] < 3000


def test_missing_yosys_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SynthError, match="yosys not found"):
        run_synth()


@pytest.mark.parametrize("text", [
    "",
    "Printing statistics.\n\n=== enkfab_logic ===\n",
])
def test_garbled_report_raises(text):
    with pytest.raises(SynthError):
        parse_report(text)

# ============================================================================
# test_plant_runner.py   cocotb runner results and failures
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import runner  # noqa: E402
from benches.logic import cold_start  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.plant import load_case  # noqa: E402


def junit(path, cases):
    body = "".join(f'<testcase name="{name}">{"<failure/>" if failed else ""}</testcase>'
                   for name, failed in cases)
    path.write_text(f"<testsuites><testsuite>{body}</testsuite></testsuites>")
    return path


def record(test, passed, case=None):
    return {"test": test, "case": case or test, "passed": passed, "figure": "f", "values": {}}


def test_a_test_without_a_record_is_a_failure(tmp_path):
    xml = junit(tmp_path / "r.xml", [("a", False), ("b", True)])
    merged = runner._merge([record("a", True)], xml, "m")
    assert [(r["case"], r["passed"]) for r in merged] == [("a", True), ("b", False)]
    assert "raised" in merged[1]["figure"]


def test_a_passed_record_of_a_raising_test_fails(tmp_path):
    xml = junit(tmp_path / "r.xml", [("a", True)])
    merged = runner._merge([record("a", True, "a one"), record("a", False, "a two")], xml, "m")
    assert [r["passed"] for r in merged] == [False, False]


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(runner.RunnerError, match="no results"):
        runner._merge([], tmp_path / "absent.xml", "m")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.RunnerError, match="not found"):
        runner.build(tmp_path / "build")


def test_cold_start_without_cases_fails():
    _, tuning, _ = load_case("tests/cases/plant_tt.json")
    with pytest.raises(cold_start.ColdStartError, match="no ratio"):
        cold_start.lock_time_us(tuning, Loop(), ratios=[])

# ============================================================================
# test_logic.py   Icarus benches of the logic
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "logic"))

from run_bench import BenchError, parse_log, run_bench  # noqa: E402


def bench(name):
    report = parse_log(run_bench(name))
    assert not report["failures"], report["failures"]
    assert report["passed"]
    return report["values"]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def test_reset_leaves_no_unknown_output():
    values = bench("tb_reset")
    assert values["reset_unknowns"] == [0]
    assert values["unknowns_before_reset"][0] > 0
    assert values["bias_fast_cycles"] == [53]


def test_code_saturates_at_1023():
    values = bench("tb_saturation")
    assert values["final_code"] == [1023]
    assert values["integer_fall"] == [0]
    assert values["max_fall"][0] <= 1
    assert values["last_below_top"] == [240]
    assert values["cal_fail_cycle"] == [448]


def test_acquisition_schedule():
    values = bench("tb_acquire")
    assert values["schedule_errors"] == [0, 0]
    assert values["phase_errors"] == [0, 0]
    assert values["acquire_end_code"] == [1023, 1]
    assert 0 < values["lock_cycle"][0] <= 66


def test_ratio_handshake():
    bench("tb_ratio")


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not found"):
        run_bench("tb_reset")


def test_missing_bench_fails():
    with pytest.raises(BenchError, match="bench missing"):
        run_bench("tb_nokit")


@pytest.mark.parametrize("text", [
    "",
    "reset_unknowns = 0\n",
    "bench_result = maybe\n",
    "bench_result = pass\nbench_result = pass\n",
])
def test_garbled_log_raises(text):
    with pytest.raises(BenchError):
        parse_log(text)


def test_fail_line_fails_a_passing_result():
    report = parse_log("FAIL 10 ns: code\nbench_result = pass\n")
    assert not report["passed"]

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
    # two release cycles, the 50-cycle start wait and a search with a recount
    assert values["bias_fast_cycles"] == [360]


def test_code_saturates_at_both_rails():
    values = bench("tb_saturation")
    assert values["final_code"] == [1023]
    assert values["integer_fall"] == [0]
    assert values["max_fall"][0] <= 1
    assert values["last_below_top"] == [240]
    assert values["cal_fail_cycle"] == [448]
    assert values["bottom_final_code"] == [0]
    assert values["bottom_integer_rise"] == [0]
    assert values["bottom_max_rise"][0] <= 1
    assert values["bottom_cal_fail_cycle"] == [320]


def test_band_search():
    values = bench("tb_search")
    assert values["search_cycles"] == [236]
    assert values["recount_cycles"] == [308]
    assert values["band_5_code"] == [308]
    assert values["out_of_range_fails"] == [1]
    assert values["dropout_cycles"][0] > 400


def test_acquisition_and_cold_start():
    values = bench("tb_acquire")
    assert 0 < values["preset_acquire_cycles"][0] <= 100
    assert 0 < values["cold_acquire_cycles"][0] <= 100
    assert 0 < values["cold_lock_cycles"][0] <= 750
    for key, found in values.items():
        if key.endswith("_code_error_milli"):
            assert abs(found[0]) < 1000, key


def test_lock_from_lead():
    values = bench("tb_lock")
    assert values["alternating_lock_cycle"] == [33]
    assert values["loss_cycle"][0] in range(80, 84)
    assert values["runs_10_lock_cycle"][0] > 0
    assert values["runs_30_lock_cycle"][0] > 0
    assert values["runs_48_lock_cycle"] == [-1]
    assert values["railed_lock_cycle"] == [-1]


def test_watchdog():
    values = bench("tb_watchdog")
    for key in ("track_2x_false_flags", "track_0p6x_false_flags", "search_5x_false_flags"):
        assert values[key] == [0], key
    for key in ("track_1x_missing_edges", "track_2x_missing_edges", "search_5x_missing_edges"):
        assert 0 <= values[key][0] <= 4, key


def test_ratio_handshake():
    values = bench("tb_ratio")
    assert values["write_gaps_checked"] == [4]


def test_reset_ratio_reaches_a_divider_powered_up_at_31():
    values = bench("tb_power_up")
    for case in ("late_ring", "running_ring", "search_ring"):
        assert values[f"{case}_word"] == [16], case
        assert values[f"{case}_toggles"] == [2], case
    assert values["late_ring_start_word"] == [16]
    assert values["late_ring_loads"] == [1]
    assert values["search_ring_restart_cycle"][0] > 70
    assert values["start_wait_ring_limit"] == [35]


def test_code_readback_not_torn():
    values = bench("tb_readback")
    assert values["torn_reads"] == [0]
    assert values["reads_511"][0] > 20 and values["reads_512"][0] > 20


def test_band_steps_and_ratio_changes():
    values = bench("tb_band_step")
    assert values["drift_up_jump_milli"][0] <= 2000
    assert values["drift_down_jump_milli"][0] <= 2000
    assert values["drift_up_hold_cycles"][0] > 0
    assert values["drift_down_hold_cycles"][0] > 0
    assert 0 < values["stuck_step_loss_cycles"][0] <= 84
    assert values["rail_step_band"] == [3]
    assert values["top_rail_cal_fail"] == [1]
    assert values["ratio_rail_band"] == [5]
    assert values["two_writes_cases"] == [3]
    assert 0 < values["ratio_down_lock_cycles"][0] <= 750
    assert 0 < values["ratio_up_lock_cycles"][0] <= 750


def test_warm_start_from_a_stored_code():
    values = bench("tb_warm")
    assert values["control_readback"] == [0xEF]
    assert values["warm_below_first_step_lsb"] == [256]
    assert values["warm_above_first_step_lsb"] == [-256]
    assert values["preset_below_first_step_lsb"] == [8192]
    assert values["override_warm_first_step_lsb"] == [8192]
    assert values["ratio_change_shift"] == [13]
    for side in ("below", "above"):
        assert 0 < values[f"warm_{side}_acquire_cycles"][0] <= 60
        assert abs(values[f"warm_{side}_end_error_milli"][0]) < 500
        assert values[f"warm_{side}_overshoot_codes"][0] < values["preset_below_overshoot_codes"][0]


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

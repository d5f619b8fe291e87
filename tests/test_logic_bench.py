# ============================================================================
# test_logic_bench.py   case verdicts of the logic bench
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic_bench import verdict  # noqa: E402

LISTED = {"warm_start_16": "only_excursion"}


def record(case, passed, **values):
    return {"case": case, "passed": passed, "figure": "", "values": values}


def test_passing_case_passes():
    assert verdict(record("warm_start_16", True, only_excursion=False), LISTED) == "PASS"
    assert verdict(record("cold_start_16", True), LISTED) == "PASS"


def test_listed_figure_alone_is_a_miss():
    assert verdict(record("warm_start_16", False, only_excursion=True), LISTED) == "MISS"


def test_listed_case_with_another_problem_fails():
    assert verdict(record("warm_start_16", False, only_excursion=False), LISTED) == "FAIL"


def test_listed_case_without_a_result_fails():
    assert verdict(record("warm_start_16", False), LISTED) == "FAIL"
    assert verdict({"case": "warm_start_16", "passed": False, "figure": "ended without a result"}, LISTED) == "FAIL"


def test_unlisted_case_fails_with_the_flag():
    assert verdict(record("cold_start_16", False, only_excursion=True), LISTED) == "FAIL"


def test_truthy_flag_that_is_not_true_fails():
    assert verdict(record("warm_start_16", False, only_excursion=1.0), LISTED) == "FAIL"

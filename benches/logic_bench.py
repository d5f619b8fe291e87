#!/usr/bin/env python3
# ============================================================================
# logic_bench.py   logic cases around the plant, and the reset test
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import run_bench  # noqa: E402
import runner  # noqa: E402

CASE = ROOT / "tests" / "cases" / "plant_tt.json"

# Cases whose known miss is written down and does not count as a failure.
# A listed case is a miss only when its record says that the named figure
# alone failed; a crash or any other problem still fails it.
LISTED_MISSES = {
    "warm_start_16": "only_excursion",
}


def reset_test():
    report = run_bench.parse_log(run_bench.run_bench("tb_reset"))
    unknowns = report["values"].get("reset_unknowns")
    if not unknowns or len(unknowns) != 1:
        raise run_bench.BenchError("the reset test printed no single reset_unknowns line")
    return unknowns[0], report["passed"]


def verdict(record, listed=LISTED_MISSES):
    if record["passed"]:
        return "PASS"
    flag = listed.get(record["case"])
    if flag is not None and record.get("values", {}).get(flag) is True:
        return "MISS"
    return "FAIL"


def main():
    try:
        unknowns, reset_passed = reset_test()
        records = runner.run("logic_cases", ROOT / "build" / "logic_cocotb", CASE)
    except (run_bench.BenchError, runner.RunnerError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    if not records:
        print("logic_bench: the cocotb cases returned no results", file=sys.stderr)
        return 1

    width = max(len(record["case"]) for record in records)
    verdicts = [verdict(record) for record in records]
    for record, result in zip(records, verdicts):
        print(f"{record['case']:<{width}}  {result}  {record['figure']}")
    failures = verdicts.count("FAIL") + (not reset_passed)
    misses = [record["case"] for record, result in zip(records, verdicts) if result == "MISS"]
    if misses:
        print(f"listed misses: {', '.join(misses)}")
    print(f"failures = {failures}")
    print(f"cases = {len(records) + 1}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

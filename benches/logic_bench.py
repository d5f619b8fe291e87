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


def reset_test():
    report = run_bench.parse_log(run_bench.run_bench("tb_reset"))
    unknowns = report["values"].get("reset_unknowns")
    if not unknowns or len(unknowns) != 1:
        raise run_bench.BenchError("the reset test printed no single reset_unknowns line")
    return unknowns[0], report["passed"]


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
    for record in records:
        verdict = "PASS" if record["passed"] else "FAIL"
        print(f"{record['case']:<{width}}  {verdict}  {record['figure']}")
    failures = sum(not record["passed"] for record in records) + (not reset_passed)
    print(f"failures = {failures}")
    print(f"cases = {len(records) + 1}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# logic_bench.py   reset test of the logic under Icarus
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests" / "logic"))
import run_bench  # noqa: E402


def main():
    try:
        report = run_bench.parse_log(run_bench.run_bench("tb_reset"))
    except run_bench.BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    unknowns = report["values"].get("reset_unknowns")
    if not unknowns or len(unknowns) != 1:
        print("logic_bench: the reset test printed no single reset_unknowns line", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns[0]}")
    return 0 if report["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# generate_drift.py   ring tuning maps at supply and temperature points
# ============================================================================

import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import drift  # noqa: E402
from model.blocks import MAP_CODES  # noqa: E402

# The lock point is the tt corner of the sign-off configuration. The other
# points take the same process at the ends of the supply and temperature range.
POINTS = (drift.Point("lock",      1.80,  25),
          drift.Point("low",       1.71,  25),
          drift.Point("high",      1.89,  25),
          drift.Point("low_hot",   1.71, 125),
          drift.Point("low_cold",  1.71, -40),
          drift.Point("high_hot",  1.89, 125),
          drift.Point("high_cold", 1.89, -40))


def main(argv):
    parser = argparse.ArgumentParser(description="ring tuning maps at supply and temperature points")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases" / "drift_tt.json")
    args = parser.parse_args(argv)

    points = []
    for point in POINTS:
        started = time.time()
        points.append(drift.measure_point(point, ROOT / "build" / "drift" / point.name))
        print(f"{point.name}: {point.vdd} V, {point.temp} C, {time.time() - started:.0f} s", flush=True)

    case = {
        "generated": "by tests/cases/generate_drift.py from model.blocks.measure_ring at each point; do not edit",
        "codes":     list(MAP_CODES),
        "points":    points,
    }
    args.out.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {args.out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

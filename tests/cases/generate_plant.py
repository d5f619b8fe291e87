#!/usr/bin/env python3
# ============================================================================
# generate_plant.py   plant case from the ring bench at one corner
# ============================================================================

import argparse
import csv
import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.loop import Loop  # noqa: E402
from model.plant import BANDS, TuningTable  # noqa: E402

CONFIG      = "signoff/enkfab.toml"
FIT_ORDER   = 2

# Transconductor and ring gain at 800 MHz, from the gm bench at tt (the figure
# in the failure notes on the transconductor gain). The ring bench holds the
# transconductor at balance, so it cannot give this figure, and a case at
# another corner carries the tt figure too.
KP_HZ_PER_V = 100e6
KP_RATIO    = 16

# Bias start-up of 254 to 478 ns over corners, read as three time constants
BIAS_TAU_S  = 160e-9


def run_ring_bench(corner):
    subprocess.run(["signoff", "sim", CONFIG, "ring", "--corner", corner], cwd=ROOT, check=True)
    return ROOT / "build" / "signoff" / "enkfab.sim.ring" / "spec" / "ring" / corner / "ring_table.csv"


def read_table(path):
    points = {band: [] for band in range(BANDS)}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            points[int(row["band"])].append((int(row["code"]), float(row["f_mhz"]) * 1e6))
    for band, rows in points.items():
        if len(rows) < FIT_ORDER + 2:
            raise SystemExit(f"{path}: band {band} has {len(rows)} points")
    return points


def fit(points):
    bands = []
    for band in range(BANDS):
        codes, freqs = np.array(points[band]).T
        curve = np.polynomial.Polynomial.fit(codes, freqs, FIT_ORDER).convert()
        residual = np.max(np.abs(curve(codes) - freqs) / freqs)
        bands.append({"coefficients": [float(c) for c in curve.coef],
                      "points": [[int(c), float(f)] for c, f in points[band]],
                      "worst_residual_pct": float(100 * residual)})
    return bands


def main(argv):
    parser = argparse.ArgumentParser(description="fit the ring bench into a plant case")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", type=Path, help="an existing ring_table.csv instead of a new run")
    args = parser.parse_args(argv)

    table = args.table or run_ring_bench(args.corner)
    bands = fit(read_table(table))
    TuningTable.from_polynomials([band["coefficients"] for band in bands])

    loop = dataclasses.replace(Loop(), kp=KP_HZ_PER_V, ratio=KP_RATIO)
    case = {
        "generated": f"by tests/cases/generate_plant.py from the ring bench at {args.corner}; do not edit",
        "corner":    args.corner,
        "tuning":    bands,
        "loop":      {field: getattr(loop, field) for field in ("fref", "ratio", "icp", "r", "c", "share", "kp")},
        "bias_tau_s": BIAS_TAU_S,
    }
    out = ROOT / "tests" / "cases" / f"plant_{args.corner}.json"
    out.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

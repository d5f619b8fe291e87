#!/usr/bin/env python3
# ============================================================================
# plot_ring.py   ring tuning curves from the ring bench's table
# ============================================================================

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"band", "idac_ua", "f_mhz"} <= set(rows[0]):
        raise SystemExit(f"plot_ring: {path} has no band, idac_ua and f_mhz columns")
    curves = {}
    for row in rows:
        curves.setdefault(int(row["band"]), []).append((float(row["idac_ua"]), float(row["f_mhz"])))
    return curves


def main(spec_dir, output):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, ("tt", "ss", "ff")):
        curves = read_table(Path(spec_dir) / corner / "ring_table.csv")
        for band, points in sorted(curves.items()):
            current, frequency = zip(*points)
            axis.plot(current, frequency, "o-", markersize=3, label=f"band {band}")
        axis.axhspan(500, 800, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("DAC current (uA)")
        axis.grid(True)
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=6, ncol=2)
    figure.suptitle("Ring tuning curves, ring bench, extracted ring")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_ring.py SPEC_DIR OUTPUT.png")
    main(sys.argv[1], sys.argv[2])

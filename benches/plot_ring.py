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


# the corners, then the slowest top and the fastest bottom at the crossings
PANELS = (("tt", "tt"), ("ss", "ss"), ("ff", "ff"),
          ("ss_temp_-40*_vdd_1.71", "ss, -40 °C, 1.71 V"), ("ff_temp_125*_vdd_1.71", "ff, 125 °C, 1.71 V"))


def run_folder(spec_dir, pattern):
    found = sorted(Path(spec_dir).glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plot_ring: {len(found)} run folders match {pattern} in {spec_dir}")
    return found[0]


def main(spec_dir, output):
    figure, axes = plt.subplots(1, len(PANELS), figsize=(15, 3.4), sharey=True)
    for axis, (pattern, title) in zip(axes, PANELS):
        curves = read_table(run_folder(spec_dir, pattern) / "ring_table.csv")
        for band, points in sorted(curves.items()):
            current, frequency = zip(*points)
            axis.plot(current, frequency, "o-", markersize=3, label=f"band {band}")
        axis.axhspan(500, 800, color="0.9")
        axis.set_title(title)
        axis.set_xlabel("DAC current (uA)")
        axis.grid(True)
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=6, ncol=2)
    figure.suptitle("Ring tuning curves, ring bench, extracted ring on the bias and DAC cells")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_ring.py SPEC_DIR OUTPUT.png")
    main(sys.argv[1], sys.argv[2])

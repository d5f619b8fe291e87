#!/usr/bin/env python3
# ============================================================================
# plot_lock.py   lock transient of the loop bench's two runs
# ============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402


def edge_error(run_dir, name, columns, vdd):
    t, w = measure.read_wrdata(run_dir / f"{name}.dat", columns)
    ref = measure.crossings(t, w["ref"], vdd / 2)
    div = measure.crossings(t, w["div"], vdd / 2)
    div = div[div > ref[0]]
    return t, w, div, measure.edge_errors(ref, div)


def main(run_dir, output):
    run_dir = Path(run_dir)
    deck = (run_dir / "settling.sp").read_text().splitlines()
    vdd = float(next(line.split()[3] for line in deck if line.startswith("vvdd ")))
    t, w, div, error = edge_error(run_dir, "settling", ["ref", "div", "pump_en", "vp", "lead"], vdd)
    lock_t, lock_w, lock_div, lock_error = edge_error(
        run_dir, "lock", ["ref", "div", "ring", "lead", "vp", "ivdd", "ivddo"], vdd)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7))
    top.plot(div * 1e6, error * 1e12, ".-", markersize=3)
    top.set_ylabel("edge error (ps)")
    top.set_title("settling run: ring and divider fitted, other blocks transistors")
    top.grid(True)
    middle.plot(t * 1e6, w["vp"], linewidth=0.6)
    middle.set_ylabel("vp (V)")
    middle.set_xlabel("time (us)")
    middle.grid(True)
    bottom.plot(lock_div * 1e9, lock_error * 1e12, ".-", markersize=4)
    bottom.set_ylabel("edge error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_title("lock run: every block transistors")
    bottom.grid(True)
    figure.suptitle(f"enkfab loop bench at {run_dir.name}, 800 MHz, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_DIR OUTPUT.png")
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
# ============================================================================
# plot_lock.py   lock transient of the loop bench's two runs
# ============================================================================

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.loop.edges import code_waveform, loop_edges, pump_start  # noqa: E402
from benches.loop.runs import LOCK_VECTORS, SETTLING_VECTORS  # noqa: E402
from benches.loop.settings import TARGET  # noqa: E402
from model import measure  # noqa: E402


def load(run_dir, name, vectors, vdd):
    t, w = measure.read_wrdata(run_dir / f"{name}.dat", [re.sub(r"\W", "_", v) for v in vectors])
    start = pump_start(t, w["v_pump_en_"], vdd)
    reference, divider, errors = loop_edges(t, w, vdd, start)
    return t, w, reference, errors


def main(run_dir, output):
    run_dir = Path(run_dir)
    deck = (run_dir / "lock.sp").read_text().splitlines()
    vdd = float(next(line.split()[3] for line in deck if line.startswith("vvdd ")))
    t, w, reference, errors = load(run_dir, "lock", LOCK_VECTORS, vdd)
    code = code_waveform(t, w, vdd)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 8))
    top.plot((reference - reference[0]) * 1e9, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("edge error (ps)")
    top.set_xlabel("time from the first compared edge (ns)")
    top.set_title("lock run: every block transistors, logic in d_cosim")
    top.grid(True)
    middle.plot((t - reference[0]) * 1e9, code, linewidth=0.6)
    middle.set_ylabel("DAC code")
    middle.set_xlabel("time from the first compared edge (ns)")
    middle.grid(True)

    settling = run_dir / "settling.dat"
    if settling.is_file():
        _, _, reference, errors = load(run_dir, "settling", SETTLING_VECTORS, vdd)
        bottom.plot((reference - reference[0]) * 1e6, errors * 1e12, ".-", markersize=3)
        bottom.set_title("settling run: ring and divider fitted, other blocks transistors")
    else:
        bottom.set_title("settling run: no waveform in this run")
    bottom.set_ylabel("edge error (ps)")
    bottom.set_xlabel("time from the first compared edge (us)")
    bottom.grid(True)
    figure.suptitle(f"enkfab loop bench at {run_dir.name}, {TARGET / 1e6:.0f} MHz, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_DIR OUTPUT.png")
    main(sys.argv[1], sys.argv[2])

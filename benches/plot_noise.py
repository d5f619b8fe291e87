#!/usr/bin/env python3
# ============================================================================
# plot_noise.py   phase noise by source from a saved estimate
# ============================================================================

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402

LABELS = {
    "ring":         "ring stages",
    "control":      "control current",
    "proportional": "proportional path",
    "dac":          "DAC",
    "sigma_delta":  "sigma-delta",
}


def main(saved, output):
    result = noise.load(saved)
    spectra = result["spectra"]
    offset = np.array(spectra["offset_hz"])
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    total = np.zeros_like(offset)
    for key, label in LABELS.items():
        if key not in spectra:
            raise SystemExit(f"plot_noise: {saved} has no {key} spectrum")
        density = np.array(spectra[key])
        total += density
        axis.semilogx(offset, 10 * np.log10(density / 2), label=label, linewidth=1.2)
    axis.semilogx(offset, 10 * np.log10(total / 2), color="black", linewidth=1.6,
                  label=f"sum; total with limit cycle {result['total_ps']:.1f} ps rms")

    # integration band
    axis.axvspan(noise.BAND_LOW, noise.BAND_HIGH, color="0.92", zorder=0)
    axis.set_xlim(offset[0], offset[-1])
    axis.set_ylim(math.floor(10 * np.log10(total.max() / 2) / 10) * 10 - 70,
                  math.ceil(10 * np.log10(total.max() / 2) / 10) * 10 + 5)
    axis.set_xlabel("offset from 800 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    where = result["corner"]
    if result.get("temp_c") not in (None, ""):
        where += f", {float(result['temp_c']):g} °C"
    if result.get("vdd") not in (None, ""):
        where += f", {float(result['vdd']):g} V"
    axis.set_title(f"Phase noise by source at {where}, an estimate from the ISF and .noise\n"
                   f"{'model bench, fitted' if result['loop'] == 'given' else 'jitter bench, development'} loop, "
                   f"extracted ring, 10 kHz to 25 MHz shaded", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_noise.py noise_estimate.json output.png")
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   PNG of a drawn cell from its GDS
# ============================================================================
# Generates doc/plots/ring_layout.png from build/layout/ring.gds (make layout-plot).

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, output, width=800):
    if not Path(gds).is_file():
        sys.exit(f"plot_layout: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(str(output), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])

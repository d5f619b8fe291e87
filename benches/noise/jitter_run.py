#!/usr/bin/env python3
# ============================================================================
# jitter_run.py   random jitter estimate at one corner
# ============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.measure import MeasureError  # noqa: E402


def main():
    try:
        env = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "?"),
            "temp_c": os.environ.get("SIGNOFF_TEMP", ""),
        }
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"jitter_run: signoff variable {missing} is not set", file=sys.stderr)
        return 1

    # The fitted loop comes with the model bench; this bench builds its own
    # from the gains it measures, so its figures are design figures.
    try:
        result = noise.estimate(env, None, workdir)
    except (MeasureError, OSError, ValueError) as error:
        print(f"jitter_run: {error}", file=sys.stderr)
        return 1
    noise.save(result, workdir / "noise_estimate.json")

    print(f"estimate from the ring's impulse sensitivity and .noise of the blocks, {result['loop']} loop, "
          f"{env['corner']}; largest devices of the current-referred sources:", file=sys.stderr)
    for name, value in result["devices_ps"].items():
        print(f"  {name:16s} {value:6.2f} ps", file=sys.stderr)
    for line in noise.report(result):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

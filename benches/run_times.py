#!/usr/bin/env python3
# ============================================================================
# run_times.py   wall time of each bench run from its logs
# ============================================================================

import re
import sys
from pathlib import Path


def main(spec_dir):
    spec_dir = Path(spec_dir)
    runs = sorted(path for path in spec_dir.glob("*/*") if path.is_dir())
    if not runs:
        print(f"run_times: no bench runs under {spec_dir}", file=sys.stderr)
        return 1
    for run in runs:
        seconds = []
        # ngspice logs only, since a script's own log repeats their times
        for log in sorted(run.glob("*.log")):
            text = log.read_text(errors="replace")
            seconds += [float(value) for value in
                        re.findall(r"Total elapsed time \(seconds\) = ([\d.]+)", text)]
        total = f"{sum(seconds):8.0f} s" if seconds else "      no time found"
        print(f"{run.parent.name:10s} {run.name:6s} {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/enkfab/spec"))

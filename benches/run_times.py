#!/usr/bin/env python3
# ============================================================================
# run_times.py   wall time of each bench run from its logs
# ============================================================================

import math
import re
import sys
from pathlib import Path

RUSAGE = re.compile(r"Total elapsed time \(seconds\) = (\S+)\s*$")
TIMER = re.compile(r"([a-z][a-z ]*[a-z]): (\S+) s$")
SCRIPT_LOGS = {"command.log", "post.log"}


class RunTimeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log lines
# ----------------------------------------------------------------------------

def seconds(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunTimeError(f"{where}: unreadable time '{text}'") from None
    if not math.isfinite(value) or value < 0:
        raise RunTimeError(f"{where}: time {text} out of range")
    return value


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def log_times(path, root):
    """Elapsed times of ngspice's rusage report and of the script's own timers in one log."""
    rusage, timers = [], []
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunTimeError(f"{path.relative_to(root)}: unreadable ({error})") from None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{path.relative_to(root)}:{number}"
        if line.startswith("Total elapsed time"):
            match = RUSAGE.fullmatch(line)
            if not match:
                raise RunTimeError(f"{where}: garbled rusage line '{line}'")
            rusage.append(seconds(match.group(1), where))
            continue
        match = TIMER.fullmatch(line)
        if match:
            timers.append(seconds(match.group(2), where))
    return rusage, timers


# ----------------------------------------------------------------------------
# One run folder
# ----------------------------------------------------------------------------

def logged_time(run):
    """Seconds printed in a run's logs, and a note of where they came from."""
    missing = sorted(command.name[:-len(".cmd")] for command in run.glob("*.log.cmd")
                     if not command.with_suffix("").is_file())
    if missing:
        raise RunTimeError("missing " + ", ".join(missing))
    logs = sorted(run.rglob("*.log"))
    if not logs:
        raise RunTimeError("no log")

    rusage, timers, untimed = [], [], 0
    for log in logs:
        found, own = log_times(log, run)
        rusage += found
        timers += own
        untimed += not found and log.name not in SCRIPT_LOGS
    if not rusage and not timers:
        return None, f"no time line in {plural(len(logs), 'log')}"

    parts = []
    if rusage:
        parts.append(plural(len(rusage), "ngspice run"))
    if timers:
        parts.append(plural(len(timers), "script timer"))
    if untimed:
        parts.append(plural(untimed, "log") + " without a time")
    return sum(rusage) + sum(timers), ", ".join(parts)


def file_span(run):
    """Seconds from the first command written to the last log closed."""
    starts = [path.stat().st_mtime for path in run.glob("*.log.cmd")]
    ends = [path.stat().st_mtime for path in run.glob("*.log")]
    if not starts or not ends:
        return None
    return max(ends) - min(starts)


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def main(spec_dir):
    spec_dir = Path(spec_dir)
    runs = sorted(path for path in spec_dir.glob("*/*") if path.is_dir())
    if not runs:
        print(f"run_times: no bench runs under {spec_dir}", file=sys.stderr)
        return 1

    failed = 0
    print(f"{'bench':12s} {'corner':6s} {'span s':>8s} {'logged s':>9s}  from")
    for run in runs:
        try:
            logged, note = logged_time(run)
        except RunTimeError as error:
            failed += 1
            print(f"{run.parent.name:12s} {run.name:6s} {'-':>8s} {'-':>9s}  no time: {error}")
            continue
        span = file_span(run)
        span = "-" if span is None else f"{span:.0f}"
        logged = "-" if logged is None else f"{logged:.0f}"
        print(f"{run.parent.name:12s} {run.name:6s} {span:>8s} {logged:>9s}  {note}")
    if failed:
        print(f"run_times: {failed} of {len(runs)} runs have a missing or unreadable log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/enkfab/spec"))

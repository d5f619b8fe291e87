# ============================================================================
# cold_start.py   lock time and reference loss, RTL around the plant
# ============================================================================

import dataclasses
import json
import sys
import tempfile
from pathlib import Path

from model.plant import PlantError, TuningTable

ROOT      = Path(__file__).resolve().parents[2]
BENCH_DIR = Path(__file__).resolve().parent
PHASES    = (0.0, 0.25, 0.5, 0.75)
BIAS_TAU  = 160e-9


class ColdStartError(PlantError):
    pass


def _run(tests, tuning, loop, jobs, bias_tau, build_dir):
    if str(BENCH_DIR) not in sys.path:
        sys.path.insert(0, str(BENCH_DIR))
    import runner

    build_dir = Path(build_dir or tempfile.mkdtemp(prefix="plant_cocotb_", dir=ROOT / "build"
                                                   if (ROOT / "build").is_dir() else None))
    build_dir.mkdir(parents=True, exist_ok=True)
    case = build_dir / "case.table.json"
    case.write_text(json.dumps({
        "loop":       dataclasses.asdict(loop),
        "table":      TuningTable.sample(tuning).table.tolist(),
        "bias_tau_s": bias_tau,
        "jobs":       jobs,
    }))
    try:
        return runner.run("lock_cases", build_dir, case, tests=tests)
    except runner.RunnerError as error:
        raise ColdStartError(str(error)) from error


def lock_time_us(tuning, loop, ratios=range(10, 17), phases=PHASES, bias_tau=BIAS_TAU, build_dir=None):
    """Worst time from reset release to lock, in us, over ratios and reference start phases.

    tuning has frequency(band, code) in Hz at the corner, and loop is a
    model.loop.Loop with the corner's pump, filter and transconductor.
    Each case releases reset with the reference's first edge at a fraction
    of a period given by phases, writes the ratio (16 is the reset ratio and
    is not written), and runs until lock has held for 3 us. Returns
    (worst_us, rows), one row a case with ratio, phase, lock_us, band and
    code. Raises ColdStartError if any case does not lock within 40 us
    with the right band and divided frequency. A lock between 15 and 40 us
    is returned as a figure, for the row to judge.
    """
    jobs = {"lock": [{"ratio": int(ratio), "phase": float(phase)} for ratio in ratios for phase in phases]}
    if not jobs["lock"]:
        raise ColdStartError("no ratio or phase given")
    records = _run("lock_times", tuning, loop, jobs, bias_tau, build_dir)
    if len(records) != len(jobs["lock"]):
        raise ColdStartError(f"{len(records)} results for {len(jobs['lock'])} cases: "
                             + "; ".join(r["figure"] for r in records))
    failed = [f"{r['case']}: {r['figure']}" for r in records if not r["passed"]]
    if failed:
        raise ColdStartError("cases without lock: " + " | ".join(failed))
    rows = [{key: r["values"][key] for key in ("ratio", "phase", "lock_us", "band", "code")} for r in records]
    return worst_lock(rows), rows


def worst_lock(rows):
    times = [row["lock_us"] for row in rows]
    if not times or not all(isinstance(t, (int, float)) and t == t for t in times):
        raise ColdStartError(f"lock times missing or not numbers: {times}")
    return max(times)


def loss_of_reference(tuning, loop, ratio=16, bias_tau=BIAS_TAU, build_dir=None):
    """Loss-of-reference figures after a cold start to lock at one ratio.

    The reference stops mid-cycle once lock has held for 3 us. Returns
    (lor_edges, lor_drift_pct): the reference edges missed before lor rose,
    and the largest deviation of any ring period from the locked period,
    in %, over the 20 us after the flag. Raises ColdStartError if the loop
    does not lock first or lor does not rise within 2 us of the stop.
    """
    records = _run("loss_of_reference", tuning, loop, {"lor": {"ratio": int(ratio)}}, bias_tau, build_dir)
    if len(records) != 1 or not records[0]["passed"]:
        raise ColdStartError("loss of reference: " + "; ".join(f"{r['case']}: {r['figure']}" for r in records))
    values = records[0]["values"]
    return values["lor_edges"], values["lor_drift_pct"]


def table(rows):
    lines = [f"{'ratio':>5} {'phase':>6} {'lock us':>8} {'band':>5} {'code':>5}"]
    lines += [f"{r['ratio']:5d} {r['phase']:6.2f} {r['lock_us']:8.2f} {r['band']:5d} {r['code']:5d}" for r in rows]
    return "\n".join(lines)

# ============================================================================
# test_ring_period.py   tests of the ring benches' period measurement
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "ring_period.inc"
VDD     = 1.8


def run(tmp_path, source, stop="30n"):
    deck = f"""* ring period test
vdd vdd 0 {VDD}
{source}
.control
set num_threads=1
set point = 7
tran 5p {stop} 0 5p
.include {INCLUDE}
echo "result tstart=$&tstart f_mhz=$&f_mhz"
.endc
.end
"""
    (tmp_path / "period.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "period.sp"], cwd=tmp_path, capture_output=True, text=True)


def figures(result):
    match = re.search(r"result tstart=(\S+) f_mhz=(\S+)", result.stdout)
    assert match, result.stdout + result.stderr
    return float(match.group(1)), float(match.group(2))


# ----------------------------------------------------------------------------
# Known signals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("period_ns", [1.25, 2.5])
def test_pulse_frequency(tmp_path, period_ns):
    # 30 % duty, so that a measurement on falling edges reads another start
    high = 0.3 * period_ns - 0.05
    result = run(tmp_path, f"vout out 0 PULSE(0 {VDD} 0.5n 50p 50p {high}n {period_ns}n)", stop="45n")
    assert result.returncode == 0, result.stdout
    tstart, f_mhz = figures(result)
    assert f_mhz == pytest.approx(1e3 / period_ns, rel=1e-3)
    assert tstart == pytest.approx((0.5 + 3 * period_ns + 0.025) * 1e-9, abs=5e-12)


# ----------------------------------------------------------------------------
# Missing and short inputs
# ----------------------------------------------------------------------------

def test_flat_output_fails(tmp_path):
    result = run(tmp_path, "vout out 0 0")
    assert result.returncode != 0
    assert "period measurement failed at point 7" in result.stdout


def test_too_few_edges_fails(tmp_path):
    result = run(tmp_path, f"vout out 0 PULSE(0 {VDD} 0.5n 50p 50p 0.5n 1.25n)", stop="12n")
    assert result.returncode != 0
    assert "period measurement failed" in result.stdout


def test_output_missing_fails(tmp_path):
    result = run(tmp_path, "rdummy other 0 1k")
    assert result.returncode != 0

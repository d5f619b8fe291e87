# ============================================================================
# test_ring_period.py   tests of the ring benches' sized period measurement
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "ring_period.inc"
VDD     = 1.8


def run(tmp_path, source):
    deck = f"""* ring period test
vdd vdd 0 {VDD}
{source}
.control
set num_threads=1
set point = 7
.include {INCLUDE}
echo "result ok=$&period_ok tstart=$&tstart tstop=$&tstop f_mhz=$&f_mhz"
.endc
.end
"""
    (tmp_path / "period.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "period.sp"], cwd=tmp_path, capture_output=True, text=True)


def figures(result):
    match = re.search(r"result ok=(\S+) tstart=(\S+) tstop=(\S+) f_mhz=(\S+)", result.stdout)
    assert match, result.stdout + result.stderr
    return int(float(match.group(1))), float(match.group(2)), float(match.group(3)), float(match.group(4))


def pulse(period_ns):
    # 30 % duty, so that a measurement on falling edges reads another start
    high = 0.3 * period_ns - 0.05
    return f"vout out 0 PULSE(0 {VDD} 0.5n 50p 50p {high}n {period_ns}n)"


def probes(result):
    return re.findall(r"Initial Transient Solution", result.stdout)


# ----------------------------------------------------------------------------
# Known signals
# ----------------------------------------------------------------------------

# 1.25 ns ends within the first probe, 2.5 ns needs a measuring run after it,
# and 40 ns needs two longer probes first.
@pytest.mark.parametrize("period_ns, runs", [(1.25, 1), (2.5, 2), (40, 4)])
def test_pulse_frequency(tmp_path, period_ns, runs):
    result = run(tmp_path, pulse(period_ns))
    assert result.returncode == 0, result.stdout
    ok, tstart, tstop, f_mhz = figures(result)
    assert ok == 1
    assert f_mhz == pytest.approx(1e3 / period_ns, rel=1e-3)
    assert tstart == pytest.approx((0.5 + 3 * period_ns + 0.025) * 1e-9, rel=1e-4)
    assert tstop - tstart == pytest.approx(10 * period_ns * 1e-9, rel=1e-4)
    assert len(probes(result)) == runs


# ----------------------------------------------------------------------------
# Missing and short inputs
# ----------------------------------------------------------------------------

def test_flat_output_fails(tmp_path):
    result = run(tmp_path, "vout out 0 0")
    ok, tstart, tstop, f_mhz = figures(result)
    assert (ok, f_mhz) == (0, 0)
    assert "period measurement failed at point 7" in result.stdout
    assert len(probes(result)) == 3


def test_ring_too_slow_for_the_probes_fails(tmp_path):
    # 250 ns: the third probe (320 ns) holds only two rising edges
    result = run(tmp_path, pulse(250))
    assert figures(result)[0] == 0
    assert "period measurement failed at point 7" in result.stdout


def test_stop_after_the_probe_fails(tmp_path):
    # A ring that stops after its fifth edge gives the probe its edges but
    # the measuring run no fourteenth edge.
    source = (f"vout out 0 PWL(0 0 1n 0 1.05n {VDD} 1.5n {VDD} 1.55n 0 2n 0 2.05n {VDD} 2.5n {VDD} "
              f"2.55n 0 3n 0 3.05n {VDD} 3.5n {VDD} 3.55n 0 4n 0 4.05n {VDD} 4.5n {VDD} 4.55n 0 "
              f"5n 0 5.05n {VDD} 5.5n {VDD} 5.55n 0)")
    result = run(tmp_path, source)
    assert figures(result)[0] == 0
    assert "period measurement failed at point 7" in result.stdout


def test_output_missing_fails(tmp_path):
    # signoff voids a run on the "no such vector" line
    result = run(tmp_path, "rdummy other 0 1k")
    assert figures(result)[0] == 0
    assert "no such vector" in result.stdout + result.stderr
    assert "period measurement failed at point 7" in result.stdout

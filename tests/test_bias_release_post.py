# ============================================================================
# test_bias_release_post.py   tests of the bias start, band switch and
#                             release measurement
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bias_release"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT))

import synthetic  # noqa: E402
from bias_release_post import TABLE, analyse, events, table_text  # noqa: E402
from model.measure import MeasureError  # noqa: E402

SCRIPT = ROOT / "benches" / "bias_release_post.py"
WINDOW_NS = 10.0
VDD = synthetic.VDD


def run(**options):
    return analyse(*synthetic.waves(**options), VDD)


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def test_events_follow_the_logic_sequence():
    found = events(*synthetic.waves(), VDD)
    kinds = [sorted(event["kinds"]) for event in found]
    assert kinds == [["enable"], ["code"], ["band"], ["band"], ["band"], ["code", "release"]]
    times = [event["time"] for event in found]
    expected = [synthetic.event_time(name) for name in synthetic.ORDER]
    assert times == pytest.approx(expected, abs=0.3e-9)


def test_segments_carry_band_code_and_fast():
    result = run()
    segments = result["segments"]
    assert [s["band"] for s in segments] == [synthetic.BANDS[n] for n in synthetic.ORDER]
    assert [s["code"] for s in segments] == [synthetic.CODES[n] for n in synthetic.ORDER]
    assert [s["fast"] for s in segments] == [1, 1, 1, 1, 1, 0]
    levels = [synthetic.LEVELS[n] for n in synthetic.ORDER]
    assert [s["level"] for s in segments] == pytest.approx(levels, rel=2e-3)


# ----------------------------------------------------------------------------
# Known figures
# ----------------------------------------------------------------------------

def test_known_settling_times():
    result = run()
    known = synthetic.expected()
    assert result["start_settle_us"] == pytest.approx(known["start_settle_us"], abs=WINDOW_NS / 1e3)
    assert result["code_settle_ns"] == pytest.approx(known["code_settle_ns"], abs=WINDOW_NS)
    assert result["band_switch_settle_ns"] == pytest.approx(known["band_switch_settle_ns"], abs=WINDOW_NS)
    assert result["release_settle_ns"] == pytest.approx(known["release_settle_ns"], abs=WINDOW_NS)
    assert result["release_us"] == pytest.approx(synthetic.EDGES["release"] * synthetic.TREF * 1e6, abs=1e-3)


def test_a_doubled_time_constant_doubles_the_settling():
    # the last switch has 19 reference cycles before the release, so its
    # time constant is kept short enough to settle there
    short = run(switch_tau=30e-9, start_tau=80e-9, start_delay=0.0)
    long = run(switch_tau=60e-9, start_tau=160e-9, start_delay=0.0)
    assert long["start_settle_us"] / short["start_settle_us"] == pytest.approx(2.0, rel=0.05)
    for a, b in zip(short["band_switch_settle_ns"], long["band_switch_settle_ns"]):
        assert b / a == pytest.approx(2.0, rel=0.12)


def test_each_switch_is_judged_against_its_own_level():
    # each switch is judged against its own segment's level, so moving the
    # second switch's level changes its settling and nothing before it
    base = run()
    moved = run(levels={"step2": 100e-6})
    assert moved["band_switch_settle_ns"][0] == pytest.approx(base["band_switch_settle_ns"][0], abs=1e-9)
    assert moved["band_switch_settle_ns"][1] != pytest.approx(base["band_switch_settle_ns"][1], abs=1.0)


def test_release_deviation_of_a_known_jump():
    # a 0.8% jump at the release that decays with 200 ns: the first window
    # two reference cycles after the release reads it at exp(-45/200)
    result = run(release_jump=0.008, release_tau=2e-9)
    assert result["release_deviation_pct"] == pytest.approx(0.8 * np.exp(-45 / 200), rel=0.03)
    down = run(release_jump=-0.008, release_tau=2e-9)
    assert down["release_deviation_pct"] == pytest.approx(result["release_deviation_pct"], rel=0.03)


def test_settled_from_each_event_gives_zero():
    result = run(start_tau=1e-12, start_delay=0.0, switch_tau=1e-12, code_tau=1e-12, release_tau=1e-12,
                 ripple=0.0)
    # the enable's crossing lies between two samples, so the first window
    # may hold a fraction of a step of zero current
    assert result["start_settle_us"] <= WINDOW_NS / 1e3
    assert result["band_switch_settle_ns"] == [0.0, 0.0, 0.0]
    assert result["code_settle_ns"] == [0.0]
    assert result["release_settle_ns"] == 0.0
    assert result["release_deviation_pct"] == pytest.approx(0.0, abs=1e-6)


def test_unsettled_segment_reads_its_whole_length():
    # a level still moving across its span is not settled
    result = run(switch_tau=1e-6)
    assert result["band_switch_settle_ns"][0] == pytest.approx(72 * synthetic.TREF * 1e9, abs=0.5)
    # nor is one that comes within tolerance only inside its last two spans
    result = run(switch_tau=80e-9)
    assert result["band_switch_settle_ns"][2] == pytest.approx(19 * synthetic.TREF * 1e9, abs=0.5)


def test_table_normalises_each_segment():
    result = run(ripple=0.0)
    text = table_text(result, "tt")
    rows = np.array([[float(x) for x in line.split()] for line in text.splitlines()
                     if line and not line.startswith("#")])
    assert set(rows[:, 1].astype(int)) == set(range(6))
    assert np.all(np.diff(rows[:, 0]) > 0)
    for index in range(6):
        assert rows[rows[:, 1] == index][-1, 2] == pytest.approx(1.0, abs=1e-3)
    headers = [line for line in text.splitlines() if line.startswith("# segment ") and line[10].isdigit()]
    assert len(headers) == 6 and "code+release" in headers[-1]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_rising_fast_fails():
    # the swapped edge: bias_fast rising at the release
    with pytest.raises(MeasureError, match="bias_fast"):
        run(fast_rises=True)


def test_no_enable_fails():
    time, waves = synthetic.waves()
    waves["en"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="enable"):
        analyse(time, waves, VDD)


def test_band_change_after_release_fails():
    time, waves = synthetic.waves()
    waves["band"] = np.where(time > time[-1] - 300e-9, 5.0, waves["band"])
    with pytest.raises(MeasureError, match="release is expected last"):
        analyse(time, waves, VDD)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="shorter than twice"):
        run(stop=synthetic.event_time("release") + 150e-9)


def test_no_current_fails():
    time, waves = synthetic.waves()
    waves["track"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="not positive"):
        analyse(time, waves, VDD)


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

def run_script(folder):
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], env=env,
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name.strip(), []).append(float(value))
    return values


def test_script_prints_figures_and_writes_the_table(tmp_path):
    synthetic.write(tmp_path / "bias_release.txt", *synthetic.waves())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    known = synthetic.expected()
    assert values["start_settle_us"][0] == pytest.approx(known["start_settle_us"], abs=0.01)
    assert len(values["band_switch_settle_ns"]) == 3
    assert values["band_switch_settle_ns"] == pytest.approx(known["band_switch_settle_ns"], abs=WINDOW_NS)
    assert values["release_settle_ns"][0] == pytest.approx(known["release_settle_ns"], abs=WINDOW_NS)
    assert "release_deviation_pct" in values and "level_drift_pct" in values
    assert (tmp_path / TABLE).read_text().startswith("# bias_release table")


def test_script_fails_on_a_missing_file(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "bias_release.txt" in done.stderr


@pytest.mark.parametrize("case", ["garbled.txt", "three_vectors.txt"])
def test_script_fails_on_a_garbled_file(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "bias_release.txt")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert not (tmp_path / TABLE).exists()


def test_release_drift_of_a_known_slope():
    # 0.1% a microsecond after the release, in the band current and the DAC alike
    result = run(release_drift=1e3, ripple=0.0)
    assert result["release_drift_pct_per_us"] == pytest.approx(0.1, rel=0.02)
    assert result["release_dac_drift_pct_per_us"] == pytest.approx(0.1, rel=0.02)
    flat = run(ripple=0.0)
    assert flat["release_drift_pct_per_us"] == pytest.approx(0.0, abs=1e-4)

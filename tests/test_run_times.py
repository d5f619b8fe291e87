# ============================================================================
# test_run_times.py   bench wall times from made-up run logs
# ============================================================================

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from run_times import RunTimeError, file_span, logged_time, main  # noqa: E402

CASES = ROOT / "tests" / "cases" / "run_times" / "spec"


@pytest.fixture
def spec(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(CASES, copy)
    return copy


def stamp(path, seconds):
    os.utime(path, (seconds, seconds))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_deck_run_reads_rusage():
    seconds, note = logged_time(CASES / "divider" / "tt")
    assert seconds == pytest.approx(812.25)
    assert note == "1 ngspice run"


def test_script_run_adds_timers_and_nested_rusage():
    seconds, note = logged_time(CASES / "model" / "tt")
    assert seconds == pytest.approx(98 + 13 + 26.5)
    assert note == "1 ngspice run, 2 script timers, 1 log without a time"


def test_run_without_time_lines_has_no_logged_time():
    seconds, note = logged_time(CASES / "mux" / "tt")
    assert seconds is None
    assert note == "no time line in 1 log"


def test_span_runs_from_first_command_to_last_log(spec):
    run = spec / "divider" / "tt"
    stamp(run / "run.log.cmd", 1000)
    stamp(run / "post.log.cmd", 1800)
    stamp(run / "run.log", 1795)
    stamp(run / "post.log", 1812)
    assert file_span(run) == pytest.approx(812)

    stamp(run / "run.log", 1812)
    stamp(run / "post.log", 1795)
    assert file_span(run) == pytest.approx(812)

    stamp(run / "run.log.cmd", 1800)
    stamp(run / "post.log.cmd", 1000)
    assert file_span(run) == pytest.approx(812)


def test_table_prints_both_columns(spec, capsys):
    run = spec / "divider" / "tt"
    for name, seconds in [("run.log.cmd", 1000), ("post.log.cmd", 1800), ("run.log", 1795), ("post.log", 1812)]:
        stamp(run / name, seconds)
    assert main(spec) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("divider"))
    assert row.split()[2:4] == ["812", "812"]


# ----------------------------------------------------------------------------
# Missing and garbled logs
# ----------------------------------------------------------------------------

def test_missing_log_is_reported(spec, capsys):
    (spec / "divider" / "tt" / "run.log").unlink()
    with pytest.raises(RunTimeError, match="missing run.log"):
        logged_time(spec / "divider" / "tt")
    assert main(spec) == 1
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("divider"))
    assert "no time: missing run.log" in row
    assert " 0 " not in row


def test_folder_without_logs_is_reported(spec):
    empty = spec / "ring" / "tt"
    empty.mkdir(parents=True)
    with pytest.raises(RunTimeError, match="no log"):
        logged_time(empty)
    assert main(spec) == 1


@pytest.mark.parametrize("line", [
    "Total elapsed time (seconds) = 8x2.25",
    "Total elapsed time (seconds) = ",
    "Total elapsed time (sec",
    "Total elapsed time (seconds) = -4.0",
])
def test_garbled_rusage_line_fails(spec, line):
    log = spec / "divider" / "tt" / "run.log"
    log.write_text(log.read_text().replace("Total elapsed time (seconds) = 812.250", line))
    with pytest.raises(RunTimeError, match="run.log:5"):
        logged_time(spec / "divider" / "tt")
    assert main(spec) == 1


def test_garbled_timer_line_fails(spec):
    log = spec / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("kp runs: 13 s", "kp runs: 1e3e s"))
    with pytest.raises(RunTimeError, match="unreadable time '1e3e'"):
        logged_time(spec / "model" / "tt")


def test_binary_log_fails(spec):
    (spec / "mux" / "tt" / "run.log").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(RunTimeError, match="unreadable"):
        logged_time(spec / "mux" / "tt")


def test_empty_spec_folder_fails(tmp_path):
    assert main(tmp_path) == 1

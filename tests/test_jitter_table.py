# ============================================================================
# test_jitter_table.py   README jitter table from made-up estimates
# ============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from benches import jitter_table
from benches.jitter_table import BEGIN, END
from model import noise

ROOT = Path(__file__).resolve().parent.parent

FIGURES = {
    "tt": {"ring": 6.11, "control": 7.22, "proportional": 1.33, "integral": 2.44},
    "ss": {"ring": 5.55, "control": 8.66, "proportional": 1.77, "integral": 3.88},
    "ff": {"ring": 4.99, "control": 9.10, "proportional": 2.21, "integral": 1.12},
}
LABELS = {"ring stages": "ring", "control current": "control",
          "proportional path": "proportional", "integral path": "integral", "total": "total"}
BUDGETS = {"ring": "5", "control": "6", "proportional": "3", "integral": "4", "total": "12"}
BEFORE = "# Title\n\nText before,  with two spaces and a tab\t.\n\n"
AFTER = "\nText after.\n| not | a | table |\nlast line without a newline"


def root_sum(sources):
    return math.sqrt(sum(value ** 2 for value in sources.values()))


def write_run(folder, figures=FIGURES, totals=None):
    for corner, sources in figures.items():
        path = folder / "spec" / "model" / corner / "noise_estimate.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        total = (totals or {}).get(corner, root_sum(sources))
        noise.save({"total_ps": total, "sigma_ps": 3.0, "by_source": dict(sources),
                    "parts_ps": {"dac": 1.0, "sigma_delta": 0.5, "limit_cycle": 0.2},
                    "corner": corner, "spectra": {"offset_hz": [1e3, 1e4]}}, path)
    return folder


def write_readme(folder, block="old table\n"):
    path = folder / "README.md"
    path.write_text(f"{BEFORE}{BEGIN}\n{block}{END}\n{AFTER}")
    return path


def generate(run, readme, name="the test run"):
    jitter_table.main([str(run), str(readme), "--run", name])
    return readme.read_text()


def cells(text):
    """Table rows by source key, each a dict of column name to cell text."""
    block = text.split(BEGIN)[1].split(END)[0]
    rows = [line.strip("|").split("|") for line in block.splitlines() if line.startswith("| ")]
    header = [cell.strip() for cell in rows[0]]
    return {LABELS[row[0].strip()]: dict(zip(header, (cell.strip() for cell in row)))
            for row in rows[1:]}


def estimate_file(run, corner):
    return run / "spec" / "model" / corner / "noise_estimate.json"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "tt", "ss")])
def test_cells_in_their_own_row_and_column(tmp_path, order):
    figures = {corner: FIGURES[source] for corner, source in zip(("tt", "ss", "ff"), order)}
    table = cells(generate(write_run(tmp_path, figures), write_readme(tmp_path)))

    assert list(table) == ["ring", "control", "proportional", "integral", "total"]
    for key, row in table.items():
        assert list(row) == ["Source", "Budget", "tt", "ss", "ff"]
        assert row["Budget"] == BUDGETS[key]
        for corner in ("tt", "ss", "ff"):
            sources = figures[corner]
            expected = root_sum(sources) if key == "total" else sources[key]
            assert row[corner] == f"{expected:.2f}"


def test_total_column_is_total_ps(tmp_path):
    totals = {corner: root_sum(sources) * 1.004 for corner, sources in FIGURES.items()}
    table = cells(generate(write_run(tmp_path, totals=totals), write_readme(tmp_path)))
    for corner, total in totals.items():
        assert table["total"][corner] == f"{total:.2f}"
        assert table["total"][corner] != f"{root_sum(FIGURES[corner]):.2f}"


def test_sentence_names_the_run(tmp_path):
    text = generate(write_run(tmp_path), write_readme(tmp_path), "the CI run on commit abc.")
    block = text.split(BEGIN + "\n")[1]
    assert block.startswith("The table below gives the model bench's estimate by source, "
                            "in ps rms, from the CI run on commit abc.\n\n| Source |")


def test_text_outside_markers_kept(tmp_path):
    readme = write_readme(tmp_path)
    text = generate(write_run(tmp_path), readme)
    assert text.startswith(f"{BEFORE}{BEGIN}\n")
    assert text.endswith(f"\n{END}\n{AFTER}")
    assert "old table" not in text

    # a second run over its own output changes nothing
    assert generate(tmp_path, readme) == text


def test_repository_readme_has_its_markers():
    text = (ROOT / "README.md").read_text()
    block = "new block\n"
    rewritten = jitter_table.rewrite(text, block)
    before, after = text.split(BEGIN + "\n")[0], text.split("\n" + END)[1]
    assert rewritten == f"{before}{BEGIN}\n{block}{END}{after}"


# ----------------------------------------------------------------------------
# Bad estimates
# ----------------------------------------------------------------------------

def fails(run, readme, message):
    original = readme.read_text()
    with pytest.raises(SystemExit, match=message):
        generate(run, readme)
    assert readme.read_text() == original


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_missing_corner_fails(tmp_path, corner):
    run = write_run(tmp_path)
    estimate_file(run, corner).unlink()
    fails(run, write_readme(tmp_path), f"{corner}/noise_estimate.json")


@pytest.mark.parametrize("text", ['{"total_ps": 10.0, "by_sou', "", "[1, 2, 3]"])
def test_garbled_estimate_fails(tmp_path, text):
    run = write_run(tmp_path)
    estimate_file(run, "ss").write_text(text)
    fails(run, write_readme(tmp_path), "ss/noise_estimate.json")


@pytest.mark.parametrize("key", ["total_ps", "by_source", "integral"])
def test_missing_key_fails(tmp_path, key):
    run = write_run(tmp_path)
    path = estimate_file(run, "ff")
    result = json.loads(path.read_text())
    if key == "integral":
        del result["by_source"][key]
    else:
        del result[key]
    path.write_text(json.dumps(result))
    fails(run, write_readme(tmp_path), "no ")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1.0, "6.11", None, True])
def test_bad_source_value_fails(tmp_path, value):
    run = write_run(tmp_path)
    path = estimate_file(run, "tt")
    result = json.loads(path.read_text())
    result["by_source"]["ring"] = value
    path.write_text(json.dumps(result))
    fails(run, write_readme(tmp_path), "ring")


@pytest.mark.parametrize("scale", [1.01, 0.99, 2.0, 0.0])
def test_total_against_its_sources_fails(tmp_path, scale):
    totals = {"ss": root_sum(FIGURES["ss"]) * scale}
    fails(write_run(tmp_path, totals=totals), write_readme(tmp_path), "root sum of squares")


def test_empty_run_name_fails(tmp_path):
    readme = write_readme(tmp_path)
    with pytest.raises(SystemExit, match="naming the run"):
        generate(write_run(tmp_path), readme, " . ")


# ----------------------------------------------------------------------------
# Markers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{BEGIN}\nold\n",
    f"old\n{END}\n",
    f"{BEGIN}\nold\n{END}\n{BEGIN}\nold\n{END}\n",
    f"{BEGIN}\n{BEGIN}\nold\n{END}\n",
    f"{END}\nold\n{BEGIN}\n",
])
def test_markers_missing_doubled_or_reversed_fail(tmp_path, text):
    readme = tmp_path / "README.md"
    readme.write_text(text)
    fails(write_run(tmp_path), readme, "marker|exactly once")


def test_command_line_failure_exits_non_zero(tmp_path):
    run = write_run(tmp_path)
    estimate_file(run, "ff").unlink()
    readme = write_readme(tmp_path)
    finished = subprocess.run([sys.executable, str(ROOT / "benches" / "jitter_table.py"),
                               str(run), str(readme), "--run", "the test run"],
                              capture_output=True, text=True)
    assert finished.returncode != 0
    assert "jitter_table:" in finished.stderr

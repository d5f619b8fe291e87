# ============================================================================
# test_datasheet.py   datasheet generator on a small sign-off run
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"

sys.path.insert(0, str(ROOT / "doc"))

import make_datasheet  # noqa: E402
from make_datasheet import BEGIN, END  # noqa: E402


def copy_case(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    shutil.copytree(CASE / "ring", tmp_path / "ring")
    return tmp_path


def arguments(folder, output, **changes):
    options = {"--run": "the test run",
               "--config": str(CASE / "case.toml"),
               "--ring": str(folder / "ring"),
               "--ring-config": str(CASE / "ring.toml"),
               "--pending": str(CASE / "pending"),
               "--netlists": str(CASE / "netlist"),
               "--top": str(CASE / "spice" / "top.spice"),
               "--liberty": str(CASE / "cells.lib")} | changes
    words = [str(folder / "run"), str(output)]
    for key, value in options.items():
        if value is not None:
            words += [key, value]
    return words


def generate(folder, **changes):
    output = folder / "datasheet.rst"
    make_datasheet.main(arguments(folder, output, **changes))
    return output.read_text()


def table(text, title):
    """Rows of the simple table that follows the sentence holding title, as lists of cells."""
    lines = text[text.index(title):].splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("="))
    border = lines[start]
    spans = [(match.start(), match.end()) for match in re.finditer(r"=+", border)]
    rows = []
    for line in lines[start + 3:]:
        if line == border:
            break
        cells = [line[begin:end if index < len(spans) - 1 else None].strip()
                 for index, (begin, end) in enumerate(spans)]
        if cells[0]:
            rows.append(cells)
        else:
            rows[-1][-1] += " " + cells[-1]
    return rows


def results(text):
    return {row[0]: dict(zip(make_datasheet.HEADER, row)) for row in table(text, "gives every row")}


def fails(folder, message, **changes):
    output = folder / "datasheet.rst"
    with pytest.raises(SystemExit, match=message):
        make_datasheet.main(arguments(folder, output, **changes))
    assert not output.exists()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_figures_and_margins(tmp_path):
    rows = results(generate(copy_case(tmp_path)))

    assert rows["range_bottom"]["Figure"] == "312.4 MHz"
    assert rows["range_bottom"]["Margin"] == "+187.6"
    assert rows["range_bottom"]["Corner"] == "ss"
    assert rows["range_top"]["Figure"] == "1,040 MHz"
    assert rows["range_top"]["Margin"] == "+240.1"
    assert rows["bandwidth"]["Figure"] == "3.31 MHz"
    assert rows["bandwidth"]["Margin"] == "+0.19"
    assert rows["bandwidth"]["Corner"] == "ff"
    assert rows["peaking"]["Margin"] == "-0.12"
    assert rows["peaking"]["Status"] == "missed"
    assert rows["jitter_crossings"]["Corner"] == "ff, 125 °C, 1.71 V"
    assert rows["power_analog"]["Limit"] == "≤ 14 mW"
    assert rows["range_top"]["Limit"] == "≥ 800 MHz"
    assert rows["bandwidth"]["Limit"] == "1 to 3.5 MHz"


def test_min_and_max_margins_take_their_own_worst(tmp_path):
    folder = copy_case(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    rows = results(generate(folder))

    # a max row's worst is its largest value, a min row's its smallest
    assert (rows["range_bottom"]["Figure"], rows["range_bottom"]["Margin"]) == ("312.4 MHz", "+187.6")
    assert (rows["range_top"]["Figure"], rows["range_top"]["Margin"]) == ("1,040 MHz", "+240.1")
    assert (rows["bandwidth"]["Figure"], rows["bandwidth"]["Corner"]) == ("3.31 MHz", "ff")


def test_kind_and_run(tmp_path):
    rows = results(generate(copy_case(tmp_path)))
    assert rows["range_top"]["Kind"] == "schematic, extracted ring"
    assert rows["bandwidth"]["Kind"] == "model"
    assert rows["drawn_top"]["Kind"] == "extracted"
    assert rows["power_analog"]["Bench and run"] == "loop, transistor and open-loop runs"
    assert rows["drawn_top"]["Bench and run"] == "ring, drawn ring's run"
    assert rows["drawn_top"]["Figure"] == "863.5 MHz"
    assert rows["drawn_top"]["Corner"] == "ss, -40 °C"


def test_kind_follows_the_decks_includes():
    config = make_datasheet.load_config(ROOT / "signoff" / "enkfab.toml")
    rows = {row.name: row for row in make_datasheet.config_rows(config, "enkfab")}
    assert make_datasheet.bench_cells(config, "divider") == ["div23_static", "div23_tspc"]
    assert make_datasheet.kind_of(rows["ratio_range"], config, "schematic") == "schematic"
    assert make_datasheet.kind_of(rows["range_top"], config, "schematic") == "schematic, extracted ring"
    assert make_datasheet.kind_of(rows["range_top"], config, "") == "schematic, extracted ring"
    assert make_datasheet.kind_of(rows["jitter"], config, "schematic") == "model"
    assert make_datasheet.LOOP_RUNS[rows["lock"].quantity] == ("settling run", "schematic, fitted ring and divider")


def test_row_without_figure_is_no_pass(tmp_path):
    text = generate(copy_case(tmp_path))
    rows = results(text)
    assert rows["mux_glitch"]["Figure"] == "no figure"
    assert rows["mux_glitch"]["Margin"] == ""
    assert rows["mux_glitch"]["Status"] == "no figure"
    unmet = {row[0]: row[1:] for row in table(text, "rows that are not met")}
    assert unmet["mux_glitch"] == ["no figure", "there is no [[bench]] named mux yet"]


def test_pending_rows_carry_their_reason(tmp_path):
    text = generate(copy_case(tmp_path))
    rows = results(text)
    assert rows["jitter_crossings"]["Status"] == "pending"
    assert rows["spur"]["Status"] == "pending"
    assert rows["power_logic"]["Status"] == "pending"
    assert rows["peaking"]["Status"] == "missed"
    assert rows["jitter_stretch"]["Status"] == "stretch, missed"
    unmet = {row[0]: row[1:] for row in table(text, "rows that are not met")}
    assert unmet["jitter_crossings"] == ["pending", "13.72 ps at ff 125 C against 12, from the pump current's "
                                                    "temperature slope"]
    assert unmet["spur"] == ["pending", "the spur bench with mismatch samples is not built yet"]
    assert unmet["peaking"] == ["missed", "1.62 dB (at most 1.5) at ff; 3 values from 1.18 to 1.62, 1 outside"]
    assert unmet["jitter_stretch"][0] == "stretch, missed"
    assert unmet["jitter_stretch"][1].startswith("missed: 10.67 ps (at most 9) at ff")
    assert "range_top" not in unmet
    items = dict(table(text, "every open item"))
    assert items["enkfab:spec:jitter_crossings"] == \
        "13.72 ps at ff 125 C against 12, from the pump current's temperature slope"
    assert items["datasheet"] == "the area of the logic is not measured yet"


def test_power_and_area(tmp_path):
    text = generate(copy_case(tmp_path))
    power = {row[0]: row[1] for row in table(text, "supply power at tt")}
    assert power == {"analog core": "2.99", "output buffer": "3.75", "analog, total": "6.74",
                     "logic": "not measured", "total": "not measured"}

    # ring drawn at 100 um2 over 5 um2 of device, so others scale by 20
    area = {row[0]: (row[1], row[2]) for row in table(text, "area of each block")}
    assert area["ring"] == ("100", "drawn, ring.area_um2 of the drawn ring's sign-off run")
    assert area["bias"] == ("520", "estimated")
    assert area["divider"] == ("12", "estimated")
    assert area["logic"][0] == "not measured"
    assert area["total"][0] == "632"
    assert "scaled by 20.00" in text


def test_logic_figures_from_the_flow(tmp_path):
    folder = copy_case(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "power_logic,tt,0.85,mW,configured\n")
    report = json.loads((folder / "run" / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "power_logic":
            item.update(status="pass", text="0.85 mW (at most 14) at tt")
            del item["pending"]
    (folder / "run" / "report.json").write_text(json.dumps(report))
    flow = folder / "run" / "spec" / "flow" / "tt"
    flow.mkdir(parents=True)
    (flow / "command.log").write_text("logic_power_mw = 0.85\nlogic_area_um2 = 25000.4\n")

    text = generate(folder)
    power = {row[0]: row[1] for row in table(text, "supply power at tt")}
    assert (power["logic"], power["total"]) == ("0.85", "7.59")
    area = {row[0]: row[1] for row in table(text, "area of each block")}
    assert (area["logic"], area["total"]) == ("25,000", "25,632")


def write_gds(path):
    """A 10 by 20 um ring cell, written by KLayout's Python module."""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    subprocess.run([python, "-c", "import sys, klayout.db as db\n"
                    "layout = db.Layout(); layout.dbu = 0.001\n"
                    "top = layout.create_cell('ring')\n"
                    "top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 20))\n"
                    "layout.write(sys.argv[1])\n", str(path)], check=True)
    return path


def test_ring_area_from_the_layout(tmp_path):
    folder = copy_case(tmp_path)
    report = json.loads((folder / "ring" / "report.json").read_text())
    del report["figures"]["ring.area_um2"]
    (folder / "ring" / "report.json").write_text(json.dumps(report))
    fails(folder, "no layout", **{"--gds": str(folder / "missing.gds")})
    text = generate(folder, **{"--gds": str(write_gds(folder / "ring.gds"))})
    area = {row[0]: (row[1], row[2]) for row in table(text, "area of each block")}
    assert area["ring"][0] == "200"
    assert area["ring"][1].startswith("drawn, bounding box of")
    assert "scaled by 40.00" in text


def test_missing_ring_run_leaves_its_rows_without_figure(tmp_path):
    folder = copy_case(tmp_path)
    shutil.rmtree(folder / "ring")
    fails(folder, "ring/spec/values.csv")

    # without --ring the sibling folder is looked for, and its absence is printed
    (folder / "run").rename(folder / "enkfab")
    output = folder / "datasheet.rst"
    words = arguments(folder, output, **{"--ring": None, "--gds": str(write_gds(folder / "ring.gds"))})
    words[0] = str(folder / "enkfab")
    make_datasheet.main(words)
    text = output.read_text()
    rows = results(text)
    assert (rows["drawn_top"]["Figure"], rows["drawn_top"]["Status"]) == ("no figure", "no figure")
    unmet = {row[0]: row[1:] for row in table(text, "rows that are not met")}
    assert unmet["drawn_top"][1].startswith("no sign-off run of the drawn ring in")


def test_power_parts_must_add_up(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "run" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(log.read_text().replace("outbuf_power_mw = 3.75", "outbuf_power_mw = 1.75"))
    fails(folder, "do not add up")


def test_generated_line_names_the_run(tmp_path):
    text = generate(copy_case(tmp_path), **{"--run": "the CI run on commit abc."})
    assert ".. generated by doc/make_datasheet.py from" in text.splitlines()[3]
    assert "(the CI run on commit abc); do not edit" in text.splitlines()[3]
    assert "copied by doc/make_datasheet.py from the CI run on commit abc (" in text
    assert "{{" not in text


# ----------------------------------------------------------------------------
# README table
# ----------------------------------------------------------------------------

def markdown_rows(text, title="gives every row"):
    """Rows of the README table that follows the sentence holding title."""
    block = text.split(BEGIN)[1].split(END)[0]
    block = block[block.index(title):]
    lines = []
    for line in block.splitlines()[1:]:
        if line.startswith("|"):
            lines.append(line)
        elif lines:
            break
    return [[cell.strip() for cell in line.strip().strip("|").split(" | ")] for line in lines[2:]]


def test_readme_table_matches_datasheet(tmp_path):
    folder = copy_case(tmp_path)
    readme = folder / "README.md"
    readme.write_text(f"# Title\n\nBefore.\n\n{BEGIN}\nold table\n{END}\n\nAfter.\n")
    text = generate(folder, **{"--readme": str(readme)})
    rewritten = readme.read_text()

    assert rewritten.startswith(f"# Title\n\nBefore.\n\n{BEGIN}\n")
    assert rewritten.endswith(f"{END}\n\nAfter.\n")
    assert "old table" not in rewritten
    assert markdown_rows(rewritten) == table(text, "gives every row")

    # a second run over its own output changes nothing
    generate(folder, **{"--readme": str(readme)})
    assert readme.read_text() == rewritten


def test_crossing_points_each_in_its_column(tmp_path):
    folder = copy_case(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines() if "ss temp=-40 vdd=1.71" not in line]
    values.write_text("\n".join(lines) + "\n")
    readme = folder / "README.md"
    readme.write_text(f"{BEGIN}\n{END}\n")
    text = generate(folder, **{"--readme": str(readme)})

    rows = {row[0]: row[1:] for row in table(text, "at each of them")}
    assert rows["jitter_crossings"] == ["10.2", "11.1", "no figure", "10.4", "10.9", "13.72 (unmet)"]
    header = text[text.index("at each of them"):].splitlines()[3]
    assert header.split()[1:4] == ["tt,", "-40", "°C,"]
    assert markdown_rows(readme.read_text(), "at each of them") == table(text, "at each of them")

    # the drawn ring's points follow its own corners, temperature alone
    second = text.index("at each of them", text.index("at each of them") + 1)
    ring = {row[0]: row[1:] for row in table(text[second:], "at each of them")}
    assert ring["drawn_top"] == ["1,097", "1,266", "863.5", "1,041", "1,404", "1,532"]


@pytest.mark.parametrize("order", [(10.2, 11.9), (11.9, 10.2)])
def test_crossing_point_takes_its_worst_value(tmp_path, order):
    folder = copy_case(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines() if not line.startswith("jitter_crossings,tt temp=-40")]
    lines += [f"jitter_crossings,tt temp=-40 vdd=1.71,{value},ps,configured" for value in order]
    values.write_text("\n".join(lines) + "\n")
    text = generate(folder)
    rows = {row[0]: row[1:] for row in table(text, "at each of them")}
    assert rows["jitter_crossings"][0] == "11.9"


def test_snippet_carries_the_markers(tmp_path):
    folder = copy_case(tmp_path)
    snippet = folder / "readme.snippet"
    text = generate(folder, **{"--snippet": str(snippet)})
    written = snippet.read_text()
    assert written.startswith(BEGIN + "\n") and written.endswith(END + "\n")
    assert markdown_rows(written) == table(text, "gives every row")


@pytest.mark.parametrize("readme", ["no markers\n", f"{BEGIN}\nold\n", f"{END}\nold\n{BEGIN}\n",
                                    f"{BEGIN}\n{BEGIN}\nold\n{END}\n"])
def test_readme_markers_missing_or_reversed_fail(tmp_path, readme):
    folder = copy_case(tmp_path)
    path = folder / "README.md"
    path.write_text(readme)
    fails(folder, "exactly once|marker", **{"--readme": str(path)})
    assert path.read_text() == readme


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["values.csv", "report.json"])
def test_missing_run_file_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / "run" / ("spec/" if name == "values.csv" else "") / name).unlink()
    fails(folder, name)


@pytest.mark.parametrize("change, message", [
    (("row,where,value,unit,netlist", "row,value,where,unit,netlist"), "header"),
    (("range_top,ss,1040.1,", "range_top,ss,1040.1x,"), "not a number"),
    (("range_top,ss,1040.1,", "range_top,ss,nan,"), "not finite"),
    (("range_top,ss,1040.1,MHz", "range_top,ss,1040.1,GHz"), "GHz"),
    (("range_top,ss,", "range_topp,ss,"), "not in the configuration"),
    (("peaking,ff,1.62,dB,configured", "peaking,ff,1.62,dB"), "fields"),
])
def test_garbled_values_fail(tmp_path, change, message):
    folder = copy_case(tmp_path)
    values = folder / "run" / "spec" / "values.csv"
    text = values.read_text()
    assert change[0] in text
    values.write_text(text.replace(change[0], change[1], 1))
    fails(folder, message)


@pytest.mark.parametrize("edit, message", [
    (lambda report: "{\"name\": \"enk", "report.json"),
    (lambda report: [], "no checks"),
    (lambda report: report | {"name": "other"}, "the run is of 'other'"),
    (lambda report: report | {"checks": {"lock": report["checks"]["lock"]}}, "no spec check"),
    (lambda report: {key: value for key, value in report.items() if key != "verdict"}, "no verdict"),
])
def test_garbled_report_fails(tmp_path, edit, message):
    folder = copy_case(tmp_path)
    path = folder / "run" / "report.json"
    edited = edit(json.loads(path.read_text()))
    path.write_text(edited if isinstance(edited, str) else json.dumps(edited))
    fails(folder, message)


def test_report_and_values_disagreeing_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "run" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "peaking":
            item["status"] = "pass"
    path.write_text(json.dumps(report))
    fails(folder, "peaking is pass")


def test_row_missing_from_report_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "run" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "mux_glitch"]
    path.write_text(json.dumps(report))
    fails(folder, "no item for the row mux_glitch")


def test_empty_run_name_fails(tmp_path):
    fails(copy_case(tmp_path), "naming the run", **{"--run": " . "})


def test_missing_netlist_fails(tmp_path):
    folder = copy_case(tmp_path)
    shutil.copytree(CASE / "netlist", folder / "netlist")
    (folder / "netlist" / "bias.spice").unlink()
    fails(folder, "no netlist for bias", **{"--netlists": str(folder / "netlist")})


def test_command_line_failure_exits_non_zero(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "run" / "spec" / "values.csv").unlink()
    finished = subprocess.run([sys.executable, str(ROOT / "doc" / "make_datasheet.py"),
                               *arguments(folder, folder / "datasheet.rst")], capture_output=True, text=True)
    assert finished.returncode != 0
    assert "make_datasheet:" in finished.stderr


# ----------------------------------------------------------------------------
# Fixed text
# ----------------------------------------------------------------------------

def test_register_map_follows_the_rtl():
    rtl = (ROOT / "rtl" / "enkfab_regs.sv").read_text()
    addresses = {name: int(value) for name, value in re.findall(r"ADDR_(\w+)\s*=\s*3'd(\d+)", rtl)}
    resets = {name: int(value) for name, value in re.findall(r"(\w+)_RESET\s*=\s*\d+'d(\d+)", rtl)}
    template = (ROOT / "doc" / "datasheet_template.rst").read_text()
    rows = {row[1]: row for row in table(template, "The registers are listed")}

    assert {name: int(row[0]) for name, row in rows.items()} == addresses
    assert int(rows["RATIO"][3], 16) == resets["RATIO"]
    assert int(rows["STEP"][3], 16) == resets["STEP"]
    for low, high, value in (("PRESET_LO", "PRESET_HI", resets["PRESET"]), ("CODE_LO", "CODE_HI", resets["PRESET"])):
        assert int(rows[low][3], 16) + 256 * int(rows[high][3], 16) == value

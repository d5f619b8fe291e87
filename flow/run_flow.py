#!/usr/bin/env python3
# ============================================================================
# run_flow.py   routed logic: violations, slack, area and power
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
PDK_ROOT  = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
HD        = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CONFIG    = ROOT / "flow" / "config.mk"
SDC       = ROOT / "flow" / "constraint.sdc"
DESIGN    = "enkfab_logic"
CORNERS   = (("slow", "ss_100C_1v60"), ("fast", "ff_n40C_1v95"))
TYPICAL   = "tt_025C_1v80"
DERATE    = {"early": 0.95, "late": 1.05}
CASE      = "cold_start_16"
PLANT     = ROOT / "tests" / "cases" / "plant_tt.json"
MIN_TRACK_US = 2.0      # lock (hence tracking) held at least this long at the end of the case
# The functional models' flops and latches switch 100 fs after their clock or
# reset (gates and the clock tree take no time), so that no depth of the tree
# can race them, while the reset reaches the outputs before the bench's first
# reference edge, 1 ps after it. The models are copied with their precision at
# 1 fs instead of 1 ps for that.
GATE_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#0.0001"}
MODEL_TIMESCALE = ("`timescale 1ns / 1ps", "`timescale 1ns / 1fs")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} (no constrained path?)")
    return value


def worst_slack(text, kind):
    """Slack of 'worst slack max|min X' (OpenSTA's report_worst_slack), one line only."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {kind}' lines, one expected")
    return _number(found[0], f"worst slack {kind}")


def worst_of(by_corner):
    """(corner, slack) of the least slack; every corner must have one."""
    if not by_corner:
        raise FlowError("no corner slack")
    missing = [corner for corner, slack in by_corner.items() if slack is None]
    if missing:
        raise FlowError(f"no slack at {', '.join(missing)}")
    return min(by_corner.items(), key=lambda item: item[1])


def constraint_issues(text):
    """Lines that check_setup -verbose printed between this bench's markers
    (unclocked registers, unconstrained endpoints, loops and the like)."""
    found = re.findall(r"^check_setup \{\n(.*?)^\}$", text, re.M | re.S)
    if len(found) != 1:
        raise FlowError(f"{len(found)} check_setup sections, one expected")
    return [line for line in found[0].splitlines() if line.strip()]


def total_power_mw(text):
    """Total power in mW from report_power's 'Total' row (watts, fourth column)."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M):
        raise FlowError("report_power has no header row")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", text, re.M)
    if len(rows) != 1:
        raise FlowError(f"{len(rows)} 'Total' rows in report_power, one expected")
    return _number(rows[0][3], "total power") * 1e3


def annotation(text, least=0.95):
    """(pins from the VCD, pins without activity) of report_activity_annotation; most pins must come from the VCD."""
    vcd = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    left = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(vcd) != 1 or len(left) != 1:
        raise FlowError("report_activity_annotation has no single 'vcd' and 'unannotated' row")
    vcd, left = int(vcd[0]), int(left[0])
    if vcd == 0 or vcd < least * (vcd + left):
        raise FlowError(f"the VCD gave activity to {vcd} pins of {vcd + left}")
    return vcd, left


def drc_count(log_text, report_text=None):
    """Violations left by the detailed router: its last count, and the DRC report's entries.

    The report (5_route_drc.rpt) lists the last iteration's violations; where it
    is given, the two must agree.
    """
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed-route log has no 'Number of violations' line")
    last = int(counts[-1])
    if report_text is not None:
        listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
        if listed != last:
            raise FlowError(f"the router's last count is {last} but its DRC report lists {listed}")
    return last


def antenna_count(text):
    """Nets and pins that break the antenna rule, from check_antennas (ANT-0002, ANT-0001)."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"check_antennas printed {len(nets)} net and {len(pins)} pin counts, one each expected")
    return int(nets[0]), int(pins[0])


def design_area(text):
    """(area in um2, utilization in %) from report_design_area."""
    found = re.findall(rf"^Design area ({NUMBER}) um?\^2 ({NUMBER})% utilization", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'Design area' lines, one expected")
    return _number(found[0][0], "design area"), _number(found[0][1], "utilization")


def figure(text, name):
    """One 'name = number' line printed by this bench's own Tcl."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} '{name} =' lines, one expected")
    return _number(found[0], name)


def netlist_cells(text):
    """Cell instances of a flat gate netlist (kit cells only)."""
    if not re.search(rf"^\s*module\s+{DESIGN}\b", text, re.M):
        raise FlowError(f"the netlist has no module {DESIGN}")
    return len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", text, re.M))


def vcd_lock_window(path, signal="lock"):
    """(end time, last rise of the signal, level at the end) in seconds, from a VCD of the top."""
    scale = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    unit, code, now, level, rise = None, None, 0, None, None
    with open(path) as handle:
        header = []
        for line in handle:
            header.append(line)
            if line.startswith("$enddefinitions"):
                break
        text = "".join(header)
        match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
        if not match:
            raise FlowError(f"{path}: no timescale")
        unit = int(match.group(1)) * scale[match.group(2)]
        match = re.search(rf"\$var\s+\w+\s+1\s+(\S+)\s+{signal}\s+\$end", text)
        if not match:
            raise FlowError(f"{path}: no one-bit {signal}")
        code = match.group(1)
        for line in handle:
            if line.startswith("#"):
                now = int(line[1:])
            elif line[1:].rstrip("\n") == code and line[0] in "01xz":
                new = line[0]
                if new == "1" and level != "1":
                    rise = now
                level = new
    if level is None:
        raise FlowError(f"{path}: {signal} never given a value")
    return now * unit, None if rise is None else rise * unit, level


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def openroad(script, log, background=False):
    """Run an OpenROAD script; returns the process, or the log text once it ends."""
    script = Path(script)
    handle = open(log, "w")
    process = subprocess.Popen(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                               cwd=script.parent, stdout=handle, stderr=subprocess.STDOUT)
    process.log, process.handle = Path(log), handle
    return process if background else finish(process)


def finish(process):
    code = process.wait()
    process.handle.close()
    text = process.log.read_text(errors="replace")
    if code != 0 or re.search(r"^\[ERROR ", text, re.M) or "Error:" in text:
        tail = "\n".join(text.splitlines()[-8:])
        raise FlowError(f"openroad failed (exit {code}), see {process.log}:\n{tail}")
    return text


def session(odb, lib, spef=None):
    """Tcl that loads the routed block with one Liberty, the SDC and its parasitics."""
    lines = [f"read_db {odb}"]
    if lib is not None:
        lines += [f"read_liberty {lib}", f"read_sdc {SDC}", "set_propagated_clock [all_clocks]",
                  f"set_timing_derate -early {DERATE['early']}", f"set_timing_derate -late {DERATE['late']}"]
    if spef is not None:
        lines.append(f"read_spef {spef}")
    return "\n".join(lines) + "\n"


def liberty(corner):
    path = HD / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise FlowError(f"no Liberty {path}")
    return path


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def run_flow(work, out, cores):
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowError("openroad or yosys not found")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {FLOW_HOME}")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"FLOW_HOME={FLOW_HOME}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
               f"TMPDIR={tempfile.gettempdir()}", "finish"]
    log = out / "flow.log"
    with open(log, "w") as handle:
        code = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-12:])
        raise FlowError(f"the flow failed (exit {code}), see {log}:\n{tail}")


def start_sta(results, out):
    """One OpenROAD session a corner, each with only that corner's Liberty."""
    processes = {}
    for name, corner in CORNERS:
        script = out / f"sta_{name}.tcl"
        script.write_text(session(results / "6_final.odb", liberty(corner), results / "6_final.spef")
                          + "puts \"check_setup \\{\"\ncheck_setup -verbose\nputs \"\\}\"\n"
                          + f"report_checks -path_delay max -group_path_count 5 -digits 3 > sta_{name}_setup.rpt\n"
                          + f"report_checks -path_delay min -group_path_count 5 -digits 3 > sta_{name}_hold.rpt\n"
                          + "report_worst_slack -max -digits 4\n"
                          + "report_worst_slack -min -digits 4\n"
                          + "report_tns -digits 4\n")
        processes[name] = openroad(script, out / f"sta_{name}.log", background=True)
    return processes


def start_checks(results, out):
    script = out / "checks.tcl"
    script.write_text(session(results / "6_final.odb", None) + """\
check_antennas -report_file antenna.rpt
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [lsearch {POWER GROUND} [$net getSigType]] >= 0} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] == "NULL"} { incr unrouted; puts "unrouted: [$net getName]" }
}
puts "unrouted_nets = $unrouted"
report_design_area
""")
    return openroad(script, out / "checks.log", background=True)


def gate_case(results, out):
    """cold_start_16 on the routed netlist; returns (the VCD, its record)."""
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import runner

    gates = out / "gates"
    vcd = gates / f"{CASE}.vcd"
    gates.mkdir(parents=True, exist_ok=True)
    models = []
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        path = HD / "verilog" / name
        if not path.is_file():
            raise FlowError(f"no cell model {path}")
        text = path.read_text()
        if MODEL_TIMESCALE[0] not in text:
            raise FlowError(f"{path} has no '{MODEL_TIMESCALE[0]}'")
        models.append(gates / name)
        models[-1].write_text(text.replace(*MODEL_TIMESCALE))
    vcd.unlink(missing_ok=True)
    try:
        records = runner.run("logic_cases", gates, PLANT, tests=[CASE], sources=models + [results / "6_final.v"],
                             defines=GATE_DEFINES, vcd=vcd)
    except runner.RunnerError as error:
        raise FlowError(f"gate-level {CASE}: {error}") from error
    if len(records) != 1 or records[0]["case"] != CASE:
        raise FlowError(f"gate-level {CASE}: {len(records)} records: "
                        + "; ".join(f"{r['case']}: {r['figure']}" for r in records))
    record = records[0]
    print(f"gate-level {CASE}: {'PASS' if record['passed'] else 'FAIL'}  {record['figure']}")
    if not record["passed"]:
        raise FlowError(f"gate-level {CASE} failed: {record['figure']}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError(f"gate-level {CASE} wrote no VCD at {vcd}")
    return vcd, record


def power(results, out, vcd):
    script = out / "power.tcl"
    script.write_text(session(results / "6_final.odb", liberty(TYPICAL), results / "6_final.spef")
                      + f"read_vcd -scope {DESIGN} {vcd}\n"
                      + "report_activity_annotation\n"
                      + "report_power -digits 6\n")
    return openroad(script, out / "power.log")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="skip the flow and judge the routed block already in the work folder")
    args = parser.parse_args(argv)

    started = time.monotonic()
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "work"
    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    cores = int(os.environ.get("NUM_CORES") or 4)
    figures, errors = {}, []

    def step(name, action):
        try:
            return action()
        except (FlowError, OSError) as error:
            errors.append(f"{name}: {error}")
            return None

    if not args.reuse:
        flow_started = time.monotonic()
        step("flow", lambda: run_flow(work, out, cores))
        figures["flow_wall_s"] = round(time.monotonic() - flow_started)
    needed = [results / name for name in ("6_final.odb", "6_final.spef", "6_final.v")]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing and not errors:
        errors.append(f"flow: no {', '.join(missing)}")

    if not missing:
        sta = step("sta", lambda: start_sta(results, out)) or {}
        checks = step("checks", lambda: start_checks(results, out))
        gate = step("gate-level simulation", lambda: gate_case(results, out))

        slacks = {"setup": {}, "hold": {}}
        for name, process in sta.items():
            text = step(f"sta {name}", lambda: finish(process))
            issues = step(f"sta {name} check_setup", lambda: constraint_issues(text)) if text else None
            if issues is not None:
                figures[f"check_setup_{name}"] = len(issues)
                if issues:
                    errors.append(f"sta {name}: check_setup: " + " | ".join(issues[:5]))
            for kind, key in (("max", "setup"), ("min", "hold")):
                slack = step(f"sta {name} {key}", lambda: worst_slack(text, kind)) if text else None
                slacks[key][name] = slack
                if slack is not None:
                    figures[f"{key}_slack_{name}_ns"] = slack
        for key in ("setup", "hold"):
            worst = step(f"{key} slack", lambda: worst_of(slacks[key]))
            if worst is not None:
                figures[f"{key}_slack_ns"] = worst[1]

        text = step("checks", lambda: finish(checks)) if checks else None
        drc_report = reports / "5_route_drc.rpt"
        drc = step("drc", lambda: drc_count((logs / "5_2_route.log").read_text(errors="replace"),
                                            drc_report.read_text() if drc_report.is_file() else None))
        antenna = step("antenna", lambda: antenna_count(text)) if text else None
        unrouted = step("unrouted", lambda: int(figure(text, "unrouted_nets"))) if text else None
        area = step("area", lambda: design_area(text)) if text else None
        cells = step("cells", lambda: netlist_cells((results / "6_final.v").read_text()))
        if drc is not None:
            figures["drc_violations"] = drc
        if antenna is not None:
            figures["antenna_nets"], figures["antenna_pins"] = antenna
        if unrouted is not None:
            figures["unrouted_nets"] = unrouted
        if None not in (drc, antenna, unrouted):
            figures["violations"] = drc + antenna[0] + unrouted
        if area is not None:
            figures["logic_area_um2"], figures["utilization_pct"] = area
        if cells is not None:
            figures["cells"] = cells

        if gate is not None:
            vcd, record = gate
            figures["gate_lock_us"] = record["values"].get("lock_us", math.nan)
            window = step("vcd", lambda: vcd_lock_window(vcd))
            if window is not None:
                end, rise, level = window
                if level != "1" or rise is None:
                    errors.append("vcd: lock is not high at the end of the gate-level case")
                else:
                    figures["gate_run_us"] = end * 1e6
                    figures["gate_tracking_us"] = (end - rise) * 1e6
                    if (end - rise) * 1e6 < MIN_TRACK_US:
                        errors.append(f"vcd: only {(end - rise) * 1e6:.2f} us of lock (tracking) recorded")
            text = step("power", lambda: power(results, out, vcd))
            pins = step("power annotation", lambda: annotation(text)) if text else None
            mw = step("power", lambda: total_power_mw(text)) if text and pins else None
            if pins is not None:
                figures["power_vcd_pins"], figures["power_unannotated_pins"] = pins
            if mw is not None:
                figures["logic_power_mw"] = mw

    figures["script_wall_s"] = round(time.monotonic() - started)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for error in errors:
        print(f"run_flow: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

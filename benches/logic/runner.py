# ============================================================================
# runner.py   build and run the cocotb benches under Icarus
# ============================================================================

import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
BENCH_DIR = Path(__file__).resolve().parent
TOP       = "enkfab_logic"


class RunnerError(RuntimeError):
    pass


def rtl_sources(root=ROOT):
    sources = sorted(p for p in (root / "rtl").glob("*.sv") if p.name != "enkfab_cosim.sv")
    if not sources:
        raise RunnerError(f"no RTL sources under {root / 'rtl'}")
    return sources


def vcd_dumper(build_dir, vcd):
    """A second root module that dumps the top and its instances (two levels,
    the cells' pins in a gate netlist) to a VCD."""
    path = Path(build_dir) / "enkfab_vcd_dump.v"
    path.write_text("module enkfab_vcd_dump;\n"
                    f"  initial begin\n    $dumpfile(\"{Path(vcd).resolve()}\");\n"
                    f"    $dumpvars(2, {TOP});\n  end\nendmodule\n")
    return path


def build(build_dir, sources=None, defines=None, vcd=None):
    """Build the top under Icarus: the RTL, or other sources (a gate netlist
    with its cell models) with their defines; vcd names a dump of the top."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunnerError(f"{tool} not found")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    log = Path(build_dir) / "build.log"
    Path(build_dir).mkdir(parents=True, exist_ok=True)
    sources = list(sources) if sources is not None else rtl_sources()
    build_args = ["-g2012"]
    if vcd is not None:
        sources.append(vcd_dumper(build_dir, vcd))
        build_args += ["-s", "enkfab_vcd_dump"]
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1fs"), build_args=build_args, defines=defines or {},
                     log_file=log)
    except Exception as error:
        raise RunnerError(f"Icarus build failed, see {log}: {error}") from error
    return runner


def run(module, build_dir, case, tests=None, extra=None, sources=None, defines=None, vcd=None):
    """Run the cocotb tests of a module and return their result records in order.

    A test that ends without a record, or a record whose test failed in
    cocotb, comes back as a failed record, so nothing is lost silently.
    sources, defines and vcd go to build (the flow bench's gate-level run).
    """
    build_dir = Path(build_dir).resolve()
    runner = build(build_dir, sources, defines, vcd)
    if vcd is not None:
        _dump_vcd(runner)
    results = build_dir / f"{module}.results.jsonl"
    results.unlink(missing_ok=True)
    xml = build_dir / f"{module}.results.xml"
    xml.unlink(missing_ok=True)
    env = {
        "PLANT_CASE":    str(Path(case).resolve()),
        "PLANT_RESULTS": str(results),
        "PYTHONPATH":    os.pathsep.join([str(BENCH_DIR), str(ROOT), os.environ.get("PYTHONPATH", "")]),
        **(extra or {}),
    }
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                    testcase=tests, extra_env=env, results_xml=str(xml), timescale=("1ps", "1fs"),
                    log_file=build_dir / f"{module}.log")
    except Exception as error:
        raise RunnerError(f"cocotb run of {module} failed, see {build_dir / (module + '.log')}: {error}") from error

    records = []
    if results.is_file():
        records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return _merge(records, xml, module)


def _dump_vcd(runner):
    """cocotb runs vvp with -none unless it records its own FST; ask for VCD instead."""
    command = runner._test_command

    def with_vcd():
        commands = command()
        if not any("-none" in line for line in commands):
            raise RunnerError("cocotb's vvp command has no -none to turn into -vcd")
        return [["-vcd" if arg == "-none" else arg for arg in line] for line in commands]

    runner._test_command = with_vcd


def _merge(records, xml, module):
    if not xml.is_file():
        raise RunnerError(f"cocotb wrote no results for {module}")
    by_case = {}
    for record in records:
        by_case.setdefault(record["test"], []).append(record)
    merged = []
    for testcase in ElementTree.parse(xml).getroot().iter("testcase"):
        name = testcase.get("name")
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        own = by_case.pop(name, [])
        if not own:
            merged.append({"test": name, "case": name, "passed": False, "values": {},
                           "figure": "ended without a result" + (" (test raised)" if failed else "")})
            continue
        for record in own:
            if failed and record["passed"]:
                record = {**record, "passed": False, "figure": record["figure"] + ", then the test raised"}
            merged.append(record)
    for name, own in by_case.items():
        merged.extend(own)
    return merged


if __name__ == "__main__":
    module = sys.argv[1] if len(sys.argv) > 1 else "logic_cases"
    for record in run(module, ROOT / "build" / "logic_cocotb", ROOT / "tests" / "cases" / "plant_tt.json",
                      tests=sys.argv[2:] or None):
        print(f"{record['case']:<28} {'PASS' if record['passed'] else 'FAIL'}  {record['figure']}")

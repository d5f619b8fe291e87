# ============================================================================
# synth_check.py   yosys smoke synthesis of the logic to sky130_fd_sc_hd
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT      = pathlib.Path(__file__).resolve().parents[2]
BUILD_DIR = ROOT / "build" / "logic"
TOP       = "enkfab_logic"
DONT_USE  = "sky130_fd_sc_hd__lpflow_*"
LIBERTY   = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")

CELL_COUNT = re.compile(r"^\s*(\d+)\s+[\d.Ee+-]*\s*cells\s*$", re.M)
CELL_COUNT_OLD = re.compile(r"^\s*Number of cells:\s+(\d+)\s*$", re.M)
LATCH_CELL = re.compile(r"sky130_fd_sc_hd__(dlx|dlrt|dlrb|dlcl|lpflow_inputisolatch)\w*")


class SynthError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "enkfab_cosim.sv")
    if not sources:
        raise SynthError("no RTL sources under rtl/")
    return sources


def synth_script(sources):
    files = " ".join(str(p) for p in sources)
    lib = str(LIBERTY)
    return "\n".join([
        f"read_liberty -lib {lib}",
        f"read_slang {files} --top {TOP}",
        f"synth -top {TOP} -flatten",
        "check -assert",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*",
        f"dfflibmap -liberty {lib} -dont_use {DONT_USE}",
        f"abc -liberty {lib} -dont_use {DONT_USE}",
        "opt_clean",
        "check -assert",
        f"stat -liberty {lib}",
        "",
    ])


def run_synth():
    if shutil.which("yosys") is None:
        raise SynthError("yosys not found")
    if not LIBERTY.is_file():
        raise SynthError(f"Liberty file missing: {LIBERTY}")
    BUILD_DIR.mkdir(parents=True, exist_ok=True)
    script = BUILD_DIR / "synth.ys"
    log = BUILD_DIR / "synth.log"
    script.write_text(synth_script(rtl_sources()))
    env = dict(os.environ, TMPDIR="/tmp")
    proc = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                          cwd=BUILD_DIR, env=env, capture_output=True, text=True)
    text = log.read_text() if log.is_file() else ""
    if proc.returncode != 0:
        raise SynthError(f"yosys failed ({proc.returncode}):\n{proc.stdout}{proc.stderr}{text[-3000:]}")
    return text


def parse_report(text):
    # The last stat section is the mapped netlist.
    section = text.rsplit("Printing statistics.", 1)
    if len(section) != 2:
        raise SynthError("no statistics section in the yosys log")
    stats = section[1]
    counts = CELL_COUNT.findall(stats) or CELL_COUNT_OLD.findall(stats)
    if not counts:
        raise SynthError("no cell count in the statistics section")
    latches = sorted(set(LATCH_CELL.findall(stats)))
    unmapped = sorted(set(re.findall(r"\$_\w+_", stats)))
    return {"cells": int(counts[0]), "latches": latches, "unmapped": unmapped}


def main():
    try:
        report = parse_report(run_synth())
    except SynthError as error:
        print(f"synth_result = fail\n{error}")
        return 1
    print(f"cells = {report['cells']}")
    print(f"latch_cells = {len(report['latches'])}")
    print(f"unmapped_cells = {' '.join(report['unmapped']) or 'none'}")
    passed = report["cells"] > 0 and not report["latches"] and not report["unmapped"]
    print(f"synth_result = {'pass' if passed else 'fail'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

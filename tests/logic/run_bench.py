# ============================================================================
# run_bench.py   compile and run logic benches under Icarus Verilog
# ============================================================================

import pathlib
import re
import shutil
import subprocess
import sys

ROOT      = pathlib.Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "tests" / "logic"
BUILD_DIR = ROOT / "build" / "logic"
BENCHES   = ["tb_reset", "tb_saturation", "tb_search", "tb_acquire", "tb_lock",
             "tb_watchdog", "tb_ratio", "tb_readback", "tb_band_step", "tb_warm", "tb_power_up"]

RESULT_LINE = re.compile(r"^bench_result = (\S+)$", re.M)
VALUE_LINE  = re.compile(r"^(\w+) = (-?\d+)$", re.M)
FAIL_LINE   = re.compile(r"^FAIL .*$", re.M)


class BenchError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "enkfab_cosim.sv")
    if not sources:
        raise BenchError("no RTL sources under rtl/")
    return sources


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")


def run_bench(name):
    require_tools()
    bench = BENCH_DIR / f"{name}.sv"
    if not bench.is_file():
        raise BenchError(f"bench missing: {bench}")
    BUILD_DIR.mkdir(parents=True, exist_ok=True)
    image = BUILD_DIR / f"{name}.vvp"

    compile_cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale",
                   "-I", str(BENCH_DIR), "-s", name, "-o", str(image),
                   *map(str, rtl_sources()), str(bench)]
    built = subprocess.run(compile_cmd, capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed for {name}:\n{built.stdout}{built.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed for {name} ({ran.returncode}):\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def parse_log(text):
    results = RESULT_LINE.findall(text)
    if len(results) != 1:
        raise BenchError(f"expected one bench_result line, found {len(results)}")
    if results[0] not in ("pass", "fail"):
        raise BenchError(f"unparsed bench_result: {results[0]}")
    values = {}
    for key, value in VALUE_LINE.findall(text):
        values.setdefault(key, []).append(int(value))
    failures = FAIL_LINE.findall(text)
    passed = results[0] == "pass" and not failures
    return {"passed": passed, "values": values, "failures": failures}


def main(names):
    missed = 0
    for name in names or BENCHES:
        try:
            text = run_bench(name)
            report = parse_log(text)
        except BenchError as error:
            print(f"{name}: error\n{error}")
            missed += 1
            continue
        print(text.rstrip())
        print(f"{name}: {'pass' if report['passed'] else 'fail'}")
        missed += not report["passed"]
    total = len(names or BENCHES)
    print(f"{total - missed} passed, {missed} failed")
    return 0 if missed == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

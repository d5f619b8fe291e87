# ============================================================================
# test_logic_cosim.py   ngspice d_cosim smoke run of the logic
# ============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT      = pathlib.Path(__file__).resolve().parents[1]
DECK      = ROOT / "tests" / "cases" / "cosim_smoke.sp"
COSIM_LIB = ROOT / "build" / "cosim" / "enkfab_cosim.so"

EXPECTED = {
    "cosim_dac":       "512",
    "cosim_band":      "4",
    "cosim_ratio":     "16",
    "cosim_rdata":     "165",
    "cosim_bias_en":   "1 1",
    "cosim_bias_fast": "1",
    "cosim_smoke":     "pass",
}


class CosimError(RuntimeError):
    pass


def parse_smoke(text):
    values = {}
    for key in EXPECTED:
        found = re.findall(rf"^{key} = (.+?)\s*$", text, re.M)
        if len(found) != 1:
            raise CosimError(f"expected one {key} line, found {len(found)}")
        values[key] = found[0]
    if re.search(r"mismatched XSPICE/co-simulator", text):
        raise CosimError("d_cosim port count mismatch")
    return values


def build_library():
    for tool in ("ngspice", "verilator", "make"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} not found")
    built = subprocess.run(["make", "-f", "rtl/rtl.mk", "cosim"], cwd=ROOT,
                           capture_output=True, text=True)
    if built.returncode != 0 or not COSIM_LIB.is_file():
        raise CosimError(f"cosim build failed:\n{built.stdout}{built.stderr}")


def run_smoke():
    build_library()
    ran = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    if ran.returncode != 0:
        raise CosimError(f"ngspice failed ({ran.returncode}):\n{text}")
    return text


def test_cosim_smoke_reads_back_in_bit_order():
    assert parse_smoke(run_smoke()) == EXPECTED


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CosimError, match="not found"):
        run_smoke()


@pytest.mark.parametrize("text", [
    "",
    "cosim_smoke = pass\n",
    "\n".join(f"{key} = {value}" for key, value in EXPECTED.items())
    + "\nWarning: mismatched XSPICE/co-simulator output counts: 33/34.\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(CosimError):
        parse_smoke(text)

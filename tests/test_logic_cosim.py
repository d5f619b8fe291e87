# ============================================================================
# test_logic_cosim.py   ngspice d_cosim smoke run of the logic
# ============================================================================

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "logic"))

import cosim_ports  # noqa: E402

ROOT      = pathlib.Path(__file__).resolve().parents[1]
DECK      = ROOT / "tests" / "cases" / "cosim_smoke.sp"
PORTS     = ROOT / "tests" / "cases" / "cosim_ports.sp"
PORT_BIT  = re.compile(r"^cosim_bit (\w+) (\d+) = (\S+)\s*$", re.M)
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


def run_deck(deck=DECK):
    build_library()
    ran = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    if ran.returncode != 0:
        raise CosimError(f"ngspice failed ({ran.returncode}):\n{text}")
    return text


def parse_ports(text):
    """Output bits at each sample of the port deck, as 0 or 1."""
    if "cosim_ports = done" not in text:
        raise CosimError("port deck did not finish")
    if re.search(r"mismatched XSPICE/co-simulator", text):
        raise CosimError("d_cosim port count mismatch")
    bits = {}
    for sample, bit, value in PORT_BIT.findall(text):
        try:
            level = float(value)
        except ValueError as error:
            raise CosimError(f"unparsed level {value!r} at {sample} bit {bit}") from error
        if 0.1 < level < 0.9:
            raise CosimError(f"undecided level {level} at {sample} bit {bit}")
        bits[(sample, int(bit))] = int(level > 0.5)
    expected = cosim_ports.expected()
    missing = [(name, bit) for name in expected for bit in range(len(cosim_ports.OUTPUTS))
               if (name, bit) not in bits]
    if missing:
        raise CosimError(f"{len(missing)} samples missing, first {missing[0]}")
    return bits


def port_errors(bits):
    expected = cosim_ports.expected()
    return [f"{name} {cosim_ports.OUTPUTS[bit]}: {bits[(name, bit)]}, expected {value}"
            for name, row in expected.items() for bit, value in enumerate(row)
            if value is not None and bits[(name, bit)] != value]


def test_cosim_smoke_reads_back_in_bit_order():
    assert parse_smoke(run_deck()) == EXPECTED


def test_every_port_bit_lands_in_its_place():
    assert port_errors(parse_ports(run_deck(PORTS))) == []


def test_port_deck_matches_its_generator():
    assert PORTS.read_text() == cosim_ports.deck_text()


def test_port_patterns_tell_every_bit_apart():
    assert cosim_ports.signatures_unique(cosim_ports.expected())
    assert cosim_ports.input_patterns_distinct(cosim_ports.input_levels())


def test_swapped_outputs_are_caught():
    expected = cosim_ports.expected()
    bits = {(name, bit): value or 0 for name, row in expected.items()
            for bit, value in enumerate(row)}
    for first, second in ((0, 9), (23, 22), (24, 25), (18, 17), (26, 33)):
        swapped = dict(bits)
        for name in expected:
            swapped[(name, first)], swapped[(name, second)] = bits[(name, second)], bits[(name, first)]
        assert port_errors(swapped), (first, second)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CosimError, match="not found"):
        run_deck()


@pytest.mark.parametrize("text", [
    "",
    "cosim_bit s1 0 = 1.0\ncosim_ports = done\n",
    "cosim_bit s1 0 = 0.5\ncosim_ports = done\n",
    "cosim_bit s1 0 = nan_value\ncosim_ports = done\n",
])
def test_garbled_port_output_raises(text):
    with pytest.raises(CosimError):
        parse_ports(text)


@pytest.mark.parametrize("text", [
    "",
    "cosim_smoke = pass\n",
    "\n".join(f"{key} = {value}" for key, value in EXPECTED.items())
    + "\nWarning: mismatched XSPICE/co-simulator output counts: 33/34.\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(CosimError):
        parse_smoke(text)

# ============================================================================
# test_merge_parallel.py   parallel transistors of an extraction merged
# ============================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_parallel.py"

import sys
sys.path.insert(0, str(ROOT / "layout"))
from merge_parallel import NetlistError, merge  # noqa: E402

NETLIST = """* test cell
.subckt cell a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=2 l=0.15
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X4 a b vss sky130_fd_pr__res_high_po_0p69 l=70
Cw0 a b 2e-15
.ends cell
"""


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_fingers_with_swapped_ends_merge_and_keep_their_diffusion():
    text, found, merged = merge(NETLIST)
    assert (found, merged) == (4, 3)
    first = [line for line in text.splitlines() if line.startswith("X0")][0]
    # X1 runs source to drain the other way, so its as and ad swap in
    assert "m=2" in first
    assert "ad=1 " in first and "as=2.5 " in first
    assert "pd=4 " in first and "ps=7 " in first


def test_other_sizes_nets_and_elements_stay_apart():
    text, _, _ = merge(NETLIST)
    lines = text.splitlines()
    assert not any(line.startswith("X1 ") for line in lines)
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["X0", "X2", "X3", "X4"]
    assert "Cw0 a b 2e-15" in lines
    assert not any("m=" in line for line in lines if line.startswith(("X2", "X3")))


@pytest.mark.parametrize("line, reason", [
    ("X9 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=x", "not a number"),
    ("X9 a g vss vss sky130_fd_pr__nfet_01v8 w=2", "without l"),
    ("X9 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2", "already multiplied"),
    ("X9 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 stray", "unparsed"),
])
def test_garbled_transistor_fails(line, reason):
    with pytest.raises(NetlistError, match=reason):
        merge(NETLIST.replace(".ends cell", line + "\n.ends cell"))


def test_continuation_lines_fail():
    with pytest.raises(NetlistError):
        merge(NETLIST.replace(" w=4 l=0.15", "\n+ w=4 l=0.15"))


def test_missing_input_and_no_transistor_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt cell a\nCw0 a 0 1f\n.ends cell\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


# ----------------------------------------------------------------------------
# Same currents in ngspice
# ----------------------------------------------------------------------------

def drain_current(tmp_path, name, cell):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = f"""* {name}
.lib {kit} tt
{cell}
xcell a b g 0 cell
va a 0 1.2
vb b 0 0.6
vg g 0 0.9
.control
op
print -i(va)
print -i(vb)
.endc
.end
"""
    (tmp_path / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.strip().startswith("-i(v")]
    assert len(values) == 2, result.stdout
    return values


def test_merged_cell_draws_the_same_currents(tmp_path):
    cell = NETLIST.replace("X4 a b vss sky130_fd_pr__res_high_po_0p69 l=70\n", "")
    merged, _, _ = merge(cell)
    before = drain_current(tmp_path, "fingers", cell)
    after = drain_current(tmp_path, "merged", merged)
    assert before[0] > 1e-5 and before[1] > 1e-6
    assert after == pytest.approx(before, rel=1e-6)

# ============================================================================
# test_logic_faults.py   logic benches against deliberate RTL bugs
# ============================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# patch name and the bench that must fail on it
CASES = [
    ("logic_no_bottom_clamp",       "tb_saturation"),
    ("logic_no_code_shadow",        "tb_readback"),
    ("logic_lock_ignores_runs",     "tb_lock"),
    ("logic_sel_ring_follows_lock", "tb_lock"),
    ("logic_search_lor_limit_2",    "tb_watchdog"),
    ("logic_no_ratio_hold",         "tb_ratio"),
    ("logic_scale_live_code",       "tb_band_step"),
    ("logic_hold_ignores_loss",     "tb_band_step"),
    ("logic_no_centre",             "tb_acquire"),
    ("logic_warm_ignored",          "tb_warm"),
    ("logic_no_ratio_repeat",       "tb_power_up"),
]


def patched_copy(tmp_path, name):
    patch = FAULTS / f"{name}.patch"
    if not patch.is_file():
        raise FileNotFoundError(patch)
    if shutil.which("patch") is None:
        raise RuntimeError("patch not found")
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tests" / "logic", copy / "tests" / "logic")
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    if applied.returncode != 0:
        raise RuntimeError(f"{name} does not apply:\n{applied.stdout}{applied.stderr}")
    return copy


def run_copy(copy, bench):
    return subprocess.run([sys.executable, str(copy / "tests" / "logic" / "run_bench.py"), bench],
                          capture_output=True, text=True)


@pytest.mark.parametrize("name, bench", CASES)
def test_bench_fails_on_planted_bug(tmp_path, name, bench):
    ran = run_copy(patched_copy(tmp_path, name), bench)
    assert "0 passed, 1 failed" in ran.stdout, ran.stdout[-2000:]
    assert ran.returncode != 0


def test_unpatched_copy_passes(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tests" / "logic", copy / "tests" / "logic")
    ran = run_copy(copy, "tb_lock")
    assert ran.returncode == 0, ran.stdout[-2000:]


def test_missing_patch_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        patched_copy(tmp_path, "logic_nokit")


def test_every_patch_says_it_is_a_test_bug():
    for name, _ in CASES:
        first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug:"), name

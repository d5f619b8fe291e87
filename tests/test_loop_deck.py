# ============================================================================
# test_loop_deck.py   loop bench deck text and fitted ring
# ============================================================================

import subprocess

import numpy as np
import pytest

from benches.loop import deck as loop_deck
from benches.loop.deck import held_lines, oscillator_model, preamble, register_writes, top_ports
from benches.loop.edges import word
from benches.loop.runs import control_total, spanned
from benches.loop.settings import LOOP_MODELS, MODEL_STEP, BenchError, ratio_from
from model import measure
from model.blocks import RingGains


# ----------------------------------------------------------------------------
# Ports of the analog top
# ----------------------------------------------------------------------------

def test_top_ports_read_continuation_lines():
    text = ".subckt top a b\n+ c d\n+ vdd vss\nm1 a b c d nfet\n.ends\n"
    assert top_ports(text) == ["a", "b", "c", "d", "vdd", "vss"]


def test_top_ports_without_a_subcircuit_fail():
    with pytest.raises(BenchError):
        top_ports("* nothing here\n")


# ----------------------------------------------------------------------------
# Fitted ring and divider
# ----------------------------------------------------------------------------

def run_fitted(tmp_path, name, copy, track, iprop, tran, vectors, phase0="0"):
    """Waveforms of the fitted ring and divider alone, fed by fixed currents."""
    data = tmp_path / f"{name}.dat"
    model = oscillator_model(RingGains(sum_gain=1.2e13, copy=copy, track=track), "7", phase0=phase0)
    deck = f"""* fitted ring and divider
.include {LOOP_MODELS}
xvcodiv iunit band2 band1 band0 isum iprop itrack div_clk vdd 0 vcodiv
+ ratio={{ratio}} f_target={{f_target}} sum_gain={{sum_gain}} copy={{copy}} track={{track}}
+ total_ref={{total_ref}} phase0={{phase0}}
vvdd vdd 0 1.8
vband0 band0 0 1.8
vband1 band1 0 1.8
vband2 band2 0 0
iunit 0 iunit 10u
isum 0 isum 10u
iprop 0 iprop {iprop}
vtrack itrack 0 0.9
.tran {tran}
.control
set num_threads=1
run
wrdata {data} {" ".join(vectors)}
.endc
.end
""".format(**model)
    (tmp_path / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.read_wrdata(data, [f"w{index}" for index in range(len(vectors))])


def fitted_ring(tmp_path, iprop, copy, track):
    """Frequency before and after a step of the transconductor current, and itrack."""
    t, waves = run_fitted(tmp_path, "fitted", copy, track, f"pwl(0 0 200n 0 201n {iprop:.4e})",
                          "1n 400n", ["v(xvcodiv.phase)", "i(vtrack)"])
    rates = []
    for start, stop in ((100e-9, 190e-9), (300e-9, 390e-9)):
        inside = (t >= start) & (t <= stop)
        rates.append(16 * np.polyfit(t[inside], waves["w0"][inside], 1)[0])
    return rates[0], rates[1] - rates[0], -np.mean(waves["w1"][t > 300e-9])


def test_fitted_ring_takes_the_copies_apart(tmp_path):
    # band 3 at 10 uA a unit and 10 uA from the DAC: 70 uA, the total_ref
    frequency, shift, track = fitted_ring(tmp_path, 1e-6, 0.5, 2.0)
    assert frequency == pytest.approx(800e6, rel=1e-4)
    assert shift == pytest.approx(1.2e13 * 0.5 * 1e-6, rel=0.01)
    assert track == pytest.approx(140e-6, rel=1e-3)


def test_fitted_ring_slows_as_the_current_falls(tmp_path):
    _, shift, track = fitted_ring(tmp_path, -1e-6, 1.0, 1.0)
    assert shift == pytest.approx(-1.2e13 * 1e-6, rel=0.01)
    assert track == pytest.approx(70e-6, rel=1e-3)


def test_fitted_divider_edges_follow_its_phase(tmp_path):
    # 50.3 MHz, so that the edges walk across the time steps of the run
    t, waves = run_fitted(tmp_path, "edges", 1.0, 1.0, "0.4u", f"{MODEL_STEP:.3e} 1u",
                          ["v(xvcodiv.phase)", "v(div_clk)"])
    edges = measure.crossings(t, waves["w1"], 0.9, "rise")
    whole = np.interp(np.arange(1, np.floor(waves["w0"][-1]) + 1), waves["w0"], t)
    assert edges.size == whole.size > 40
    assert np.max(np.abs(edges - whole)) < 1e-12


@pytest.mark.parametrize("phase0, start", [("0", 0.9), ("0.25", 1.8), ("0.75", 0.0)])
def test_fitted_divider_starts_at_its_phase(tmp_path, phase0, start):
    t, waves = run_fitted(tmp_path, "start", 1.0, 1.0, "0", "10p 100p",
                          ["v(xvcodiv.phase)", "v(div_clk)"], phase0=phase0)
    assert waves["w0"][0] == pytest.approx(float(phase0), abs=1e-6)
    assert waves["w1"][0] == pytest.approx(start, abs=0.01)


# ----------------------------------------------------------------------------
# Deck options
# ----------------------------------------------------------------------------

def options_line(tmp_path, monkeypatch, settling):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt kit_cell a b\nr1 a b 1k\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setattr(loop_deck, "KIT_CELLS", kit)
    env = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": cells, "vdd": 1.8}
    model = oscillator_model(RingGains(sum_gain=1.2e13, copy=0.5, track=2.0), "7") if settling else None
    text = preamble(env, "options", settling=model)
    return next(line for line in text.splitlines() if line.startswith(".options"))


def test_transistor_decks_carry_the_shunt(tmp_path, monkeypatch):
    assert options_line(tmp_path, monkeypatch, False).split()[1:] == ["method=trap", "klu", "rshunt=1e12"]


def test_fitted_ring_decks_start_from_gmin_stepping(tmp_path, monkeypatch):
    options = options_line(tmp_path, monkeypatch, True)
    assert options.split()[1:] == ["method=trap", "klu", "noopiter"]

    # a divider that the direct solve would take in one step
    deck = f"* operating point from gmin stepping\n{options}\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n"
    (tmp_path / "op.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Starting dynamic gmin stepping" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Register writes and held lines
# ----------------------------------------------------------------------------

def test_writes_at_the_reset_ratio_leave_the_ratio_alone():
    writes = register_writes(3, 601, ratio=16)
    assert [address for address, _ in writes] == [1, 2, 3]
    assert dict(writes)[2] == 601 & 0xFF and dict(writes)[3] == 601 >> 8


def test_writes_at_another_ratio_write_it_first():
    writes = register_writes(0, 300, ratio=10)
    assert writes[0] == (0, 10)
    assert [address for address, _ in writes[1:]] == [1, 2, 3]


def test_held_lines_follow_the_logic_only_after_the_release(tmp_path):
    # The logic's band and code outputs stand in as reset values (band 4, code
    # 512) that turn into band 3, code 601 at 20 ns; the lines are held at
    # band 3, code 601 and released at 40 ns, and the logic then moves to
    # code 602 at 60 ns.
    band, code, release = 3, 601, 40e-9
    deck = "* held band and code lines\n"
    names = [f"band{bit}" for bit in (2, 1, 0)] + [f"dac{bit}" for bit in range(9, -1, -1)]
    for name in names:
        width, bit = (3, int(name[4:])) if name.startswith("band") else (10, int(name[3:]))
        levels = [(4 if width == 3 else 512), (band if width == 3 else code), (band if width == 3 else 602)]
        volts = [1.8 * ((level >> bit) & 1) for level in levels]
        deck += (f"v{name} src_{name} 0 pwl(0 {volts[0]} 20n {volts[0]} 20.1n {volts[1]} "
                 f"60n {volts[1]} 60.1n {volts[2]})\n")
        deck += f"a{name} [src_{name}] [d_{name}] held_adc\n"
    deck += held_lines(band, code, release)
    deck += "adac [" + " ".join(f"d_{name}_held" for name in names) + "] [" + " ".join(names) + "] out\n"
    deck += ".model out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)\n"
    data = tmp_path / "held.dat"
    deck += f""".tran 0.1n 80n
.control
set num_threads=1
run
wrdata {data} {" ".join(f"v({name})" for name in names)}
.endc
.end
"""
    (tmp_path / "held.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "held.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    t, waves = measure.read_wrdata(data, [f"v_{name}_" for name in names])
    bands = word(waves, ["band2", "band1", "band0"], 1.8)
    codes = word(waves, [f"dac{bit}" for bit in range(9, -1, -1)], 1.8)
    assert np.all(bands == band) and np.all(codes[t < 59e-9] == code)
    assert np.all(codes[t > 61e-9] == 602)


# ----------------------------------------------------------------------------
# Ratio of a run
# ----------------------------------------------------------------------------

def test_ratio_unset_is_the_reset_ratio():
    assert ratio_from("") == 16


@pytest.mark.parametrize("text, ratio", [("10", 10), ("13", 13), ("16", 16)])
def test_ratio_given(text, ratio):
    assert ratio_from(text) == ratio


@pytest.mark.parametrize("text", ["9", "17", "31", "ten", "12.5"])
def test_ratio_outside_the_range_or_garbled_fails(text):
    with pytest.raises(BenchError):
        ratio_from(text)


# ----------------------------------------------------------------------------
# Open-loop and calibration codes
# ----------------------------------------------------------------------------

def test_codes_span_the_guess_inside_the_dac():
    assert spanned(601.4) == [589, 601, 613]
    assert spanned(3.0) == [0, 12, 24]
    assert spanned(1020.0) == [999, 1011, 1023]


def test_control_total_between_calibrated_codes():
    codes, totals = [589, 601, 613], [7.0, 7.12, 7.30]
    assert control_total(codes, totals, 601) == pytest.approx(7.12)
    assert control_total(codes, totals, 595.5) == pytest.approx(7.065)
    assert control_total(codes, totals, 610) == pytest.approx(7.255)


@pytest.mark.parametrize("code", [588.9, 613.1])
def test_control_total_outside_the_calibrated_codes_fails(code):
    with pytest.raises(BenchError):
        control_total([589, 601, 613], [7.0, 7.12, 7.30], code)


def test_control_total_on_unordered_codes_fails():
    with pytest.raises(BenchError):
        control_total([601, 589, 613], [7.12, 7.0, 7.30], 600)

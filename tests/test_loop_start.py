# ============================================================================
# test_loop_start.py   loop bench start schedule and placement
# ============================================================================

import subprocess

import numpy as np
import pytest

from benches.loop.deck import clock, placed_pulses, pwl, register_writes
from benches.loop.settings import (EARLIEST, FAST_PERIOD, FOLLOW_CYCLES, RESET_CYCLES, START_ERROR,
                                   WAIT_FROM, WAIT_PERIOD, BenchError)
from benches.loop.start import Schedule, direction, placement_lines, start_code, start_shift
from model import measure

REF = 1 / 50e6
PUMP = RESET_CYCLES + 53


# ----------------------------------------------------------------------------
# Clock schedule of one start
# ----------------------------------------------------------------------------

def test_schedule_follows_the_reference_before_the_pump():
    schedule = Schedule(PUMP, 10)
    slow = FOLLOW_CYCLES + 11
    # fast through reset and the writes, then the wait period, then the reference
    start = np.diff(schedule.logic[:-slow])
    writes = RESET_CYCLES + WAIT_FROM
    assert start[:writes] == pytest.approx(np.full(writes, FAST_PERIOD))
    assert start[writes:] == pytest.approx(np.full(start.size - writes, WAIT_PERIOD))
    # the edge that starts the pump and those FOLLOW_CYCLES before it are reference edges
    follow = schedule.logic[PUMP - FOLLOW_CYCLES:PUMP + 1]
    assert follow == pytest.approx(schedule.reference[:FOLLOW_CYCLES + 1])
    assert schedule.logic[-slow:] == pytest.approx(schedule.reference)
    assert np.diff(schedule.reference) == pytest.approx(np.full(slow - 1, REF))


@pytest.mark.parametrize("shift", [0.7e-9, -0.7e-9])
def test_schedule_shift_moves_only_the_reference_edges(shift):
    still = Schedule(PUMP, 10)
    moved = Schedule(PUMP, 10, shift)
    fast = PUMP - FOLLOW_CYCLES
    assert moved.logic[:fast] == pytest.approx(still.logic[:fast])
    slow = FOLLOW_CYCLES + 11
    assert moved.reference - still.reference == pytest.approx(np.full(slow, shift))


def test_schedule_step_delays_later_edges_only():
    schedule = Schedule(PUMP, 30, step_at_cycle=10)
    period = np.diff(schedule.reference)
    assert np.count_nonzero(np.abs(period - REF) > 1e-15) == 1
    assert period[np.argmax(period)] == pytest.approx(REF + 1e-9)
    assert schedule.reference[FOLLOW_CYCLES + 10] > schedule.step_at


def test_schedule_with_writes_past_the_fast_edges_fails():
    schedule = Schedule(PUMP, 3)
    assert "vreg_we" in schedule.bus(1.8, register_writes(2, 540, True))
    with pytest.raises(BenchError):
        schedule.bus(1.8, [(1, 0)] * WAIT_FROM)


def test_schedule_with_the_pump_too_early_fails():
    with pytest.raises(BenchError):
        Schedule(6, 10)


# ----------------------------------------------------------------------------
# Start placement and code readback
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [0.6e-9, -1.5e-9, 2e-9])
def test_start_kept_inside_the_span(error):
    assert start_shift(error, 1.02) == 0.0


@pytest.mark.parametrize("error, ratio", [(0.1e-9, 1.0), (-0.2e-9, 0.97), (8.5e-9, 1.006), (-9.7e-9, 1.1)])
def test_start_shift_lands_on_the_aim(error, ratio):
    shift = start_shift(error, ratio)
    # the reference moves by the shift, the divider by shift * (1 - ratio)
    placed = error + shift * (1 - ratio) - shift
    assert abs(placed) == pytest.approx(START_ERROR, rel=1e-9)
    assert np.sign(placed) == (1 if error >= 0 else -1)


# ----------------------------------------------------------------------------
# Transistor run start
# ----------------------------------------------------------------------------

def test_start_code_lies_whole_codes_off_on_its_side():
    assert start_code(582.3, -8) == 574
    assert start_code(582.3, 8) == 591


@pytest.mark.parametrize("corner, side", [("tt", -1), ("ff", -1), ("ss", 1)])
def test_direction_by_corner(monkeypatch, corner, side):
    monkeypatch.delenv("ENKFAB_DIRECTION", raising=False)
    assert direction({"corner": corner}) == side


def test_direction_given_and_garbled(monkeypatch):
    monkeypatch.setenv("ENKFAB_DIRECTION", "above")
    assert direction({"corner": "tt"}) == 1
    monkeypatch.setenv("ENKFAB_DIRECTION", "sideways")
    with pytest.raises(BenchError):
        direction({"corner": "tt"})


def test_fine_start_sets_control_bit_three_only():
    plain = dict(register_writes(3, 574))
    fine = dict(register_writes(3, 574, fine=True))
    assert fine[1] ^ plain[1] == 1 << 3
    assert fine[2] == plain[2] == 574 & 0xFF and fine[3] == plain[3] == 574 >> 8


def placement_deck(tmp_path, schedule, divider, aim, period, cause=1):
    """First compared edge error of a stand-in start whose pump starts on slow edge `cause`."""
    vdd = 1.8
    fast = schedule.logic[:schedule.logic.size - schedule.reference.size]
    pump = schedule.reference[cause] + 0.96e-9
    data = tmp_path / "placed.dat"
    lines = placement_lines(vdd, schedule, aim, period)
    deck = f"""* placement of the first compared edge
vdiv div_clk 0 {pwl(clock(vdd, divider, schedule.stop))}
vlogic_fast logic_fast 0 {pwl(clock(vdd, fast, schedule.switch))}
{placed_pulses(vdd, "logic", "logic_src", "logic_fast", schedule.switch)}
elogic logic_clk 0 logic_src 0 1
{placed_pulses(vdd, "ref", "ref_src", "0", schedule.switch)}
rref_src ref_src ref_in 1k
cref_in ref_in 0 50f
vpump pump_en 0 pwl(0 0 {pump:.6e} 0 {pump + 0.1e-9:.6e} {vdd})
rdiv div_clk 0 1k
rlogic logic_clk 0 1k
.tran 10p {schedule.stop:.6e}
.control
set num_threads=1
{chr(10).join(lines)}
wrdata {data} v(ref_in) v(div_clk)
.endc
.end
"""
    (tmp_path / "placed.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "placed.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    t, waves = measure.read_wrdata(data, ["ref", "div"])
    reference = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    divider = measure.crossings(t, waves["div"], vdd / 2, "rise")
    # one rising edge per pulse, and none added by the move
    assert np.max(waves["ref"]) < 1.1 * vdd
    first = int(np.searchsorted(reference, pump))
    gaps = np.diff(reference)
    assert gaps[first - 1] > EARLIEST - 20e-12
    assert np.delete(gaps, first - 1) == pytest.approx(np.full(gaps.size - 1, REF), abs=1e-12)
    # the PFD's first divider edge is the one paired with the compared edge
    compared = reference[first]
    paired = divider[np.argmin(np.abs(divider - compared))]
    assert paired == divider[divider > pump][0]
    return paired - compared


@pytest.mark.parametrize("aim, phase, cause", [(100e-12, 3.1e-9, 1), (-100e-12, 11.7e-9, 1),
                                               (-300e-12, 6.2e-9, 0),
                                               (100e-12, 9.0e-9, 0), (-100e-12, 14.0e-9, 1)])
def test_placement_lands_on_the_aim(tmp_path, aim, phase, cause):
    # the period read on the divider wins over a given one 1.5% off
    schedule = Schedule(PUMP, 3)
    period = REF * 1.004
    divider = phase + period * np.arange(int(schedule.stop / period))
    error = placement_deck(tmp_path, schedule, divider, aim, period * 1.015, cause)
    assert error == pytest.approx(aim, abs=5e-12)


@pytest.mark.parametrize("aim, offset, cause", [(100e-12, 1.44e-9, 0), (-100e-12, 1.44e-9, 0),
                                                (100e-12, 1.3e-9, 1)])
def test_placement_meets_an_early_divider_edge_at_the_earliest(tmp_path, aim, offset, cause):
    # the first divider edge after the pump comes sooner than EARLIEST after its edge
    schedule = Schedule(PUMP, 3)
    start = schedule.reference[cause]
    divider = start + offset + REF * 1.004 * np.arange(-int(start / REF), 12)
    divider = divider[divider > 1e-9]
    first = divider[divider > start + 0.96e-9][0]
    assert first - start < EARLIEST
    error = placement_deck(tmp_path, schedule, divider, aim, REF, cause)
    # the reference path is about 35 ps slower than the divider's in this deck
    assert error == pytest.approx(first - start - EARLIEST - 35e-12, abs=15e-12)


def test_placement_falls_back_on_the_given_period(tmp_path):
    # the last two edges before the stop are 30 ns apart, as before a ratio load
    schedule = Schedule(PUMP, 3)
    last = schedule.reference[1] - 4e-9
    divider = np.concatenate([[last - 60e-9, last - 30e-9], last + REF * np.arange(12)])
    divider = divider[divider > 1e-9]
    error = placement_deck(tmp_path, schedule, divider, 100e-12, REF)
    assert error == pytest.approx(100e-12, abs=5e-12)



# ============================================================================
# test_loop_start.py   loop bench start schedule and placement
# ============================================================================

import subprocess

import numpy as np
import pytest

from benches.loop.deck import clock, placed_pulses, pwl, register_writes
from benches.loop.settings import (DIVIDER_GAP, EARLIEST, FAST_PERIOD, FOLLOW_CYCLES, RESET_CYCLES, START_ERROR,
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


def placement_deck(tmp_path, schedule, divider, aim, period):
    """Reference and divider edges of a stand-in start, with the pump's edge.

    pump_en rises 0.96 ns after the second slow reference edge, as the logic
    raises it, so that it follows the edges that the placement moves.
    """
    vdd = 1.8
    fast = schedule.logic[:schedule.logic.size - schedule.reference.size]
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
aref [ref_in] [d_ref] edge_adc
apull d_one one
afirst d_one d_ref NULL NULL d_first NULL count
asecond d_first d_ref NULL NULL d_pump NULL count
apump [d_pump] [pump_en] edge_dac
.model edge_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model one d_pullup
.model count d_dff(clk_delay=0.96n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model edge_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rdiv div_clk 0 1k
rlogic logic_clk 0 1k
.tran 10p {schedule.stop:.6e}
.control
set num_threads=1
{chr(10).join(lines)}
wrdata {data} v(ref_in) v(div_clk) v(pump_en)
.endc
.end
"""
    (tmp_path / "placed.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "placed.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    t, waves = measure.read_wrdata(data, ["ref", "div", "pump"])
    reference = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    divider = measure.crossings(t, waves["div"], vdd / 2, "rise")
    pump = measure.crossings(t, waves["pump"], vdd / 2, "rise")
    assert pump.size == 1
    # one rising edge per pulse, and none added by the moves
    assert np.max(waves["ref"]) < 1.1 * vdd
    first = int(np.searchsorted(reference, pump[0]))
    gaps = np.diff(reference)
    assert gaps[first - 1] > EARLIEST - 20e-12
    assert np.delete(gaps, first - 1) == pytest.approx(np.full(gaps.size - 1, REF), abs=1e-12)
    return reference[first - 1], reference[first], pump[0], divider


def compared_error(reference, divider, pump):
    """Error of the first compared pair: the first divider edge after pump_en."""
    paired = divider[divider > pump][0]
    return paired - reference


@pytest.mark.parametrize("aim", [100e-12, -100e-12, -300e-12])
@pytest.mark.parametrize("phase", [3.1e-9, 11.7e-9, 14.0e-9, 17.0e-9])
def test_placement_lands_on_the_aim(tmp_path, aim, phase):
    # the period read on the divider wins over a given one 1.5% off
    schedule = Schedule(PUMP, 3)
    period = REF * 1.004
    divider = phase + period * np.arange(int(schedule.stop / period))
    started, compared, pump, divider = placement_deck(tmp_path, schedule, divider, aim, period * 1.015)
    assert compared_error(compared, divider, pump) == pytest.approx(aim, abs=5e-12)
    # the divider edges keep clear of the PFD's release
    assert np.min(np.abs(divider - pump)) > 5e-9
    # the reference source's edge and its RC put ref_in about 90 ps late
    assert divider[divider > started][0] - started == pytest.approx(DIVIDER_GAP - 90e-12, abs=30e-12)


def test_placement_moves_a_divider_edge_off_the_pump_release(tmp_path):
    # unmoved, a divider edge would come 28 ps after pump_en rises, as in one
    # transistor run at ss, and the PFD would take it or miss it by chance
    schedule = Schedule(PUMP, 3)
    race = schedule.reference[1] + 0.96e-9 + 28e-12 + 50e-12
    divider = race + REF * np.arange(-int(race / REF), 12)
    divider = divider[divider > 1e-9]
    started, compared, pump, divider = placement_deck(tmp_path, schedule, divider, -100e-12, REF)
    assert compared_error(compared, divider, pump) == pytest.approx(-100e-12, abs=5e-12)
    assert np.min(np.abs(divider - pump)) > 5e-9


def test_placement_meets_a_far_aim_at_the_earliest(tmp_path):
    # an aim longer than the divider's gap puts the reference at the earliest edge
    schedule = Schedule(PUMP, 3)
    divider = 6.3e-9 + REF * np.arange(int(schedule.stop / REF))
    started, compared, pump, divider = placement_deck(tmp_path, schedule, divider, 9e-9, REF)
    assert compared - started == pytest.approx(EARLIEST, abs=20e-12)
    assert compared_error(compared, divider, pump) == pytest.approx(DIVIDER_GAP - EARLIEST - 90e-12, abs=30e-12)


def test_placement_falls_back_on_the_given_period(tmp_path):
    # the last two edges before each stop are 30 ns apart, as before a ratio load
    schedule = Schedule(PUMP, 3)
    last = schedule.switch - 4e-9
    divider = np.concatenate([[last - 60e-9, last - 30e-9], last + REF * np.arange(12)])
    divider = divider[divider > 1e-9]
    started, compared, pump, divider = placement_deck(tmp_path, schedule, divider, 100e-12, REF)
    assert compared_error(compared, divider, pump) == pytest.approx(100e-12, abs=5e-12)
    # the reference source's edge and its RC put ref_in about 90 ps late
    assert divider[divider > started][0] - started == pytest.approx(DIVIDER_GAP - 90e-12, abs=30e-12)

# ============================================================================
# test_corner_run.py   loop bench measurements on made-up edges
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.blocks import RingGains

SPEC = importlib.util.spec_from_file_location(
    "corner_run", Path(__file__).resolve().parent.parent / "benches" / "corner_run.py")
corner_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(corner_run)

RING = 1 / 800e6
REF = 1 / 50e6
PUMP = corner_run.RESET_CYCLES + 53


# ----------------------------------------------------------------------------
# Count of ring cycles per divided period
# ----------------------------------------------------------------------------

def test_count_exact_ratio_has_no_error():
    ring = np.arange(200) * RING
    divider = ring[::16] + 0.3 * RING
    assert corner_run.count_errors(ring, divider) == 0


def test_count_catches_a_short_period():
    ring = np.arange(200) * RING
    divider = np.concatenate([ring[0:64:16], ring[63:200:16]]) + 0.3 * RING
    assert corner_run.count_errors(ring, divider) == 1


def test_count_catches_a_ratio_of_eight():
    ring = np.arange(200) * RING
    divider = ring[::8] + 0.3 * RING
    assert corner_run.count_errors(ring, divider) == divider.size - 1


def test_count_without_periods_fails():
    with pytest.raises(corner_run.BenchError):
        corner_run.count_errors(np.arange(10) * RING, np.array([0.0]))


# ----------------------------------------------------------------------------
# Clock schedule of one start
# ----------------------------------------------------------------------------

def test_schedule_follows_the_reference_before_the_pump():
    schedule = corner_run.Schedule(PUMP, 10)
    slow = corner_run.FOLLOW_CYCLES + 11
    # fast through reset and the writes, then the wait period, then the reference
    start = np.diff(schedule.logic[:-slow])
    writes = corner_run.RESET_CYCLES + corner_run.WAIT_FROM
    assert start[:writes] == pytest.approx(np.full(writes, corner_run.FAST_PERIOD))
    assert start[writes:] == pytest.approx(np.full(start.size - writes, corner_run.WAIT_PERIOD))
    # the edge that starts the pump and those FOLLOW_CYCLES before it are reference edges
    follow = schedule.logic[PUMP - corner_run.FOLLOW_CYCLES:PUMP + 1]
    assert follow == pytest.approx(schedule.reference[:corner_run.FOLLOW_CYCLES + 1])
    assert schedule.logic[-slow:] == pytest.approx(schedule.reference)
    assert np.diff(schedule.reference) == pytest.approx(np.full(slow - 1, REF))


@pytest.mark.parametrize("shift", [0.7e-9, -0.7e-9])
def test_schedule_shift_moves_only_the_reference_edges(shift):
    still = corner_run.Schedule(PUMP, 10)
    moved = corner_run.Schedule(PUMP, 10, shift)
    fast = PUMP - corner_run.FOLLOW_CYCLES
    assert moved.logic[:fast] == pytest.approx(still.logic[:fast])
    slow = corner_run.FOLLOW_CYCLES + 11
    assert moved.reference - still.reference == pytest.approx(np.full(slow, shift))


def test_schedule_step_delays_later_edges_only():
    schedule = corner_run.Schedule(PUMP, 30, step_at_cycle=10)
    period = np.diff(schedule.reference)
    assert np.count_nonzero(np.abs(period - REF) > 1e-15) == 1
    assert period[np.argmax(period)] == pytest.approx(REF + 1e-9)
    assert schedule.reference[corner_run.FOLLOW_CYCLES + 10] > schedule.step_at


def test_schedule_with_writes_past_the_fast_edges_fails():
    schedule = corner_run.Schedule(PUMP, 3)
    assert "vreg_we" in schedule.bus(1.8, corner_run.register_writes(2, 540, True))
    with pytest.raises(corner_run.BenchError):
        schedule.bus(1.8, [(1, 0)] * corner_run.WAIT_FROM)


def test_schedule_with_the_pump_too_early_fails():
    with pytest.raises(corner_run.BenchError):
        corner_run.Schedule(6, 10)


# ----------------------------------------------------------------------------
# Ports of the analog top
# ----------------------------------------------------------------------------

def test_top_ports_read_continuation_lines():
    text = ".subckt top a b\n+ c d\n+ vdd vss\nm1 a b c d nfet\n.ends\n"
    assert corner_run.top_ports(text) == ["a", "b", "c", "d", "vdd", "vss"]


def test_top_ports_without_a_subcircuit_fail():
    with pytest.raises(corner_run.BenchError):
        corner_run.top_ports("* nothing here\n")


# ----------------------------------------------------------------------------
# Step figures
# ----------------------------------------------------------------------------

def stepped(pre_error=20e-12, decay=0.7, cycles=60, step_index=30):
    references = 2e-9 + np.arange(cycles) * REF
    step_at = references[step_index] - REF / 2
    references = np.where(references > step_at, references + 1e-9, references)
    errors = np.full(cycles, pre_error)
    errors[step_index:] = pre_error - 1e-9 * decay ** np.arange(cycles - step_index)
    return references, references + errors, errors, step_at


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_step_figures_read_the_step(capsys):
    references, dividers, errors, step_at = stepped()
    settle, peak = corner_run.step_figures(references, dividers, errors, step_at, "test")
    figures = printed(capsys)
    assert figures["prestep_error_test_ps"] == pytest.approx(20.0)
    # 1 ns decaying by 0.7 a cycle stays outside the 50 ps band for 9 cycles
    assert settle == pytest.approx(9 * REF, rel=1e-9)
    # the first divided period after the step is 0.3 ns longer
    assert peak == pytest.approx(16 * (50e6 - 1 / (REF + 0.3e-9)), rel=1e-6)


def test_step_on_a_reference_edge_keeps_the_pre_step_mean(capsys):
    references, dividers, errors, _ = stepped()
    step_at = references[30] - 1e-9
    corner_run.step_figures(references, dividers, errors, step_at, "test")
    assert printed(capsys)["prestep_error_test_ps"] == pytest.approx(20.0)


def test_step_figures_need_edges_before_the_step():
    references, dividers, errors, _ = stepped()
    with pytest.raises(corner_run.BenchError):
        corner_run.step_figures(references, dividers, errors, references[5], "test")


def test_step_figures_report_a_loop_that_never_settles(capsys):
    references, dividers, errors, step_at = stepped(decay=1.0)
    settle, _ = corner_run.step_figures(references, dividers, errors, step_at, "test")
    figures = printed(capsys)
    assert settle is None
    assert figures["settled_test"] == 0
    assert "settle_test_ns" not in figures


# ----------------------------------------------------------------------------
# Start placement and code readback
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [0.6e-9, -1.5e-9, 2e-9])
def test_start_kept_inside_the_span(error):
    assert corner_run.start_shift(error, 1.02) == 0.0


@pytest.mark.parametrize("error, ratio", [(0.1e-9, 1.0), (-0.2e-9, 0.97), (8.5e-9, 1.006), (-9.7e-9, 1.1)])
def test_start_shift_lands_on_the_aim(error, ratio):
    shift = corner_run.start_shift(error, ratio)
    # the reference moves by the shift, the divider by shift * (1 - ratio)
    placed = error + shift * (1 - ratio) - shift
    assert abs(placed) == pytest.approx(corner_run.START_ERROR, rel=1e-9)
    assert np.sign(placed) == (1 if error >= 0 else -1)


def test_code_waveform_reads_each_bit_in_place():
    time = np.array([0.0, 1e-9])
    waves = {f"v_dac{bit}_": np.zeros(2) for bit in range(10)}
    waves["v_dac9_"] = np.array([1.8, 0.0])
    waves["v_dac0_"] = np.array([0.0, 1.8])
    waves["v_dac3_"] = np.array([1.8, 1.8])
    code = corner_run.code_waveform(time, waves, 1.8)
    assert list(code) == [512 + 8, 1 + 8]


def test_rate_reads_the_edges_before_the_end():
    edges = np.arange(100) * 1.25e-9
    assert corner_run.rate(edges, 50e-9, 20e-9) == pytest.approx(800e6)
    with pytest.raises(corner_run.BenchError):
        corner_run.rate(edges, 50e-9, 1e-9)


# ----------------------------------------------------------------------------
# Transistor run start
# ----------------------------------------------------------------------------

def test_start_code_lies_whole_codes_off_on_its_side():
    assert corner_run.start_code(582.3, -8) == 574
    assert corner_run.start_code(582.3, 8) == 591


@pytest.mark.parametrize("corner, side", [("tt", -1), ("ff", -1), ("ss", 1)])
def test_direction_by_corner(monkeypatch, corner, side):
    monkeypatch.delenv("ENKFAB_DIRECTION", raising=False)
    assert corner_run.direction({"corner": corner}) == side


def test_direction_given_and_garbled(monkeypatch):
    monkeypatch.setenv("ENKFAB_DIRECTION", "above")
    assert corner_run.direction({"corner": "tt"}) == 1
    monkeypatch.setenv("ENKFAB_DIRECTION", "sideways")
    with pytest.raises(corner_run.BenchError):
        corner_run.direction({"corner": "tt"})


def test_fine_start_sets_control_bit_three_only():
    plain = dict(corner_run.register_writes(3, 574))
    fine = dict(corner_run.register_writes(3, 574, fine=True))
    assert fine[1] ^ plain[1] == 1 << 3
    assert fine[2] == plain[2] == 574 & 0xFF and fine[3] == plain[3] == 574 >> 8


def placement_deck(tmp_path, schedule, divider, aim, period, cause=1):
    """First compared edge error of a stand-in start whose pump starts on slow edge `cause`."""
    vdd = 1.8
    fast = schedule.logic[:schedule.logic.size - schedule.reference.size]
    pump = schedule.reference[cause] + 0.96e-9
    data = tmp_path / "placed.dat"
    lines = corner_run.placement_lines(vdd, schedule, aim, period)
    deck = f"""* placement of the first compared edge
vdiv div_clk 0 {corner_run.pwl(corner_run.clock(vdd, divider, schedule.stop))}
vlogic_fast logic_fast 0 {corner_run.pwl(corner_run.clock(vdd, fast, schedule.switch))}
{corner_run.placed_pulses(vdd, "logic", "logic_src", "logic_fast", schedule.switch)}
elogic logic_clk 0 logic_src 0 1
{corner_run.placed_pulses(vdd, "ref", "ref_src", "0", schedule.switch)}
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
    import subprocess
    result = subprocess.run(["ngspice", "-b", "placed.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    t, waves = corner_run.measure.read_wrdata(data, ["ref", "div"])
    reference = corner_run.measure.crossings(t, waves["ref"], vdd / 2, "rise")
    divider = corner_run.measure.crossings(t, waves["div"], vdd / 2, "rise")
    # one rising edge per pulse, and none added by the move
    assert np.max(waves["ref"]) < 1.1 * vdd
    first = int(np.searchsorted(reference, pump))
    gaps = np.diff(reference)
    assert gaps[first - 1] > corner_run.EARLIEST - 20e-12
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
    schedule = corner_run.Schedule(PUMP, 3)
    period = REF * 1.004
    divider = phase + period * np.arange(int(schedule.stop / period))
    error = placement_deck(tmp_path, schedule, divider, aim, period * 1.015, cause)
    assert error == pytest.approx(aim, abs=5e-12)


@pytest.mark.parametrize("aim, offset, cause", [(100e-12, 1.44e-9, 0), (-100e-12, 1.44e-9, 0),
                                                (100e-12, 1.3e-9, 1)])
def test_placement_meets_an_early_divider_edge_at_the_earliest(tmp_path, aim, offset, cause):
    # the first divider edge after the pump comes sooner than EARLIEST after its edge
    schedule = corner_run.Schedule(PUMP, 3)
    start = schedule.reference[cause]
    divider = start + offset + REF * 1.004 * np.arange(-int(start / REF), 12)
    divider = divider[divider > 1e-9]
    first = divider[divider > start + 0.96e-9][0]
    assert first - start < corner_run.EARLIEST
    error = placement_deck(tmp_path, schedule, divider, aim, REF, cause)
    # the reference path is about 35 ps slower than the divider's in this deck
    assert error == pytest.approx(first - start - corner_run.EARLIEST - 35e-12, abs=15e-12)


def test_placement_falls_back_on_the_given_period(tmp_path):
    # the last two edges before the stop are 30 ns apart, as before a ratio load
    schedule = corner_run.Schedule(PUMP, 3)
    last = schedule.reference[1] - 4e-9
    divider = np.concatenate([[last - 60e-9, last - 30e-9], last + REF * np.arange(12)])
    divider = divider[divider > 1e-9]
    error = placement_deck(tmp_path, schedule, divider, 100e-12, REF)
    assert error == pytest.approx(100e-12, abs=5e-12)


# ----------------------------------------------------------------------------
# Pump answer to the edge error
# ----------------------------------------------------------------------------

def pumped(gain, null=0.0, shared=0.0, common=0.0, tau=np.inf, errors=None, seed=5):
    """vp and vcm of a pump that charges gain * (error - null) across each cycle's pulses.

    The charge lands from 0.1 to 0.6 ns past the later edge, and vp decays
    to vcm with tau. `shared` is a further step of each cycle that falls
    from its value to a third over the run, as charge shared with a
    floating switch node. vcm and vp both move by `common` per second of
    error in the same window.
    """
    cycles = 14 if errors is None else len(errors)
    if errors is None:
        errors = np.random.default_rng(seed).uniform(-300e-12, 300e-12, cycles)
    errors = np.asarray(errors, dtype=float)
    references = 2e-9 + np.arange(cycles) * REF
    dividers = references + errors
    time = np.arange(0.0, references[-1] + REF, 25e-12)
    charge = np.zeros_like(time)
    vcm = np.full_like(time, 0.9)
    for index, (later, error) in enumerate(zip(np.maximum(references, dividers), errors)):
        share = np.clip((time - later - 0.1e-9) / 0.5e-9, 0.0, 1.0)
        falling = shared * (1 - 2 / 3 * index / (cycles - 1))
        charge += (gain * (error - null) + falling) * share
        vcm += common * error * share
    held = np.zeros_like(time)
    for index in range(1, time.size):
        held[index] = (held[index - 1] * np.exp(-25e-12 / tau)
                       + charge[index] - charge[index - 1])
    return time, {"v_xtop_vp_": vcm + held, "v_xtop_vcm_": vcm}, references, dividers


@pytest.mark.parametrize("gain", [75e6, 37.5e6, 150e6])
def test_pump_answer_reads_the_gain(capsys, gain):
    time, waves, references, dividers = pumped(gain)
    answer = corner_run.pump_figures(time, waves, references, dividers)
    figures = printed(capsys)
    assert answer == pytest.approx(gain, rel=1e-3)
    assert figures["pump_answer_mv_per_ns"] == pytest.approx(gain * 1e-6, rel=1e-3)
    assert figures["pump_positive"] == 1
    assert figures["pump_null_ps"] < 0.5


def test_pump_answer_through_the_filter_decay(capsys):
    # errors one way only, rising, as in a start below the preset
    errors = np.linspace(20e-12, 750e-12, 14)
    time, waves, references, dividers = pumped(75e6, tau=17.7e-9, errors=errors)
    answer = corner_run.pump_figures(time, waves, references, dividers)
    figures = printed(capsys)
    # the charge decays by about 6% before vp is read after it
    assert answer == pytest.approx(75e6, rel=0.1)
    assert figures["pump_positive"] == 1
    assert figures["pump_null_ps"] < 5


@pytest.mark.parametrize("null", [10e-12, -10e-12, 40e-12])
def test_pump_null_reads_the_offset(capsys, null):
    time, waves, references, dividers = pumped(75e6, null=null)
    corner_run.pump_figures(time, waves, references, dividers)
    assert printed(capsys)["pump_null_ps"] == pytest.approx(abs(null) * 1e12, rel=1e-3)


def test_pump_answer_with_the_sign_swapped_fails(capsys):
    time, waves, references, dividers = pumped(-75e6)
    answer = corner_run.pump_figures(time, waves, references, dividers)
    figures = printed(capsys)
    assert answer == pytest.approx(-75e6, rel=1e-3)
    assert figures["pump_positive"] == 0
    assert "pump_null_ps" not in figures


def test_pump_answer_with_the_edges_swapped_fails(capsys):
    time, waves, references, dividers = pumped(75e6)
    answer = corner_run.pump_figures(time, waves, dividers, references)
    assert answer == pytest.approx(-75e6, rel=1e-3)
    assert printed(capsys)["pump_positive"] == 0


def test_dead_pump_fails(capsys):
    time, waves, references, dividers = pumped(0.0)
    corner_run.pump_figures(time, waves, references, dividers)
    assert printed(capsys)["pump_positive"] == 0


@pytest.mark.parametrize("errors", [np.linspace(20e-12, 750e-12, 14),
                                    np.linspace(-20e-12, -750e-12, 14)])
def test_dead_pump_with_shared_charge_has_a_far_null(capsys, errors):
    # Falling with the run, the shared charge follows an error that moves
    # one way, so its sign alone can pass, and only the null shows it.
    time, waves, references, dividers = pumped(0.0, shared=30e-3, tau=17.7e-9, errors=errors)
    corner_run.pump_figures(time, waves, references, dividers)
    figures = printed(capsys)
    assert figures["pump_positive"] == 0 or figures["pump_null_ps"] > 500


def test_common_move_of_vp_and_vcm_is_no_answer(capsys):
    # vp alone would rise 200 mV/ns with the error, all of it carried by vcm
    time, waves, references, dividers = pumped(0.0, common=200e6)
    corner_run.pump_figures(time, waves, references, dividers)
    assert printed(capsys)["pump_positive"] == 0


def test_pump_answer_needs_vcm():
    time, waves, references, dividers = pumped(75e6)
    del waves["v_xtop_vcm_"]
    with pytest.raises(corner_run.BenchError):
        corner_run.pump_figures(time, waves, references, dividers)


@pytest.mark.parametrize("garble", ["nan", "outside", "constant"])
def test_pump_answer_on_garbled_input_fails(capsys, garble):
    time, waves, references, dividers = pumped(75e6)
    if garble == "nan":
        waves["v_xtop_vp_"][100] = np.nan
    elif garble == "outside":
        dividers[-1] = time[-1]
    else:
        dividers = references + 100e-12
    assert corner_run.pump_figures(time, waves, references, dividers) is None
    figures = printed(capsys)
    assert figures["pump_positive"] == 0
    assert "pump_answer_mv_per_ns" not in figures


# ----------------------------------------------------------------------------
# Fitted ring and divider
# ----------------------------------------------------------------------------

def run_fitted(tmp_path, name, copy, track, iprop, tran, vectors):
    """Waveforms of the fitted ring and divider alone, fed by fixed currents."""
    data = tmp_path / f"{name}.dat"
    model = corner_run.oscillator_model(RingGains(sum_gain=1.2e13, copy=copy, track=track), "7")
    deck = f"""* fitted ring and divider
.include {corner_run.LOOP_MODELS}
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
    import subprocess
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return corner_run.measure.read_wrdata(data, [f"w{index}" for index in range(len(vectors))])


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
    t, waves = run_fitted(tmp_path, "edges", 1.0, 1.0, "0.4u", f"{corner_run.MODEL_STEP:.3e} 1u",
                          ["v(xvcodiv.phase)", "v(div_clk)"])
    edges = corner_run.measure.crossings(t, waves["w1"], 0.9, "rise")
    whole = np.interp(np.arange(1, np.floor(waves["w0"][-1]) + 1), waves["w0"], t)
    assert edges.size == whole.size > 40
    assert np.max(np.abs(edges - whole)) < 1e-12

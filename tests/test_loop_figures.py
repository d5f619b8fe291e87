# ============================================================================
# test_loop_figures.py   loop bench step and pump figures
# ============================================================================

import numpy as np
import pytest

from benches.loop.figures import power_figures, pump_figures, step_figures
from benches.loop.settings import BenchError

REF = 1 / 50e6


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
    settle, peak = step_figures(references, dividers, errors, step_at, "test")
    figures = printed(capsys)
    assert figures["prestep_error_test_ps"] == pytest.approx(20.0)
    # 1 ns decaying by 0.7 a cycle stays outside the 50 ps band for 9 cycles
    assert settle == pytest.approx(9 * REF, rel=1e-9)
    # the first divided period after the step is 0.3 ns longer
    assert peak == pytest.approx(16 * (50e6 - 1 / (REF + 0.3e-9)), rel=1e-6)


def test_step_on_a_reference_edge_keeps_the_pre_step_mean(capsys):
    references, dividers, errors, _ = stepped()
    step_at = references[30] - 1e-9
    step_figures(references, dividers, errors, step_at, "test")
    assert printed(capsys)["prestep_error_test_ps"] == pytest.approx(20.0)


def test_step_figures_need_edges_before_the_step():
    references, dividers, errors, _ = stepped()
    with pytest.raises(BenchError):
        step_figures(references, dividers, errors, references[5], "test")


def test_step_figures_report_a_loop_that_never_settles(capsys):
    references, dividers, errors, step_at = stepped(decay=1.0)
    settle, _ = step_figures(references, dividers, errors, step_at, "test")
    figures = printed(capsys)
    assert settle is None
    assert figures["settled_test"] == 0
    assert "settle_test_ns" not in figures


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
    answer = pump_figures(time, waves, references, dividers)
    figures = printed(capsys)
    assert answer == pytest.approx(gain, rel=1e-3)
    assert figures["pump_answer_mv_per_ns"] == pytest.approx(gain * 1e-6, rel=1e-3)
    assert figures["pump_positive"] == 1
    assert figures["pump_null_ps"] < 0.5


def test_pump_answer_through_the_filter_decay(capsys):
    # errors one way only, rising, as in a start below the preset
    errors = np.linspace(20e-12, 750e-12, 14)
    time, waves, references, dividers = pumped(75e6, tau=17.7e-9, errors=errors)
    answer = pump_figures(time, waves, references, dividers)
    figures = printed(capsys)
    # the charge decays by about 6% before vp is read after it
    assert answer == pytest.approx(75e6, rel=0.1)
    assert figures["pump_positive"] == 1
    assert figures["pump_null_ps"] < 5


@pytest.mark.parametrize("null", [10e-12, -10e-12, 40e-12])
def test_pump_null_reads_the_offset(capsys, null):
    time, waves, references, dividers = pumped(75e6, null=null)
    pump_figures(time, waves, references, dividers)
    assert printed(capsys)["pump_null_ps"] == pytest.approx(abs(null) * 1e12, rel=1e-3)


def test_pump_answer_with_the_sign_swapped_fails(capsys):
    time, waves, references, dividers = pumped(-75e6)
    answer = pump_figures(time, waves, references, dividers)
    figures = printed(capsys)
    assert answer == pytest.approx(-75e6, rel=1e-3)
    assert figures["pump_positive"] == 0
    assert "pump_null_ps" not in figures


def test_pump_answer_with_the_edges_swapped_fails(capsys):
    time, waves, references, dividers = pumped(75e6)
    answer = pump_figures(time, waves, dividers, references)
    assert answer == pytest.approx(-75e6, rel=1e-3)
    assert printed(capsys)["pump_positive"] == 0


def test_dead_pump_fails(capsys):
    time, waves, references, dividers = pumped(0.0)
    pump_figures(time, waves, references, dividers)
    assert printed(capsys)["pump_positive"] == 0


@pytest.mark.parametrize("errors", [np.linspace(20e-12, 750e-12, 14),
                                    np.linspace(-20e-12, -750e-12, 14)])
def test_dead_pump_with_shared_charge_has_a_far_null(capsys, errors):
    # Falling with the run, the shared charge follows an error that moves
    # one way, so its sign alone can pass, and only the null shows it.
    time, waves, references, dividers = pumped(0.0, shared=30e-3, tau=17.7e-9, errors=errors)
    pump_figures(time, waves, references, dividers)
    figures = printed(capsys)
    assert figures["pump_positive"] == 0 or figures["pump_null_ps"] > 500


def test_common_move_of_vp_and_vcm_is_no_answer(capsys):
    # vp alone would rise 200 mV/ns with the error, all of it carried by vcm
    time, waves, references, dividers = pumped(0.0, common=200e6)
    pump_figures(time, waves, references, dividers)
    assert printed(capsys)["pump_positive"] == 0


def test_pump_answer_needs_vcm():
    time, waves, references, dividers = pumped(75e6)
    del waves["v_xtop_vcm_"]
    with pytest.raises(BenchError):
        pump_figures(time, waves, references, dividers)


@pytest.mark.parametrize("garble", ["nan", "outside", "constant"])
def test_pump_answer_on_garbled_input_fails(capsys, garble):
    time, waves, references, dividers = pumped(75e6)
    if garble == "nan":
        waves["v_xtop_vp_"][100] = np.nan
    elif garble == "outside":
        dividers[-1] = time[-1]
    else:
        dividers = references + 100e-12
    assert pump_figures(time, waves, references, dividers) is None
    figures = printed(capsys)
    assert figures["pump_positive"] == 0
    assert "pump_answer_mv_per_ns" not in figures




# ----------------------------------------------------------------------------
# Analog power
# ----------------------------------------------------------------------------

def test_power_of_a_selected_run_is_its_own(capsys):
    power_figures({"core": 2.8e-3, "output": 3.7e-3, "selected": True}, 9e-3)
    figures = printed(capsys)
    assert figures["analog_power_mw"] == pytest.approx(6.5)
    assert figures["outbuf_power_mw"] == pytest.approx(3.7)
    assert "core_power_mw" not in figures


def test_power_of_an_unselected_run_takes_the_open_loop_output(capsys):
    power_figures({"core": 2.8e-3, "output": 0.3e-3, "selected": False}, 3.7e-3)
    figures = printed(capsys)
    assert figures["analog_power_mw"] == pytest.approx(6.5)
    assert figures["core_power_mw"] == pytest.approx(2.8)
    assert figures["outbuf_power_mw"] == pytest.approx(3.7)

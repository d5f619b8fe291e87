# ============================================================================
# test_plant.py   plant model against known answers
# ============================================================================

import dataclasses
import json
import math

import numpy as np
import pytest

from model.loop import Loop
from model.plant import (CODES, Plant, PlantError, Reference, TuningTable, load_case)

FREF = 50e6


class Flat:
    """Ring at one frequency per band, independent of the code."""

    def __init__(self, frequency=800e6, slope=0.0):
        self.f = frequency
        self.slope = slope

    def frequency(self, band, code):
        return self.f * (1 + 0.1 * band) + self.slope * code


def running(plant, band=0, code=0, ratio=16, pump_en=1, ratio_load=0):
    plant.bias = 1.0
    plant.set_controls(band, code, pump_en, 1, 1, ratio, ratio_load)
    return plant


def run_to(plant, kind, count=1, limit=10e-6):
    seen = 0
    while plant.time < limit:
        event = plant.step(limit)
        if event.kind == kind:
            seen += 1
            if seen == count:
                return event
    raise AssertionError(f"no {kind} number {count} before {limit} s")


# ----------------------------------------------------------------------------
# Proportional path
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference_first", [True, False])
def test_one_pump_pulse_gives_the_rc_step_and_tanh_shift(reference_first):
    loop = Loop()
    f0 = 800e6
    ratio = 16
    first_div = (ratio - ratio // 2) / f0
    skew = 1e-9
    phase = first_div - skew if reference_first else first_div + skew
    plant = running(Plant(loop, Flat(f0), Reference(FREF, phase=phase), divider_ratio=ratio), ratio=ratio)

    run_to(plant, "lead")
    ref, div = plant.ref_rises[0], plant.div_rises[0]
    width = abs(div - ref)
    sign = 1 if reference_first else -1

    # vp right after the pulse, then decaying for the retimer delay
    vp = sign * loop.icp * loop.r * (1 - math.exp(-width / (loop.r * loop.c)))
    vp *= math.exp(-plant.retimer_delay / (loop.r * loop.c))
    knee = loop.share * loop.fout / loop.gain
    assert plant.vp == pytest.approx(vp, rel=1e-9)
    assert plant.frequency() == pytest.approx(f0 * (1 + loop.share * math.tanh(vp / knee)), rel=1e-12)

    # A 1 ns skew drives vp by about 40 mV with the first-cut pump and filter
    assert width == pytest.approx(skew, abs=5e-12)
    assert sign * plant.vp == pytest.approx(0.0385, rel=0.03)
    assert plant.lead == int(reference_first)


def test_constant_phase_error_gives_the_periodic_vp_and_frequency():
    # With the ring's gain made negligible the skew stays constant, and vp
    # settles to the periodic solution of an RC charged for the skew each period.
    loop = dataclasses.replace(Loop(), share=1e-9)
    f0 = 800e6
    ratio = 16
    skew = 0.5e-9
    reference = Reference(FREF, phase=(ratio - ratio // 2) / f0 - skew)
    plant = running(Plant(loop, Flat(f0), reference, divider_ratio=ratio), ratio=ratio)
    tau = loop.r * loop.c
    period = 1 / FREF
    after = loop.icp * loop.r * (1 - math.exp(-skew / tau)) / (1 - math.exp(-period / tau))
    before = after * math.exp(-(period - skew) / tau)

    run_to(plant, "ref_rise", 200)
    assert plant.vp == pytest.approx(before, rel=1e-5)
    run_to(plant, "div_rise")
    assert plant.vp == pytest.approx(after, rel=1e-5)
    assert plant.frequency() == pytest.approx(f0 * (1 + loop.share * math.tanh(after / plant.knee)), rel=1e-12)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def test_ratio_change_takes_effect_at_a_period_boundary():
    f0 = 800e6
    plant = running(Plant(Loop(), Flat(f0), Reference(FREF, stop=0.0), divider_ratio=16),
                    ratio=12, pump_en=0)
    run_to(plant, "div_rise")
    plant.set_controls(0, 0, 0, 1, 1, 12, 1)
    for _ in range(5):
        run_to(plant, "div_rise")
    periods = np.round(np.diff(plant.div_rises) * f0, 9)

    # Two synchroniser flops and the edge detector: the third edge loads the word
    assert list(periods) == [16, 16, 16, 12, 12]
    assert plant.loaded == [16, 12]


def test_divider_loads_the_word_present_at_the_load_edge():
    f0 = 800e6
    plant = running(Plant(Loop(), Flat(f0), Reference(FREF, stop=0.0), divider_ratio=15),
                    ratio=16, pump_en=0)
    run_to(plant, "div_rise")
    plant.set_controls(0, 0, 0, 1, 1, 16, 1)
    run_to(plant, "div_rise", 2)
    plant.set_controls(0, 0, 0, 1, 1, 31, 1)
    run_to(plant, "div_rise", 2)
    assert plant.loaded == [15, 31]


@pytest.mark.parametrize("sync, loaded", [(1, [31]), (0, [31, 16])])
def test_toggle_before_the_first_edge_is_lost_only_with_the_synchroniser_at_its_level(sync, loaded):
    plant = running(Plant(Loop(), Flat(), Reference(FREF, stop=0.0), divider_ratio=31, divider_sync=sync),
                    ratio=16, pump_en=0, ratio_load=1)
    run_to(plant, "div_rise", 4)
    assert plant.loaded == loaded
    assert plant.ratio_active == loaded[-1]


def test_toggle_after_the_first_edge_reaches_a_synchroniser_powered_up_high():
    plant = running(Plant(Loop(), Flat(), Reference(FREF, stop=0.0), divider_ratio=31, divider_sync=1),
                    ratio=16, pump_en=0, ratio_load=1)
    run_to(plant, "div_rise", 2)
    plant.set_controls(0, 0, 0, 1, 1, 16, 0)
    run_to(plant, "div_rise", 3)
    assert plant.loaded == [31, 16]


@pytest.mark.parametrize("sync", [2, -1, None])
def test_divider_synchroniser_level_other_than_0_or_1_fails(sync):
    with pytest.raises(PlantError, match="synchroniser"):
        Plant(Loop(), Flat(), Reference(FREF), divider_sync=sync)


def test_divider_refuses_a_word_below_eight():
    plant = running(Plant(Loop(), Flat(), Reference(FREF, stop=0.0), divider_ratio=16), ratio=3, pump_en=0)
    plant.set_controls(0, 0, 0, 1, 1, 3, 1)
    with pytest.raises(PlantError, match="ratio word 3"):
        run_to(plant, "div_rise", 4)


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def test_gap_removes_exactly_its_edges_and_the_train_resumes_in_phase():
    reference = Reference(FREF, phase=3e-9, gaps=[(1.005e-6, 200e-9)])
    plant = running(Plant(Loop(), Flat(), reference), pump_en=0)
    while plant.time < 2e-6:
        plant.step(2e-6)
    rises = np.array(plant.ref_rises)
    steps = np.round(np.diff(rises) * FREF, 9)
    assert list(np.nonzero(steps != 1)[0]) == [50]
    assert steps[50] == 11
    assert rises[51] == pytest.approx(3e-9 + 61 / FREF, abs=1e-15)
    assert reference.missing(1e-6, 1.3e-6) == 10
    assert reference.missing(0.0, 1e-6) == 0


def test_stop_and_resume_during_a_run():
    plant = running(Plant(Loop(), Flat(), Reference(FREF)), pump_en=0)
    run_to(plant, "ref_fall", 10)
    plant.stop_reference()
    while plant.time < 1e-6:
        plant.step(1e-6)
    assert len(plant.ref_rises) == 10
    plant.resume_reference()
    while plant.time < 1.09e-6:
        plant.step(1.09e-6)
    assert len(plant.ref_rises) == 15
    assert plant.ref_rises[10] == pytest.approx(1e-6, abs=1e-15)


def test_ring_free_runs_without_the_reference_and_vp_decays():
    loop = Loop()
    plant = running(Plant(loop, Flat(), Reference(FREF, stop=0.0)), pump_en=0)
    plant.vp = 0.1
    while plant.time < 100e-9:
        plant.step(100e-9)
    assert plant.vp == pytest.approx(0.1 * math.exp(-100e-9 / (loop.r * loop.c)), rel=1e-9)


def test_stopped_reference_leaves_dn_on_and_vp_at_minus_icp_r():
    loop = Loop()
    f0 = 800e6
    plant = running(Plant(loop, Flat(f0), Reference(FREF, stop=0.0)))
    while plant.time < 2e-6:
        plant.step(2e-6)
    knee = loop.share * loop.fout / loop.gain
    assert plant.vp == pytest.approx(-loop.icp * loop.r, rel=1e-6)
    assert plant.frequency() == pytest.approx(f0 * (1 - loop.share * math.tanh(loop.icp * loop.r / knee)),
                                              rel=1e-9)


# ----------------------------------------------------------------------------
# Garbled parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [dict(icp=-37e-6), dict(r=0.0), dict(c=float("nan")),
                                    dict(share=0.7), dict(fref=0.0), dict(kp=-1e8)])
def test_garbled_loop_fails(change):
    with pytest.raises(PlantError):
        Plant(dataclasses.replace(Loop(), **change), Flat(), Reference(FREF))


@pytest.mark.parametrize("frequency", [float("nan"), -1e6, 0.0])
def test_garbled_tuning_fails(frequency):
    with pytest.raises(PlantError):
        Plant(Loop(), Flat(frequency), Reference(FREF))


@pytest.mark.parametrize("ratio", [7, 32])
def test_divider_ratio_out_of_range_fails(ratio):
    with pytest.raises(PlantError):
        Plant(Loop(), Flat(), Reference(FREF), divider_ratio=ratio)


@pytest.mark.parametrize("phase", [-1e-9, 20e-9, float("inf")])
def test_reference_phase_outside_a_period_fails(phase):
    with pytest.raises(PlantError):
        Reference(FREF, phase=phase)


def test_tuning_table_shape_and_order():
    with pytest.raises(PlantError, match="8 x 1024"):
        TuningTable(np.ones((8, 10)))
    falling = np.tile(np.linspace(2e8, 1e8, CODES), (8, 1))
    with pytest.raises(PlantError, match="not rising"):
        TuningTable(falling)


def test_committed_case_loads_and_garbled_case_fails(tmp_path):
    loop, tuning, bias_tau = load_case("tests/cases/plant_tt.json")
    assert tuning.frequency(0, 0) < 500e6 < 800e6 < tuning.frequency(7, 1023)
    assert loop.kp == 100e6 and bias_tau > 0

    case = json.loads(open("tests/cases/plant_tt.json").read())
    del case["loop"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(case))
    with pytest.raises(PlantError):
        load_case(path)
    path.write_text("not json")
    with pytest.raises(PlantError):
        load_case(path)


# ----------------------------------------------------------------------------
# Closed loop with a stand-in integrator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reversed_lead, locks", [(False, True), (True, False)])
def test_bang_bang_stand_in_locks_only_with_the_right_lead_sense(reversed_lead, locks):
    # A plain accumulator on lead, sampled at the falling reference edge,
    # pulls the ring in from 8 codes off; the reversed sense runs away.
    tuning = TuningTable.from_polynomials([[300e6 + 100e6 * b, 0.2e6] for b in range(8)])
    target = 16 * FREF
    band, lock_code = 4, (target - 700e6) / 0.2e6
    plant = running(Plant(Loop(), tuning, Reference(FREF, phase=7e-9), divider_ratio=16), band=band,
                    code=int(lock_code) + 8)
    accumulator = (int(lock_code) + 8) * 256.0
    sampled = 0
    while plant.time < 40e-6:
        event = plant.step(40e-6)
        if event.kind == "ref_fall":
            sampled = plant.lead ^ reversed_lead
        if event.kind == "ref_rise":
            accumulator = min(max(accumulator + (32 if sampled else -32), 0), 1023 * 256)
            plant.set_controls(band, int(accumulator) >> 8, 1, 1, 0, 16, 0)
    rises = np.array(plant.div_rises[-50:])
    mean = (len(rises) - 1) / (rises[-1] - rises[0])
    assert (abs(mean / FREF - 1) < 1e-4) == locks

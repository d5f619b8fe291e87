# ============================================================================
# runs.py   open-loop, transistor, settling and whole-loop runs
# ============================================================================

import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.loop.deck import (clock, code_levels, controls, has_reset_port, kit_buffer, logic_deck,
                               oscillator_model, own_netlist, placed_pulses, preamble, pwl,
                               register_writes, top_instance)
from benches.loop.edges import (bias_held, held_kept, loop_edges, pump_start, rate, ring_edges,
                                segment_figures)
from benches.loop.figures import correction_figures, lock_figures, lock_results, step_figures
from benches.loop.settings import (CAL_STEP, CAL_TIME, DAC_BITS, DAC_FULL, FAST_PERIOD, FAST_LIMIT,
                                   HANDSHAKE_FROM, LOGIC_DRIVES, MODEL_STEP, PERIOD, PERIOD_CHECK, PROBE_STEP,
                                   PRESET_OFFSET, PRESET_SPAN, RATIO, RING_STEP, SEGMENT,
                                   SETTLE_CYCLES, START_AIM, START_KEPT, STEP_CYCLES, TARGET,
                                   TRANSISTOR_CYCLES, BenchError, figure, log)
from benches.loop.start import Schedule, placement_lines, start_code, start_shift
from model import measure
from model.preset import preset_code

LOCK_VECTORS = (["v(ref_in)", "v(div_clk)", "v(pump_en)", "v(xtop.ring_out)", "v(lead)",
                 "v(xtop.vp)", "v(xtop.vcm)", "v(lock)", "v(lor)", "v(sel_ring)", "v(ratio_load)",
                 "v(bias_en_logic)", "i(vvdd)", "i(vvddo)", "v(band2)", "v(band1)", "v(band0)"]
                + [f"v({name})" for name in DAC_BITS])
SETTLING_VECTORS = (["v(ref_in)", "v(div_clk)", "v(pump_en)", "v(xtop.vp)", "v(lead)", "v(lock)",
                     "v(lor)", "v(bias_en_logic)", "v(xtop.xvcodiv.phase)", "v(band2)", "v(band1)",
                     "v(band0)"] + [f"v({name})" for name in DAC_BITS])


@dataclass
class Preset:
    band:  int
    code:  float          # interpolated code for RATIO x FREF
    slope: float          # Hz per code about it
    gain:  float          # log-log gain against Iband + Idac


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=output,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|timestep too small",
                                           text, re.M | re.I):
        raise BenchError(f"ngspice failed, see {log_path}")
    return text


def run_counts(text):
    accepted = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    rejected = re.search(r"Rejected timepoints\s*=\s*(\d+)", text)
    if not accepted or not rejected:
        raise BenchError("ngspice printed no time point counts")
    solver = "klu" if re.search(r"\bKLU\b", text) else "sparse"
    return int(accepted.group(1)), int(rejected.group(1)), solver


def simulate(env, name, deck, stop, vectors, step=RING_STEP, cosim=False, before=None):
    """Run a deck to `stop`, writing `vectors`; returns waveforms and counts.

    `before` replaces the plain run with control lines that stop and resume it.
    """
    data = env["dir"] / f"{name}.dat"
    # Under d_cosim ngspice drops trtol to 1, which costs time and no accuracy here
    trtol = "set xtrtol=7\n" if cosim else ""
    running = "\n".join(before) if before else "run"
    # Only the written vectors are kept, which saves about 2 GB a run
    deck += f"""
.save {' '.join(vectors)}
.tran {step:.3e} {stop:.6e}
.control
set num_threads=1
{trtol}option noinit
{running}
wrdata {data} {' '.join(vectors)}
rusage all
.endc
.end
"""
    deck_path = env["dir"] / f"{name}.sp"
    deck_path.write_text(deck)
    started = time.time()
    text = run_ngspice(deck_path, env["dir"] / f"{name}.log")
    wall = time.time() - started
    accepted, rejected, solver = run_counts(text)
    log(f"{name}: {wall:.0f} s, {accepted} accepted and {rejected} rejected time points, "
        f"{stop * 1e9:.0f} ns, {solver}")
    t, waves = measure.read_wrdata(data, [re.sub(r"\W", "_", vector) for vector in vectors])
    return t, waves, {"wall": wall, "accepted": accepted, "rejected": rejected,
                      "stop": stop, "solver": solver}


# ----------------------------------------------------------------------------
# Open loop and preset
# ----------------------------------------------------------------------------

def open_loop(env, name, settings):
    """Ring frequency and power at each (band, code, selected), one segment each.

    The reference runs throughout. The mux selects the ring in the segments
    marked selected, and the first segment must not be one, so that the
    operating point is that of the other open-loop runs.
    """
    vdd = env["vdd"]
    count = len(settings)
    if settings[0][2]:
        raise BenchError("the first open-loop segment must leave the mux on the reference")
    stop = count * SEGMENT
    deck = preamble(env, f"open loop {name} at {env['corner']}") + top_instance()
    rises = 2e-9 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    deck += f"vref_src ref_src 0 {pwl(clock(vdd, rises, stop))}\n" + kit_buffer("ref_src", "ref_in")

    levels = {}
    for band, code, _ in settings:
        for node, value in code_levels(band, code).items():
            levels.setdefault(node, []).extend(value)
    for node, value in (("pump_en", 0), ("bias_fast", 1), ("bias_en", 1), ("ratio_load", 1)):
        levels[node] = [value] * count
    if has_reset_port():
        levels["rst_n"] = [1] * count
    levels["sel_ring"] = [int(selected) for _, _, selected in settings]
    deck += controls(vdd, levels, SEGMENT)

    vectors = ["v(xtop.ring_out)", "i(vvdd)", "i(vvddo)"]
    t, waves, counts = simulate(env, name, deck, stop, vectors)
    edges = measure.crossings(t, waves["v_xtop_ring_out_"], vdd / 2, "rise")
    frequencies, power = segment_figures(t, waves, edges, [selected for _, _, selected in settings],
                                         vdd, name)
    counts["ring_cycles"] = edges.size
    counts["power"] = power
    return frequencies, counts


def spanned(code):
    """Open-loop codes: `code`, whole and inside the DAC, and PRESET_SPAN either side."""
    centre = int(np.clip(round(code), PRESET_SPAN, DAC_FULL - PRESET_SPAN))
    return [centre - PRESET_SPAN, centre, centre + PRESET_SPAN]


def first_codes(fitted):
    """Band and open-loop codes for RATIO x FREF from the model's tuning map."""
    band, guess = fitted.lock_point(RATIO)
    return band, spanned(guess)


def choose_preset(env, fitted):
    """Band and code for RATIO x FREF, measured on the assembled top.

    The model's tuning map of this corner gives the band and a first code;
    one open-loop run at that code and PRESET_SPAN either side interpolates
    the preset, with the mux held on the reference as the transistor run
    holds it, and a second run follows only if the preset lies outside twice
    that span.
    """
    band, codes = first_codes(fitted)
    figure("preset_model_code", fitted.lock_point(RATIO)[1])
    for attempt in range(2):
        freqs, counts = open_loop(env, "open_preset" if attempt == 0 else "open_again",
                                  [(band, code, False) for code in codes])
        for code, frequency in zip(codes, freqs):
            log(f"open loop band {band} code {code}: {frequency / 1e6:.3f} MHz")
        code = preset_code(codes, freqs, TARGET)
        if not 0 <= code <= DAC_FULL:
            raise BenchError(f"preset code {code:.1f} outside the DAC")
        if abs(code - codes[1]) <= 2 * PRESET_SPAN:
            break
        codes = spanned(code)
    else:
        raise BenchError(f"preset code {code:.1f} still outside the open-loop span")
    figure("open_points_per_ring_cycle", counts["accepted"] / counts["ring_cycles"])
    figure("open_seconds_per_point", counts["wall"] / counts["accepted"])

    # log-log gain of frequency against Iband + Idac, in units of Iunit
    slope = (freqs[2] - freqs[0]) / (2 * PRESET_SPAN)
    code_per_unit = (DAC_FULL + 1) / 1.8
    units = 3 + band + 1.8 * code / (DAC_FULL + 1)
    gain = slope * code_per_unit * units / TARGET
    return Preset(band, code, slope, gain)


def selected_power(env, preset):
    """Output buffer power with the ring selected at the mux, at the preset.

    The transistor run ends before the logic's first lock selects the ring,
    so the output buffer's power at the ring's rate comes from this open-loop
    run, whose second segment selects the ring.
    """
    code = int(round(preset.code))
    freqs, counts = open_loop(env, "open_power", [(preset.band, code, False), (preset.band, code, True)])
    core, output = counts["power"][1]
    figure("open_selected_mhz", freqs[1] / 1e6)
    figure("open_select_shift_mhz", (freqs[1] - freqs[0]) / 1e6)
    figure("open_core_power_mw", core * 1e3)
    figure("open_outbuf_power_mw", output * 1e3)
    return output


# ----------------------------------------------------------------------------
# Logic alone and placement
# ----------------------------------------------------------------------------

def pump_cycle(env, band, code):
    """Logic clock edge on which pump_en rises, from the logic alone."""
    vdd = env["vdd"]
    schedule = Schedule(None, 0)
    cells, kit = own_netlist(env)
    deck = f"* logic start sequence at {env['corner']}\n"
    deck += f".include {env['header']}\n.include {cells}\n.include {kit}\n"
    deck += f"vbench vbench 0 {vdd}\nvvss vss 0 0\n"
    deck += "vlead lead 0 0\n"
    deck += f"vdiv div_src 0 {pwl(clock(vdd, 1e-9 + 8 * FAST_PERIOD * np.arange(60), schedule.stop))}\n"
    deck += kit_buffer("div_src", "div_clk")
    deck += logic_deck(vdd, schedule, band, code)
    for node in LOGIC_DRIVES:
        deck += f"rload_{node} {node} 0 1meg\n"
    t, w, _ = simulate(env, "logic_start", deck, schedule.stop,
                       ["v(pump_en)", "v(logic_clk)", "v(lor)", "v(ratio4)"],
                       step=FAST_PERIOD / 20, cosim=True)
    # after the pump starts the bench's fast clocks alias in the watchdog, so
    # only the start sequence is judged here
    rises = measure.crossings(t, w["v_pump_en_"], vdd / 2, "rise")
    if rises.size < 1:
        raise BenchError("logic alone: pump_en never rose")
    if np.any(w["v_lor_"][t < rises[0]] > vdd / 2):
        raise BenchError("logic alone: lor rose during the start sequence")
    clocks = measure.crossings(t, w["v_logic_clk_"], vdd / 2, "rise")
    cycle = int(np.searchsorted(clocks, rises[0])) - 1
    if clocks.size != FAST_LIMIT:
        raise BenchError(f"logic alone: {clocks.size} clock edges, {FAST_LIMIT} placed")
    log(f"logic alone: pump_en rises after logic clock edge {cycle}")
    return cycle


def placed(env, name, make_deck, vectors, step, fast_edges, probe_step=None):
    """Probe a start, then run it with the reference placed off the divider.

    make_deck(shift, probe) gives a deck and its schedule. The probe ends
    after the first reference edge that follows pump_en. If the error there
    lies outside START_KEPT, the 50 MHz edges are moved so that it becomes
    START_ERROR: too small an error would not show a pull-in, and a large one
    costs tens of cycles of phase slewing on transistors. The ring spends the
    shift in its state before the first slow edge, so the divider moves by the
    shift times the ratio of that frequency to the one at the start, both
    read in the probe, which may take longer steps than the run.
    """
    vdd = env["vdd"]
    deck, schedule = make_deck(0.0, True)
    t, w, probe = simulate(env, f"{name}_probe", deck, schedule.stop, vectors, probe_step or step,
                           cosim=True)
    start = pump_start(t, w["v_pump_en_"], vdd)
    reference = measure.crossings(t, w["v_ref_in_"], vdd / 2, "rise")
    divider = measure.crossings(t, w["v_div_clk_"], vdd / 2, "rise")
    _, _, errors = measure.paired_errors(reference, divider, start, PERIOD)
    error = errors[0]
    first = reference[reference >= start][0]
    shift = 0.0
    if not START_KEPT[0] <= abs(error) <= START_KEPT[1]:
        edges = fast_edges(t, w)
        shift = start_shift(error, rate(edges, schedule.switch, PERIOD) / rate(edges, first, PERIOD))
    log(f"{name} probe: start error {error * 1e12:.0f} ps, events moved by {shift * 1e12:.0f} ps")
    deck, schedule = make_deck(shift, False)
    t, w, counts = simulate(env, name, deck, schedule.stop, vectors, step, cosim=True)
    bias_held(t, w, vdd)
    counts["probe_wall"] = probe["wall"]
    return t, w, counts, schedule


# ----------------------------------------------------------------------------
# Transistor run: every block transistors, logic in d_cosim
# ----------------------------------------------------------------------------

def start_period(t, w, vdd, start, expected):
    """Divided period just before the pump starts, against the expected one."""
    divider = measure.crossings(t, w["v_div_clk_"], vdd / 2, "rise")
    before = divider[divider < start]
    if before.size < 2:
        raise BenchError("fewer than two divider edges before the pump starts")
    off = (before[-1] - before[-2]) / expected - 1
    figure("start_period_pct", abs(off) * 100)
    if abs(off) > PERIOD_CHECK:
        log(f"the divided period before the pump is {off * 100:+.2f}% off the open-loop one, "
            f"so the placement took the open-loop period")
    return off


def transistor_run(env, preset, offset, pump):
    """Every block transistors, the logic in d_cosim, from a code preset and near lock.

    The run starts from the operating point at the written band and code,
    which the bench holds until the logic drives them. The code lies
    `offset` codes from the interpolated preset, in a warm start whose
    acquisition steps one code a cycle, and the first compared edges
    START_AIM apart, on the side that the code's error drives them to.
    The aim is kept small because the PFD is released a few hundred ps after
    the reference edge that starts the pump, and a divider lagging by more
    would reach it first and open a down pulse of nearly a whole period.
    """
    vdd = env["vdd"]
    first_code = start_code(preset.code, offset)
    aim = -np.sign(offset) * START_AIM
    schedule = Schedule(pump, TRANSISTOR_CYCLES, wait_from=HANDSHAKE_FROM)
    divided = RATIO / (TARGET + (first_code - preset.code) * preset.slope)
    release = schedule.written(register_writes(preset.band, first_code, True))

    deck = preamble(env, f"transistor run at {env['corner']}") + top_instance()
    deck += placed_pulses(vdd, "ref", "ref_src", "0", schedule.switch)
    deck += kit_buffer("ref_src", "ref_in")
    deck += logic_deck(vdd, schedule, preset.band, first_code, fine=True, pulsed=True, release=release)
    stop = schedule.stop + PERIOD / 2
    t, w, counts = simulate(env, "lock", deck, stop, LOCK_VECTORS, RING_STEP, cosim=True,
                            before=placement_lines(vdd, schedule, aim, divided))
    bias_held(t, w, vdd)
    start = pump_start(t, w["v_pump_en_"], vdd)
    held_kept(t, w, vdd, preset.band, first_code, release, start)
    start_period(t, w, vdd, start, divided)
    log(f"transistor run: code {first_code} against the preset {preset.code:.1f}, "
        f"aimed start error {aim * 1e12:.0f} ps")
    return lock_results(t, w, vdd, preset.code, counts, TRANSISTOR_CYCLES, None, "lock")


def lock_run(env, preset, pump, step_cycle, name):
    """Every block transistors through the settling and the 1 ns step (make loop-full)."""
    vdd = env["vdd"]
    first_code = start_code(preset.code, -PRESET_OFFSET)
    cycles = step_cycle + STEP_CYCLES

    def make_deck(shift, probe):
        schedule = Schedule(pump, 1 if probe else cycles, shift, None if probe else step_cycle)
        deck = preamble(env, f"lock run at {env['corner']}") + top_instance()
        reference = pwl(clock(vdd, schedule.reference, schedule.stop))
        deck += f"vref_src ref_src 0 {reference}\n" + kit_buffer("ref_src", "ref_in")
        deck += logic_deck(vdd, schedule, preset.band, first_code)
        return deck, schedule

    t, w, counts, schedule = placed(env, name, make_deck, LOCK_VECTORS, RING_STEP,
                                    lambda t, w: ring_edges(t, w, vdd))
    return lock_results(t, w, vdd, preset.code, counts, cycles, schedule.step_at, name)


# ----------------------------------------------------------------------------
# Settling run: fitted ring and divider, every other block transistors
# ----------------------------------------------------------------------------

def settling_calibration(env, band, codes, gains, name="settling_cal"):
    """Control current of the fitted oscillator at each of `codes`, settled.

    The bias, DAC and transconductor run as transistors with the pump off,
    from the operating point at the first code, so the fitted oscillator is
    calibrated on the currents it will see with the DAC settled.
    """
    vdd = env["vdd"]

    # The divider's output starts high: at phase 0 it sits at half the
    # supply, and the kit flops it clocks, resolving slowly from that
    # operating point, stalled the time step at tt.
    model = oscillator_model(gains, "1e6", phase0="0.25")
    deck = preamble(env, f"settling-run calibration at {env['corner']}", settling=model)
    deck += top_instance("enkfab_settling")
    deck += "vref_src ref_src 0 0\n" + kit_buffer("ref_src", "ref_in")
    levels = {}
    for value in codes:
        for node, bits in code_levels(band, value).items():
            levels.setdefault(node, []).extend(bits)
    for node, value in (("pump_en", 0), ("bias_fast", 1), ("sel_ring", 0),
                        ("bias_en", 1), ("ratio_load", 1)):
        levels[node] = [value] * len(codes)
    if has_reset_port():
        levels["rst_n"] = [1] * len(codes)
    deck += controls(vdd, levels, CAL_TIME)
    t, w, _ = simulate(env, name, deck, len(codes) * CAL_TIME, ["v(xtop.xvcodiv.total)"],
                       step=CAL_STEP)
    total = w["v_xtop_xvcodiv_total_"]
    ends = CAL_TIME * np.arange(1, len(codes) + 1)
    means = np.array([np.mean(total[(t > end - 100e-9) & (t <= end)]) for end in ends])
    drift = np.array([np.mean(total[(t > end - 300e-9) & (t <= end - 200e-9)]) for end in ends])
    if np.any(np.abs(drift - means) > 1e-3 * np.abs(means)):
        raise BenchError("settling-run calibration: the control current had not settled")
    return means


def control_total(codes, totals, code):
    """Control total at `code`, between the two calibrated codes around it."""
    codes = np.asarray(codes, dtype=float)
    if not codes[0] <= code <= codes[-1] or np.any(np.diff(codes) <= 0):
        raise BenchError(f"code {code:.2f} lies outside the calibrated codes {codes[0]:g} to {codes[-1]:g}")
    return float(np.interp(code, codes, totals))


def settling_run(env, band, code, gains, pump, calibrated=None):
    """Step response of the loop with the ring and divider as the fitted phase model.

    The model takes the ring's gains from the block runs at the corner, as the
    fitted loop does, so that the two differ only in the other blocks. Like
    the transistor run, it starts from the operating point at the written
    band and code, held by the bench until the logic drives them.
    """
    vdd = env["vdd"]
    first_code = start_code(code, -PRESET_OFFSET)
    figure("settling_sum_gain_mhz_per_ua", gains.sum_gain / 1e12)
    figure("settling_copy", gains.copy)
    figure("settling_track", gains.track)
    # calibrated at codes around the model's guess while the preset ran
    codes, totals = calibrated or ((), ())
    if not (len(codes) and codes[0] <= code <= codes[-1]):
        codes = [int(np.floor(code)), int(np.floor(code)) + 1]
        totals = settling_calibration(env, band, codes, gains, "settling_cal_preset")
    total_ref = control_total(codes, totals, code)
    figure("settling_total_ref_v", total_ref)

    def make_deck(shift, probe):
        cycles = 1 if probe else SETTLE_CYCLES + STEP_CYCLES
        schedule = Schedule(pump, cycles, shift, None if probe else SETTLE_CYCLES,
                            wait_from=HANDSHAKE_FROM)
        model = oscillator_model(gains, f"{total_ref:.6e}")
        deck = preamble(env, f"settling run at {env['corner']}", settling=model)
        deck += top_instance("enkfab_settling")
        reference = pwl(clock(vdd, schedule.reference, schedule.stop))
        deck += f"vref_src ref_src 0 {reference}\n" + kit_buffer("ref_src", "ref_in")
        deck += logic_deck(vdd, schedule, band, first_code, release=schedule.written(writes))
        return deck, schedule

    def phase_edges(t, w):
        # whole cycles of the fitted divider's phase, in ring cycles
        phase = np.maximum.accumulate(w["v_xtop_xvcodiv_phase_"] * RATIO)
        return np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1])), phase, t)

    writes = register_writes(band, first_code)
    # The probe's edges may lie up to about 100 ps off at its longer steps,
    # well inside the span of start errors that the run keeps.
    t, w, counts, schedule = placed(env, "settling", make_deck, SETTLING_VECTORS, MODEL_STEP,
                                    phase_edges, probe_step=PROBE_STEP)
    start = pump_start(t, w["v_pump_en_"], vdd)
    held_kept(t, w, vdd, band, first_code, schedule.written(writes), start)
    reference, divider, errors = loop_edges(t, w, vdd, start)
    before, _ = measure.split_at_step(reference, errors, schedule.step_at)
    lock_figures(before)
    before_divider, _ = measure.split_at_step(reference, divider, schedule.step_at)
    correction_figures(t, w, vdd, reference[0], before_divider, code, "_settling")
    settle, peak = step_figures(reference, divider, errors, schedule.step_at, "settling")
    figure("settling_wall_s", counts["wall"])
    return settle, peak

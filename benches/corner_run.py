#!/usr/bin/env python3
# ============================================================================
# corner_run.py   preset, settling run and transistor lock run
# ============================================================================

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.preset import preset_code  # noqa: E402

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------

FREF          = 50e6
RATIO         = 16
TARGET        = RATIO * FREF
DAC_FULL      = 1023
SEGMENT       = 50e-9        # one open-loop point
SEGMENT_SKIP  = 20e-9        # settling before the frequency is read
COARSE_STEP   = 96           # codes between coarse open-loop points
FINE_STEP     = 8
START_CYCLES  = 50           # sequencer start wait with the filters shorted
PRE_STEP      = 0.9e-6       # tracking before the reference step
POST_STEP     = 1.2e-6
REF_STEP      = 1e-9
EDGE          = 100e-12      # source edge ahead of the kit buffer
SETTLE_BAND   = 50e-12
INITIAL_ERROR = 0.5e-9       # divider lag when the settling run starts tracking
CAL_CYCLES    = 48           # settling-run model calibrated at the end of the start wait
LOCK_START    = 100e-9       # lock run: pump enabled after this
LOCK_LEAD     = 80e-12       # lock run: reference lead when the pump starts
REF_DELAY     = 180e-12      # source ramp start to the buffered reference's midpoint, tt
LOCK_CYCLES   = 14
COSIM         = ROOT / "build" / "cosim" / "enkfab_cosim.so"
LOOP_MODELS   = ROOT / "benches" / "loop_models.spice"
BEHAVIOURAL   = [name for name in os.environ.get("ENKFAB_BEHAVIOURAL", "").split(",") if name]
PRESET_GIVEN  = os.environ.get("ENKFAB_PRESET", "")
STAND_INS     = ROOT / "benches" / "design" / "behavioural.spice"
KIT_CELLS     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

DIGITAL_INPUTS = (["band2", "band1", "band0"]
                  + [f"dac{bit}" for bit in range(9, -1, -1)]
                  + [f"ratio{bit}" for bit in range(4, -1, -1)]
                  + ["ratio_load", "pump_en", "bias_en", "bias_fast", "sel_ring"])


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    # figures of a design-time run never carry a signed name
    prefix = "design_" if BEHAVIOURAL or PRESET_GIVEN else ""
    print(f"{prefix}{name} = {value:.6g}", flush=True)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def environment():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as missing:
        raise BenchError(f"signoff variable {missing} is not set") from None


def subcircuits(text, keep):
    """Lines of text without the subcircuits for which keep(name) is false."""
    kept, skip = [], False
    for line in text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            skip = not keep(match.group(1))
        if not skip:
            kept.append(line)
        if re.match(r"\.ends", line, re.I):
            skip = False
    return "\n".join(kept) + "\n"


def own_netlist(env):
    """The cells from signoff and the kit cells they lack, each defined once.

    Cells named in ENKFAB_BEHAVIOURAL are replaced by design-time stand-ins.
    """
    cells = Path(env["netlist"]).read_text()
    if BEHAVIOURAL:
        cells = subcircuits(cells, lambda name: name not in BEHAVIOURAL)
        cells += subcircuits(STAND_INS.read_text(), lambda name: name in BEHAVIOURAL)
        log(f"stand-ins for {', '.join(BEHAVIOURAL)}")
    (env["dir"] / "cells_used.spice").write_text(cells)
    defined = set(re.findall(r"^\.subckt\s+(\S+)", cells, re.M | re.I))
    kit = subcircuits(KIT_CELLS.read_text(), lambda name: name not in defined)
    (env["dir"] / "kit_cells.spice").write_text(kit)
    return env["dir"] / "cells_used.spice", env["dir"] / "kit_cells.spice"


def settling_top():
    """The analog top with the ring and divider as one fitted phase model.

    The mux and output buffer only pass the ring's clock on, so they are left
    out of this run and measured in the lock run.
    """
    text = (ROOT / "spice" / "enkfab_analog.spice").read_text()
    dropped = ("xring ", "xdivider ", "xmux ", "xoutbuf ", "cw_ring_out ", "cw_mux_out ")
    lines = [line for line in text.splitlines() if not line.startswith(dropped)]
    text = "\n".join(lines).replace("enkfab_analog", "enkfab_settling")
    return text.replace(
        "* oscillator",
        "* oscillator and divider, fitted\n"
        "xvcodiv iunit band2 band1 band0 isum iprop itrack div_clk vdd vss vcodiv\n"
        "+ ratio={ratio} f_target={f_target} gain={gain} t_cal={t_cal} phase0={phase0}")


def preamble(env, title, settling=None):
    cells, kit = own_netlist(env)
    if settling is None:
        divider = "" if "divider" in BEHAVIOURAL else f".include {ROOT / 'spice' / 'divider.spice'}"
        top = f".include {ROOT / 'spice' / 'enkfab_analog.spice'}"
        # The ring's DC point is an equilibrium it leaves only on numerical
        # noise, tens of ns late or not at all, so one stage is held low
        # through the operating point.
        if "ring" not in BEHAVIOURAL:
            top += "\n.ic v(xtop.xring.r1)=0"
    else:
        top_path = env["dir"] / "enkfab_settling.spice"
        top_path.write_text(settling_top().format(**settling))
        divider = f".include {LOOP_MODELS}"
        top = f".include {top_path}"
    unused = "" if settling is None else "rclk_out clk_out 0 1meg\n"
    return f"""* {title}
.include {env['header']}
.include {cells}
.include {kit}
{divider}
{top}
.options method=trap
vvdd    vdd    0 {env['vdd']}
vvddo   vddo   0 {env['vdd']}
vbench  vbench 0 {env['vdd']}
vvss    vss    0 0
cload   clk_out 0 1p
{unused}"""


def top_instance(name="enkfab_analog"):
    ports = (["ref_in"] + DIGITAL_INPUTS[:18] + ["ratio_load", "pump_en", "bias_en", "bias_fast",
                                                 "sel_ring", "lead", "div_clk", "clk_out",
                                                 "vddo", "vdd", "vss"])
    return "xtop " + " ".join(ports) + f" {name}\n"


def kit_buffer(source, node):
    return (f"xbuf_{node} {source} vss vss vbench vbench {node} "
            f"sky130_fd_sc_hd__buf_2\n")


def kit_inverter(source, node):
    # control lines are driven inverted into one kit inverter, a third of
    # the devices of a buffer, which the long loop run feels
    return (f"xinv_{node} {source} vss vss vbench vbench {node} "
            f"sky130_fd_sc_hd__inv_2\n")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def level_steps(values, vdd, segment, start=0.0):
    """PWL of a digital level that takes values[k] in segment k."""
    points, level = [(0.0, vdd * values[0])], values[0]
    for index, value in enumerate(values[1:], start=1):
        if value != level:
            edge = start + index * segment
            points += [(edge, vdd * level), (edge + EDGE, vdd * value)]
            level = value
    return points


def clock(vdd, rises, stop):
    """Clock of 50% duty with its rising ramps starting at `rises`."""
    half = 0.5 / FREF
    points = [(0.0, 0.0)]
    for rise in rises:
        if rise < EDGE or rise + half + EDGE > stop:
            continue
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + half, vdd), (rise + half + EDGE, 0.0)]
    return points


def reference_rises(stop, first=2e-9, step_at=None, step=0.0):
    rises = first + np.arange(int(stop * FREF) + 2) / FREF
    if step_at is not None:
        rises = np.where(rises >= step_at, rises + step, rises)
    return rises[rises < stop]


def controls(vdd, levels, segment, start=0.0):
    """Static or stepped control lines through kit inverters."""
    deck = ""
    for node, values in levels.items():
        inverted = [1 - value for value in values]
        deck += f"v{node}_n {node}_n 0 {pwl(level_steps(inverted, vdd, segment, start))}\n"
        deck += kit_inverter(f"{node}_n", node)
    return deck


def code_levels(band, code):
    levels = {}
    for bit in range(3):
        levels[f"band{bit}"] = [(band >> bit) & 1]
    for bit in range(10):
        levels[f"dac{bit}"] = [(code >> bit) & 1]
    for bit in range(5):
        levels[f"ratio{bit}"] = [(RATIO >> bit) & 1]
    return levels


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=output,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|timestep too small",
                                           text, re.M | re.I):
        raise BenchError(f"ngspice failed, see {log_path}")
    return text


def timepoints(text):
    accepted = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    rejected = re.search(r"Rejected timepoints\s*=\s*(\d+)", text)
    if not accepted or not rejected:
        raise BenchError("ngspice printed no time point counts")
    return int(accepted.group(1)), int(rejected.group(1))


def simulate(env, name, deck, stop, vectors, step=25e-12):
    """Run a deck to `stop`, writing `vectors`; returns waveforms and counts.

    The default step bounds a point to 1/50 of an 800 MHz ring cycle.
    """
    data = env["dir"] / f"{name}.dat"
    deck += f"""
.tran {step:.3e} {stop:.6e}
.control
set num_threads=1
option noinit
run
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
    accepted, rejected = timepoints(text)
    log(f"{name}: {wall:.0f} s, {accepted} accepted and {rejected} rejected time points, "
        f"{stop * 1e9:.0f} ns")
    t, waves = measure.read_wrdata(data, [re.sub(r"\W", "_", vector) for vector in vectors])
    return t, waves, {"wall": wall, "accepted": accepted, "rejected": rejected, "stop": stop}


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

def open_loop(env, name, settings):
    """Ring frequency at each (band, code) with the pump off, one segment each."""
    vdd = env["vdd"]
    count = len(settings)
    deck = preamble(env, f"open loop {name} at {env['corner']}") + top_instance()
    deck += "vref_src ref_src 0 0\n" + kit_buffer("ref_src", "ref_in")

    levels = {}
    for band, code in settings:
        for node, value in code_levels(band, code).items():
            levels.setdefault(node, []).extend(value)
    for node, value in (("pump_en", 0), ("bias_fast", 1), ("sel_ring", 0),
                        ("bias_en", 1), ("ratio_load", 1)):
        levels[node] = [value] * count
    deck += controls(vdd, levels, SEGMENT)

    t, waves, _ = simulate(env, name, deck, count * SEGMENT, ["v(xtop.ring_out)"])
    edges = measure.crossings(t, waves["v_xtop_ring_out_"], vdd / 2, "rise")
    frequencies = []
    for index in range(count):
        lo, hi = index * SEGMENT + SEGMENT_SKIP, (index + 1) * SEGMENT
        inside = edges[(edges >= lo) & (edges <= hi)]
        if inside.size < 5:
            raise BenchError(f"{name}: ring stopped in segment {index}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def choose_preset(env):
    """Band and code for RATIO x FREF, measured on the assembled top."""
    low, high = open_loop(env, "open_bands", [(0, 512), (7, 512)])
    log(f"open loop at code 512: band 0 {low / 1e6:.1f} MHz, band 7 {high / 1e6:.1f} MHz")

    # period as a/I + b through both points, I in units of Iunit
    units = np.array([3.9, 10.9])
    a = (1 / low - 1 / high) / (1 / units[0] - 1 / units[1])
    b = 1 / high - a / units[1]
    wanted = a / (1 / TARGET - b)
    band = int(np.clip(round(wanted - 3.9), 0, 7))
    code_per_unit = (DAC_FULL + 1) / 1.8
    guess = int(np.clip(round(512 + (wanted - 3.9 - band) * code_per_unit),
                        COARSE_STEP, DAC_FULL - COARSE_STEP))

    coarse = [guess - COARSE_STEP, guess, guess + COARSE_STEP]
    freqs = open_loop(env, "open_coarse", [(band, code) for code in coarse])
    for code, frequency in zip(coarse, freqs):
        log(f"open loop band {band} code {code}: {frequency / 1e6:.3f} MHz")
    centre = int(np.clip(round(preset_code(coarse, freqs, TARGET)), FINE_STEP, DAC_FULL - FINE_STEP))

    codes = [centre - FINE_STEP, centre, centre + FINE_STEP]
    freqs = open_loop(env, "open_preset", [(band, code) for code in codes])
    for code, frequency in zip(codes, freqs):
        log(f"open loop band {band} code {code}: {frequency / 1e6:.3f} MHz")
    code = preset_code(codes, freqs, TARGET)
    if not 0 <= code <= DAC_FULL:
        raise BenchError(f"preset code {code:.1f} outside the DAC")

    # log-log gain of frequency against Iband + Idac, in units of Iunit
    slope = (freqs[2] - freqs[0]) / (2 * FINE_STEP)
    units = 3 + band + 1.8 * code / (DAC_FULL + 1)
    gain = slope * code_per_unit * units / TARGET
    return band, code, slope, gain


# ----------------------------------------------------------------------------
# Logic and register bus
# ----------------------------------------------------------------------------

def register_writes(band, code, step_shift):
    control = (1 << 0) | (1 << 2) | (band << 5)
    return [(0, RATIO), (1, control), (2, code & 0xFF), (3, code >> 8), (7, step_shift)]


def logic_deck(vdd, band, code, step_shift=1):
    """Reset, register writes and the logic in d_cosim, driving the top."""
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; run make cosim")
    period = 1.0 / FREF
    release = 2e-9 + 1.5 * period
    writes = register_writes(band, code, step_shift)

    # register bus, changed on falling reference edges
    bus = {"rst_n": [(0, 0), (release, 0), (release + EDGE, vdd)]}
    fields = {"reg_we": [1] * len(writes) + [0],
              "reg_addr": [address for address, _ in writes] + [0],
              "reg_wdata": [value for _, value in writes] + [0]}
    first = 2e-9 + 4.5 * period
    for name, width in (("reg_we", 1), ("reg_addr", 3), ("reg_wdata", 8)):
        for bit in range(width):
            values = [0] + [(value >> bit) & 1 for value in fields[name]]
            node = f"{name}{bit}" if width > 1 else name
            bus[node] = level_steps(values, vdd, period, start=first - period)
    deck = "".join(f"v{node} {node} 0 {pwl(points)}\n" for node, points in bus.items())

    # one input and one output vector, most significant bit first
    inputs = ([f"reg_wdata{bit}" for bit in range(7, -1, -1)]
              + [f"reg_addr{bit}" for bit in range(2, -1, -1)]
              + ["reg_we", "lead", "rst_n", "div_clk", "ref_in"])
    outputs = ([f"reg_rdata{bit}" for bit in range(7, -1, -1)]
               + ["cal_fail", "lor", "lock", "sel_ring", "bias_fast", "bias_en",
                  "pump_en", "ratio_load"]
               + [f"ratio{bit}" for bit in range(4, -1, -1)]
               + [f"band{bit}" for bit in range(2, -1, -1)]
               + [f"dac{bit}" for bit in range(9, -1, -1)])
    deck += "aadc [" + " ".join(inputs) + "] [" + " ".join(f"d_{n}" for n in inputs) + "] adc\n"
    deck += "alogic [" + " ".join(f"d_{n}" for n in inputs) + "] [" + \
        " ".join(f"d_{n}" for n in outputs) + "] logic\n"
    driven = [n for n in outputs if n in DIGITAL_INPUTS]
    deck += "adac [" + " ".join(f"d_{n}" for n in driven) + "] [" + \
        " ".join(f"{n}_n" for n in driven) + "] dac\n"
    for node in driven:
        deck += kit_inverter(f"{node}_n", node)
    deck += f""".model adc adc_bridge(in_low={vdd * 0.4:.3f} in_high={vdd * 0.6:.3f} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low={vdd} out_high=0 out_undef={vdd / 2} input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="{COSIM}")
"""
    return deck


def divider_errors(t, waves, vdd, after):
    """Reference edges, divider edges after `after`, and their edge errors."""
    ref_edges = measure.crossings(t, waves["v_ref_in_"], vdd / 2, "rise")
    div_edges = measure.crossings(t, waves["v_div_clk_"], vdd / 2, "rise")
    div_edges = div_edges[div_edges > after]
    return ref_edges, div_edges, measure.edge_errors(ref_edges, div_edges)


def track_start(t, pump_en, vdd):
    rises = measure.crossings(t, pump_en, vdd / 2, "rise")
    if rises.size != 1:
        raise BenchError(f"pump_en rose {rises.size} times, once expected")
    return rises[0]


# ----------------------------------------------------------------------------
# Settling run: fitted ring and divider, every other block transistors
# ----------------------------------------------------------------------------

def step_figures(div_edges, errors, step_at, suffix):
    """Lock error, settling time and peak error about a reference step."""
    last_ten = errors[-10:]
    if last_ten.size < 10:
        raise BenchError("fewer than ten divider edges after tracking began")
    before = errors[(div_edges > step_at - 10 / FREF) & (div_edges < step_at)]
    if before.size < 5:
        raise BenchError("fewer than five divider edges before the step")
    later = div_edges >= step_at
    periods = np.diff(div_edges[div_edges >= step_at - 1 / FREF])
    figure(f"lock_error_{suffix}_ps", measure.largest_abs(last_ten) * 1e12)
    figure(f"prestep_error_{suffix}_ps", abs(np.mean(before)) * 1e12)
    figure(f"peak_{suffix}_mhz", measure.peak_deviation(periods, FREF) * RATIO / 1e6)

    # a loop that does not settle is a result of the run, printed as such
    try:
        settle = measure.settling_time(div_edges[later], errors[later], SETTLE_BAND, np.mean(before))
    except measure.MeasureError as error:
        log(f"{suffix}: {error}")
        figure(f"settled_{suffix}", 0)
    else:
        figure(f"settled_{suffix}", 1)
        figure(f"settle_{suffix}_ns", (settle + div_edges[later][0] - step_at) * 1e9)
    return measure.largest_abs(last_ten)


def settling_run(env, band, code, gain):
    vdd = env["vdd"]
    period = 1.0 / FREF
    expected_track = 2e-9 + (START_CYCLES + 12) * period
    step_at = expected_track + PRE_STEP
    stop = step_at + POST_STEP

    # divider phase chosen so that it lags the reference by INITIAL_ERROR
    buffer_delay = 0.1e-9
    phase0 = -((2e-9 + EDGE / 2 + buffer_delay + INITIAL_ERROR) * FREF) % 1.0
    model = {"ratio": RATIO, "f_target": f"{TARGET:.6e}", "gain": f"{gain:.5f}",
             "t_cal": f"{2e-9 + CAL_CYCLES * period:.6e}", "phase0": f"{phase0:.6f}"}

    deck = preamble(env, f"settling run at {env['corner']}", settling=model)
    deck += top_instance("enkfab_settling")
    deck += f"vref_src ref_src 0 {pwl(clock(vdd, reference_rises(stop, step_at=step_at, step=REF_STEP), stop))}\n"
    deck += kit_buffer("ref_src", "ref_in")
    deck += logic_deck(vdd, band, int(round(code)))

    # nothing runs at the ring's rate here, so the step may be longer
    t, w, counts = simulate(env, "settling", deck, stop,
                            ["v(ref_in)", "v(div_clk)", "v(pump_en)", "v(xtop.vp)", "v(lead)"],
                            step=100e-12)
    start = track_start(t, w["v_pump_en_"], vdd)
    if step_at - start < 0.4e-6:
        raise BenchError(f"tracking began {start * 1e9:.0f} ns, too close to the step")
    _, div_edges, errors = divider_errors(t, w, vdd, start)
    figure("settling_wall_s", counts["wall"])
    return step_figures(div_edges, errors, step_at, "settling")


# ----------------------------------------------------------------------------
# Lock run: every block transistors, ten reference cycles from lock
# ----------------------------------------------------------------------------

LOCK_VECTORS = ["v(ref_in)", "v(div_clk)", "v(xtop.ring_out)", "v(lead)", "v(xtop.vp)",
                "i(vvdd)", "i(vvddo)"]


def lock_deck(env, band, code, rises, stop, pump_on):
    vdd = env["vdd"]
    deck = preamble(env, f"lock run at {env['corner']}") + top_instance()
    source = pwl(clock(vdd, rises, stop)) if len(rises) else "0"
    deck += f"vref_src ref_src 0 {source}\n"
    deck += kit_buffer("ref_src", "ref_in")
    levels = code_levels(band, code)
    levels.update({"bias_en": [1], "sel_ring": [1]})
    deck += controls(vdd, levels, stop)
    deck += f"vratio_load_n ratio_load_n 0 {pwl([(0, vdd), (5e-9, vdd), (5e-9 + EDGE, 0)])}\n"
    deck += kit_inverter("ratio_load_n", "ratio_load")
    if pump_on is None:
        deck += controls(vdd, {"pump_en": [0], "bias_fast": [1]}, stop)
    else:
        deck += controls(vdd, {"pump_en": [0, 1], "bias_fast": [1, 0]}, pump_on)
    return deck


def count_errors(ring_edges, div_edges):
    """Divided periods that do not hold exactly RATIO ring cycles."""
    counts = np.diff(np.searchsorted(ring_edges, div_edges))
    if counts.size == 0:
        raise BenchError("no divided period to count")
    return int(np.sum(counts != RATIO))


def correction_ok(errors, leads, vp, vp_before):
    """The reference leads at the start, so lead must read 1, vp must rise
    and the error must shrink."""
    if errors.size < 4 or leads.size < 1:
        raise BenchError("too few cycles to judge the correction")
    return int(leads[0] > 0.5 and vp > vp_before and abs(errors[-1]) < abs(errors[0]))


def lock_run(env, band, code):
    vdd = env["vdd"]
    period = 1.0 / FREF

    # A first pass with the pump off and no reference edges finds the
    # divider's phase. The reference stays low before the pump starts in
    # both passes, because a ring leaving its DC point is chaotic, and any
    # difference in time steps before then moves the divider by nanoseconds.
    probe_stop = LOCK_START + 2 * period
    t, w, _ = simulate(env, "lock_probe", lock_deck(env, band, code, [], probe_stop, None),
                       probe_stop, LOCK_VECTORS)
    div_edges = measure.crossings(t, w["v_div_clk_"], vdd / 2, "rise")
    if div_edges.size < 3:
        raise BenchError("lock probe: the divider did not run")
    anchor = div_edges[div_edges > LOCK_START][0]
    pump_on = anchor - period / 2

    # second pass with the reference placed LOCK_LEAD ahead of the divider
    stop = anchor + (LOCK_CYCLES + 0.5) * period
    rises = anchor - LOCK_LEAD - REF_DELAY + period * np.arange(LOCK_CYCLES + 1)
    t, w, counts = simulate(env, "lock", lock_deck(env, band, code, rises, stop, pump_on),
                            stop, LOCK_VECTORS)
    ref_edges, div_edges, errors = divider_errors(t, w, vdd, pump_on)
    ring_edges = measure.crossings(t, w["v_xtop_ring_out_"], vdd / 2, "rise")
    if errors.size < LOCK_CYCLES - 1:
        raise BenchError(f"lock run: {errors.size} divider edges, {LOCK_CYCLES} expected")

    leads = np.interp(ref_edges[ref_edges > pump_on] + period / 2, t, w["v_lead_"]) / vdd
    vp_before = np.interp(pump_on, t, w["v_xtop_vp_"])
    vp_after = np.interp(div_edges[0] + 2e-9, t, w["v_xtop_vp_"])
    figure("lock_error_transistor_ps", measure.largest_abs(errors[-10:]) * 1e12)
    figure("count_errors", count_errors(ring_edges, div_edges))
    figure("correction_ok", correction_ok(errors, leads, vp_after, vp_before))
    figure("first_error_ps", errors[0] * 1e12)

    # the last point can fall a rounding short of the stop time
    window = (t[-1] - 5 * period, t[-1])
    core = measure.mean_power(t, w["i_vvdd_"], vdd, *window)
    output = measure.mean_power(t, w["i_vvddo_"], vdd, *window)
    figure("analog_power_mw", (core + output) * 1e3)
    figure("outbuf_power_mw", output * 1e3)
    figure("accepted_points", counts["accepted"])
    figure("rejected_points", counts["rejected"])
    figure("points_per_ring_cycle", counts["accepted"] / (stop * TARGET))
    figure("lock_wall_s", counts["wall"])
    return measure.largest_abs(errors[-10:])


# ----------------------------------------------------------------------------
# Full run: every block transistors, with the logic, through the step
# ----------------------------------------------------------------------------

def full_run(env, band, code):
    vdd = env["vdd"]
    period = 1.0 / FREF
    step_at = 2e-9 + (START_CYCLES + 12) * period + PRE_STEP
    stop = step_at + POST_STEP
    deck = preamble(env, f"full closed loop at {env['corner']}") + top_instance()
    deck += f"vref_src ref_src 0 {pwl(clock(vdd, reference_rises(stop, step_at=step_at, step=REF_STEP), stop))}\n"
    deck += kit_buffer("ref_src", "ref_in")
    deck += logic_deck(vdd, band, int(round(code)))
    t, w, counts = simulate(env, "full", deck, stop,
                            ["v(ref_in)", "v(div_clk)", "v(pump_en)", "v(xtop.vp)",
                             "i(vvdd)", "i(vvddo)"])
    start = track_start(t, w["v_pump_en_"], vdd)
    _, div_edges, errors = divider_errors(t, w, vdd, start)
    step_figures(div_edges, errors, step_at, "full")
    window = (t[-1] - 10 * period, t[-1])
    figure("full_power_mw", (measure.mean_power(t, w["i_vvdd_"], vdd, *window)
                             + measure.mean_power(t, w["i_vvddo_"], vdd, *window)) * 1e3)
    figure("full_points_per_ring_cycle", counts["accepted"] / (stop * TARGET))
    figure("full_rejected_points", counts["rejected"])
    figure("full_wall_s", counts["wall"])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "full", "preset", "model"):
        raise BenchError("usage: corner_run.py loop|full|preset|model")
    env = environment()
    if argv[1] == "model":
        import model_bench
        return model_bench.run(env)
    started = time.time()

    if PRESET_GIVEN:
        band, code, slope, gain = (float(value) for value in PRESET_GIVEN.split(","))
        band = int(band)
    else:
        band, code, slope, gain = choose_preset(env)
    figure("preset_band", band)
    figure("preset_code", code)
    figure("preset_residual_codes", abs(code - round(code)))
    figure("ring_mhz_per_code", slope / 1e6)
    figure("ring_loglog_gain", gain)

    if argv[1] == "full":
        full_run(env, band, code)
    elif argv[1] == "loop":
        # the lock row is on transistors, so it takes the lock run's figure
        transistor = lock_run(env, band, int(round(code)))
        figure("lock_error_ps", transistor * 1e12)
        settling_run(env, band, code, gain)
    figure("wall_s", time.time() - started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, ValueError) as error:
        log(f"corner_run: {error}")
        sys.exit(1)

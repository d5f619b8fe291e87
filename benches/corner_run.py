#!/usr/bin/env python3
# ============================================================================
# corner_run.py   preset, transistor lock run and settling run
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
from model.blocks import subcircuits  # noqa: E402
from model.preset import preset_code  # noqa: E402

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------

FREF           = 50e6
PERIOD         = 1 / FREF
RATIO          = 16
TARGET         = RATIO * FREF
DAC_FULL       = 1023
SEGMENT        = 50e-9        # one open-loop point
SEGMENT_SKIP   = 20e-9        # settling before the frequency is read
PRESET_SPAN    = 12           # codes either side of the model's code, open loop
EDGE           = 100e-12      # source edge ahead of the kit buffer
RING_STEP      = 25e-12       # 1/50 of an 800 MHz ring cycle
MODEL_STEP     = 50e-12       # fitted divider edge within 0.4 ps of its phase, 17 ps at 200 ps
CAL_STEP       = 1e-9
PRESET_OFFSET  = 8            # codes below the interpolated preset
START_ERROR    = 1e-9         # aimed start error when the probe lands outside the span below
START_AIM      = 100e-12      # first compared edges of the transistor run, near lock
CUT_WIDTH      = 1.2e-9       # high phase of the pulse in progress at the placement stop
EARLIEST       = 2e-9         # placed edge after the one that started the pump, at least
LATE_NEVER     = 1.0          # start of the late pulses before placement
START_KEPT     = (0.6e-9, 2e-9)
FAST_PERIOD    = 1e-9         # logic clock through reset and the register writes
WAIT_PERIOD    = 10e-9        # logic clock through the rest of the start wait
WAIT_FROM      = 8            # edges after reset release before the wait period
FIRST_EDGE     = 0.5e-9
RESET_CYCLES   = 80           # past the divider's first edges, see below
FAST_LIMIT     = 160          # logic clock edges of the start sequence run
FOLLOW_CYCLES  = 1            # reference cycles before the one that starts the pump
TRANSISTOR_CYCLES = 14        # transistor run, reference cycles after the start
SETTLE_CYCLES  = 150          # settling run, reference cycles before the step
STEP_CYCLES    = 50           # settling run, reference cycles after the step
REF_STEP       = 1e-9
SETTLE_BAND    = 50e-12
LOCK_WINDOW    = 10
PUMP_BEFORE    = 0.3e-9       # vp read ahead of the earlier compared edge
PUMP_AFTER     = 1.5e-9       # and past the later one, once both pump pulses have ended
CAL_TIME       = 1.5e-6       # settling-run calibration, per code
COSIM          = ROOT / "build" / "cosim" / "enkfab_cosim.so"
LOOP_MODELS    = ROOT / "benches" / "loop_models.spice"
ANALOG_TOP     = ROOT / "spice" / "enkfab_analog.spice"
BEHAVIOURAL    = [name for name in os.environ.get("ENKFAB_BEHAVIOURAL", "").split(",") if name]
PRESET_GIVEN   = os.environ.get("ENKFAB_PRESET", "")
STAND_INS      = ROOT / "benches" / "design" / "behavioural.spice"
OPEN_POWER     = {}           # output buffer power at the preset code, open loop
KIT_CELLS      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

LOGIC_DRIVES = (["band2", "band1", "band0"]
                + [f"dac{bit}" for bit in range(9, -1, -1)]
                + [f"ratio{bit}" for bit in range(4, -1, -1)]
                + ["ratio_load", "pump_en", "bias_en", "bias_fast", "sel_ring"])
DAC_BITS = [f"dac{bit}" for bit in range(9, -1, -1)]
RESET_BAND = 4
RESET_CODE = 512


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


def top_ports(text):
    """Port names of the first .subckt in text, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\.subckt\s", line, re.I):
            header = line.split()[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                header += more[1:].split()
            return [word for word in header if "=" not in word]
    raise BenchError("no .subckt in the analog top")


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
    text = ANALOG_TOP.read_text()
    dropped = ("xring ", "xdivider ", "xmux ", "xoutbuf ", "cw_ring_out ", "cw_mux_out ")
    lines = [line for line in text.splitlines() if not line.startswith(dropped)]
    text = "\n".join(lines).replace("enkfab_analog", "enkfab_settling")
    return text.replace(
        "* oscillator",
        "* oscillator and divider, fitted\n"
        "xvcodiv iunit band2 band1 band0 isum iprop itrack div_clk vdd vss vcodiv\n"
        "+ ratio={ratio} f_target={f_target} sum_gain={sum_gain} copy={copy} track={track}\n"
        "+ total_ref={total_ref} phase0={phase0}")


def preamble(env, title, settling=None):
    cells, kit = own_netlist(env)
    if settling is None:
        divider = "" if "divider" in BEHAVIOURAL else f".include {ROOT / 'spice' / 'divider.spice'}"
        top = f".include {ANALOG_TOP}"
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
    # A 1 Tohm shunt on every node lets the transistor ring's operating point
    # converge at ss, where its filter chain, shorted by bias_fast, left KLU's
    # gmin and source stepping with a singular matrix. It draws 1.8 pA at most.
    # The fitted phase model stalls its time step with it, and needs none.
    shunt = " rshunt=1e12" if settling is None else ""
    return f"""* {title}
.include {env['header']}
.include {cells}
.include {kit}
{divider}
{top}
.options method=trap klu{shunt}
vvdd    vdd    0 {env['vdd']}
vvddo   vddo   0 {env['vdd']}
vbench  vbench 0 {env['vdd']}
vvss    vss    0 0
cload   clk_out 0 1p
{unused}"""


def top_instance(name="enkfab_analog"):
    return "xtop " + " ".join(top_ports(ANALOG_TOP.read_text())) + f" {name}\n"


def has_reset_port():
    return "rst_n" in top_ports(ANALOG_TOP.read_text())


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


def level_at(changes, vdd, initial=0):
    """PWL of a digital level from (time, value) changes."""
    points, level = [(0.0, vdd * initial)], initial
    for when, value in changes:
        if value != level:
            points += [(when, vdd * level), (when + EDGE, vdd * value)]
            level = value
    return points


def start_edges(count):
    """Logic clock edges through reset and the start wait, before the reference takes over."""
    index = np.arange(count)
    waited = np.maximum(index - (RESET_CYCLES + WAIT_FROM), 0)
    return FIRST_EDGE + FAST_PERIOD * (index - waited) + WAIT_PERIOD * waited


def clock(vdd, rises, stop):
    """Clock whose high phase lasts half of each period, rising at `rises`."""
    rises = np.asarray(rises, dtype=float)
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        gaps = np.diff(rises)
        width = 0.5 * (gaps[min(index, gaps.size - 1)] if gaps.size else PERIOD)
        if rise < EDGE or rise + width + EDGE > stop:
            continue
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + width, vdd), (rise + width + EDGE, 0.0)]
    return points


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
    deck += f"""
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


def print_counts(counts, ring_cycles=None):
    figure("accepted_points", counts["accepted"])
    figure("rejected_points", counts["rejected"])
    figure("solver_klu", int(counts["solver"] == "klu"))
    figure("seconds_per_point", counts["wall"] / counts["accepted"])
    if ring_cycles:
        figure("points_per_ring_cycle", counts["accepted"] / ring_cycles)


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

def open_loop(env, name, settings, selected=False):
    """Ring frequency at each (band, code) with the pump off, one segment each.

    With selected, the reference runs and the mux is switched to the ring at
    the end of the first segment, so that the operating point is that of the
    other open-loop runs, and the supplies' power in the later segments is
    that of the output at the ring's rate.
    """
    vdd = env["vdd"]
    count = len(settings)
    stop = count * SEGMENT
    deck = preamble(env, f"open loop {name} at {env['corner']}") + top_instance()
    rises = 2e-9 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    source = pwl(clock(vdd, rises, stop)) if selected else "0"
    deck += f"vref_src ref_src 0 {source}\n" + kit_buffer("ref_src", "ref_in")

    levels = {}
    for band, code in settings:
        for node, value in code_levels(band, code).items():
            levels.setdefault(node, []).extend(value)
    for node, value in (("pump_en", 0), ("bias_fast", 1), ("sel_ring", 0),
                        ("bias_en", 1), ("ratio_load", 1)):
        levels[node] = [value] * count
    if has_reset_port():
        levels["rst_n"] = [1] * count
    if selected:
        levels["sel_ring"] = [0] + [1] * (count - 1)
    deck += controls(vdd, levels, SEGMENT)

    vectors = ["v(xtop.ring_out)", "i(vvdd)", "i(vvddo)"]
    t, waves, counts = simulate(env, name, deck, stop, vectors)
    edges = measure.crossings(t, waves["v_xtop_ring_out_"], vdd / 2, "rise")
    frequencies, power = [], []
    for index in range(count):
        lo, hi = index * SEGMENT + SEGMENT_SKIP, (index + 1) * SEGMENT
        inside = edges[(edges >= lo) & (edges <= hi)]
        if inside.size < 5:
            raise BenchError(f"{name}: ring stopped in segment {index}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        window = (inside[0], inside[-1])
        power.append((measure.mean_power(t, waves["i_vvdd_"], vdd, *window),
                      measure.mean_power(t, waves["i_vvddo_"], vdd, *window)))
    counts["ring_cycles"] = edges.size
    counts["power"] = power
    return np.array(frequencies), counts


def choose_preset(env, fitted):
    """Band and code for RATIO x FREF, measured on the assembled top.

    The model's tuning map of this corner gives the band and a first code;
    one open-loop run at that code and PRESET_SPAN either side interpolates
    the preset, and a second run follows only if the preset lies outside twice
    that span.
    """
    band, guess = fitted.lock_point(RATIO)
    figure("preset_model_code", guess)
    centre = int(np.clip(round(guess), PRESET_SPAN, DAC_FULL - PRESET_SPAN))
    for attempt in range(2):
        codes = [centre - PRESET_SPAN, centre, centre + PRESET_SPAN]
        freqs, fine = open_loop(env, "open_preset" if attempt == 0 else "open_again",
                                [(band, code) for code in codes], selected=True)
        for code, frequency in zip(codes, freqs):
            log(f"open loop band {band} code {code}: {frequency / 1e6:.3f} MHz")
        code = preset_code(codes, freqs, TARGET)
        if not 0 <= code <= DAC_FULL:
            raise BenchError(f"preset code {code:.1f} outside the DAC")
        if abs(code - centre) <= 2 * PRESET_SPAN:
            break
        centre = int(np.clip(round(code), PRESET_SPAN, DAC_FULL - PRESET_SPAN))
    else:
        raise BenchError(f"preset code {code:.1f} still outside the open-loop span")

    core, output = fine["power"][-1]
    figure("open_core_power_mw", core * 1e3)
    figure("open_outbuf_power_mw", output * 1e3)
    figure("open_power_mhz", freqs[-1] / 1e6)
    OPEN_POWER["outbuf"] = output

    # log-log gain of frequency against Iband + Idac, in units of Iunit
    slope = (freqs[2] - freqs[0]) / (2 * PRESET_SPAN)
    code_per_unit = (DAC_FULL + 1) / 1.8
    units = 3 + band + 1.8 * code / (DAC_FULL + 1)
    gain = slope * code_per_unit * units / TARGET
    figure("open_points_per_ring_cycle", fine["accepted"] / fine["ring_cycles"])
    figure("open_seconds_per_point", fine["wall"] / fine["accepted"])
    return band, code, slope, gain


# ----------------------------------------------------------------------------
# Logic, register bus and clock schedule
# ----------------------------------------------------------------------------

def register_writes(band, code, fine=False):
    # band override and code preset both set: the search is skipped and
    # acquisition starts from the preset; the ratio stays at its reset value
    control = (1 << 0) | (1 << 1) | (band << 5) | (int(fine) << 3)
    return [(1, control), (2, code & 0xFF), (3, code >> 8)]


def start_code(code, offset):
    """Whole code `offset` codes from the interpolated preset."""
    return int(np.floor(code) if offset < 0 else np.ceil(code)) + offset


def direction(env):
    """Side of the preset that the transistor run starts on, -1 below or +1 above.

    The slow corner starts above and the others below, so that a whole run
    sees the integral path correct both ways; ENKFAB_DIRECTION overrides.
    """
    given = os.environ.get("ENKFAB_DIRECTION", "")
    if given:
        if given not in ("below", "above"):
            raise BenchError(f"ENKFAB_DIRECTION is {given!r}, not below or above")
        return -1 if given == "below" else 1
    return 1 if env["corner"] == "ss" else -1


class Schedule:
    """Logic clock and reference edges of one start.

    The logic clock runs at FAST_PERIOD through reset and the register
    writes, and at WAIT_PERIOD through the rest of the start wait, a bench
    shortcut that saves about half a microsecond of ring time. The wait
    period still leaves the ring and the DAC half a microsecond after the
    band and code written through the bus, because at 1 ns the ring ran
    2.5% slow at ff when the pump started. From the edge FOLLOW_CYCLES
    before the one that starts the pump, the logic clock and the reference
    are the same 50 MHz edges, and all of them move by `shift`. Without a
    pump cycle the clock stays fast for FAST_LIMIT edges, since the start
    wait counts edges and the logic alone only has to find the pump's edge.

    The first edge comes at FIRST_EDGE, inside reset, because d_cosim shows
    the logic's reset outputs (bias on, mid code) only once it is clocked.
    Reset lasts RESET_CYCLES edges so that the divider, which has no reset,
    clocks its ratio synchroniser before the logic's first toggle of
    ratio_load. The logic repeats the reset word once it has counted divided
    edges, but on the bench's fast logic clock that repeat can come after
    the pump starts.
    """

    def __init__(self, pump_cycle, cycles_after, shift=0.0, step_at_cycle=None):
        self.release = FIRST_EDGE + (RESET_CYCLES - 0.5) * FAST_PERIOD
        self.shift = shift
        if pump_cycle is None:
            self.logic = FIRST_EDGE + FAST_PERIOD * np.arange(FAST_LIMIT)
            self.reference = np.array([])
            self.step_at = None
            self.stop = self.logic[-1] + FAST_PERIOD
            return
        first_slow = pump_cycle - FOLLOW_CYCLES
        if first_slow < RESET_CYCLES + WAIT_FROM:
            raise BenchError(f"the pump starts on logic clock edge {pump_cycle}, too early")
        fast = start_edges(first_slow)
        self.switch = fast[-1] + PERIOD + shift
        slow = self.switch + PERIOD * np.arange(FOLLOW_CYCLES + cycles_after + 1)
        if step_at_cycle is not None:
            self.step_at = slow[FOLLOW_CYCLES + step_at_cycle] - PERIOD / 2
            slow = np.where(slow > self.step_at, slow + REF_STEP, slow)
        else:
            self.step_at = None
        self.logic = np.concatenate([fast, slow])
        self.reference = slow
        self.stop = slow[-1] + 0.75 * PERIOD

    def bus(self, vdd, writes):
        """Reset and register writes, changed between logic clock edges."""
        edges = self.logic
        changes = {}
        first = RESET_CYCLES + 4
        if first + len(writes) >= RESET_CYCLES + WAIT_FROM:
            raise BenchError(f"{len(writes)} register writes do not fit before the wait period")
        for index, (address, value) in enumerate(writes):
            when = edges[first + index] + FAST_PERIOD / 2
            for name, width, field in (("reg_we", 1, 1), ("reg_addr", 3, address),
                                       ("reg_wdata", 8, value)):
                for bit in range(width):
                    node = f"{name}{bit}" if width > 1 else name
                    changes.setdefault(node, []).append((when, (field >> bit) & 1))
        done = edges[first + len(writes)] + FAST_PERIOD / 2
        for name, width in (("reg_we", 1), ("reg_addr", 3), ("reg_wdata", 8)):
            for bit in range(width):
                node = f"{name}{bit}" if width > 1 else name
                changes.setdefault(node, []).append((done, 0))
        deck = "".join(f"v{node} {node} 0 {pwl(level_at(points, vdd))}\n"
                       for node, points in changes.items())
        deck += f"vrst_n_n rst_n_n 0 {pwl(level_at([(self.release - EDGE, 0)], vdd, 1))}\n"
        return deck + kit_inverter("rst_n_n", "rst_n")


def logic_deck(vdd, schedule, band, code, fine=False, pulsed=False):
    """Reset, register writes and the logic in d_cosim, driving the top.

    With pulsed, the 50 MHz part of the logic clock is a pulse source in
    series with the fast edges, so that a stop can move it (placement_lines).
    """
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; run make cosim")
    deck = schedule.bus(vdd, register_writes(band, code, fine))
    deck += ("* Bench shortcut: the logic clock runs fast through reset and the start\n"
             "* wait to save about half a microsecond of ring time, and carries exactly\n"
             "* the reference edges from one cycle before the pump starts.\n")
    if pulsed:
        fast = schedule.logic[:schedule.logic.size - schedule.reference.size]
        deck += f"vlogic_fast logic_fast 0 {pwl(clock(vdd, fast, schedule.switch))}\n"
        deck += placed_pulses(vdd, "logic", "logic_src", "logic_fast", schedule.switch)
    else:
        deck += f"vlogic_src logic_src 0 {pwl(clock(vdd, schedule.logic, schedule.stop))}\n"
    deck += kit_buffer("logic_src", "logic_clk")

    # one input and one output vector, most significant bit first
    inputs = ([f"reg_wdata{bit}" for bit in range(7, -1, -1)]
              + [f"reg_addr{bit}" for bit in range(2, -1, -1)]
              + ["reg_we", "lead", "rst_n", "div_clk", "logic_clk"])
    outputs = ([f"reg_rdata{bit}" for bit in range(7, -1, -1)]
               + ["cal_fail", "lor", "lock", "sel_ring", "bias_fast", "bias_en",
                  "pump_en", "ratio_load"]
               + [f"ratio{bit}" for bit in range(4, -1, -1)]
               + [f"band{bit}" for bit in range(2, -1, -1)]
               + DAC_BITS)
    deck += "aadc [" + " ".join(inputs) + "] [" + " ".join(f"d_{n}" for n in inputs) + "] adc\n"
    deck += "alogic [" + " ".join(f"d_{n}" for n in inputs) + "] [" + \
        " ".join(f"d_{n}" for n in outputs) + "] logic\n"
    driven = [n for n in outputs if n in LOGIC_DRIVES]
    deck += "adac [" + " ".join(f"d_{n}" for n in driven) + "] [" + \
        " ".join(f"{n}_n" for n in driven) + "] dac\n"
    for node in driven:
        deck += kit_inverter(f"{node}_n", node if node != "bias_en" else "bias_en_logic")

    # d_cosim shows no output before the logic is first clocked, so the
    # operating point would see the bias off, and the bias core then takes
    # about a microsecond to start. The logic holds bias_en high through reset
    # and never lowers it, so the bench holds the bias on from time zero and
    # the logic's own bias_en is only checked.
    deck += ("* Bench shortcut: bias_en is held high from time zero, since d_cosim shows\n"
             "* no output before its first clock; the logic holds it high from reset on.\n")
    deck += f"vbias_hold bias_hold_n 0 0\n" + kit_inverter("bias_hold_n", "bias_en")

    # operating point at the logic's reset outputs, which it shows at the first edge
    reset = code_levels(RESET_BAND, RESET_CODE)
    reset.update({"ratio_load": [0], "pump_en": [0], "bias_fast": [1], "sel_ring": [0]})
    deck += ".ic " + " ".join(f"v({node})={vdd * values[0]:g}" for node, values in reset.items()) + "\n"
    for node in ("cal_fail", "lor", "lock"):
        deck += f"adac_{node} [d_{node}] [{node}] dac_status\n"
    deck += f""".model adc adc_bridge(in_low={vdd * 0.4:.3f} in_high={vdd * 0.6:.3f} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low={vdd} out_high=0 out_undef={vdd / 2} input_load=1f t_rise=50p t_fall=50p)
.model dac_status dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="{COSIM}")
"""
    return deck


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


def bias_held(t, w, vdd):
    """The logic's own bias_en stays high once it has been clocked."""
    late = t > FIRST_EDGE + 2 * FAST_PERIOD
    if np.any(w["v_bias_en_logic_"][late] < vdd / 2):
        raise BenchError("the logic lowered bias_en, which the bench holds high")


def pump_start(t, pump_en, vdd):
    rises = measure.crossings(t, pump_en, vdd / 2, "rise")
    if rises.size != 1:
        raise BenchError(f"pump_en rose {rises.size} times, once expected")
    return rises[0]


def rate(edges, end, span):
    """Edges per second over the span before end."""
    inside = edges[(edges > end - span) & (edges <= end)]
    if inside.size < 3:
        raise BenchError(f"too few edges before {end * 1e9:.1f} ns to read a frequency")
    return (inside.size - 1) / (inside[-1] - inside[0])


def start_shift(error, ratio):
    """Move of the 50 MHz edges that turns a start error into START_ERROR.

    Moving them later by the shift makes the reference later by the shift and
    the divider later by the shift times (1 - ratio), where ratio is the
    ring's frequency before the first slow edge over that at the start.
    """
    if START_KEPT[0] <= abs(error) <= START_KEPT[1]:
        return 0.0
    aim = START_ERROR if error >= 0 else -START_ERROR
    return (error - aim) / ratio


def placed(env, name, make_deck, vectors, step, fast_edges):
    """Probe a start, then run it with the reference placed off the divider.

    make_deck(shift, probe) gives a deck and its schedule. The probe ends
    after the first reference edge that follows pump_en. If the error there
    lies outside START_KEPT, the 50 MHz edges are moved so that it becomes
    START_ERROR: too small an error would not show a pull-in, and a large one
    costs tens of cycles of phase slewing on transistors. The ring spends the
    shift in its state before the first slow edge, so the divider moves by the
    shift times the ratio of that frequency to the one at the start, both
    read in the probe.
    """
    vdd = env["vdd"]
    deck, schedule = make_deck(0.0, True)
    t, w, probe = simulate(env, f"{name}_probe", deck, schedule.stop, vectors, step, cosim=True)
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
# Loop figures shared by both runs
# ----------------------------------------------------------------------------

def code_waveform(t, w, vdd):
    code = np.zeros_like(t)
    for name in DAC_BITS:
        bit = int(name[3:])
        code += (w[f"v_{name}_"] > vdd / 2) * (1 << bit)
    return code


def loop_edges(t, w, vdd, start):
    reference = measure.crossings(t, w["v_ref_in_"], vdd / 2, "rise")
    divider = measure.crossings(t, w["v_div_clk_"], vdd / 2, "rise")
    return measure.paired_errors(reference, divider, start, PERIOD)


def lock_figures(errors, suffix=""):
    largest, drift = measure.lock_figures(errors, LOCK_WINDOW)
    figure(f"start_error{suffix}_ps", abs(errors[0]) * 1e12)
    figure(f"lock_error{suffix}_ps", largest * 1e12)
    figure(f"lock_drift{suffix}_ps", abs(drift) * 1e12)
    figure(f"lock_mean{suffix}_ps", np.mean(errors[-LOCK_WINDOW:]) * 1e12)
    if abs(drift) > 20e-12:
        log(f"lock{suffix}: the mean edge error still moves by {drift * 1e12:.1f} ps over five cycles")
    return largest


def correction_figures(t, w, vdd, first, divider, preset, suffix=""):
    """Oscillator gain from the divided periods, and the code's travel.

    The code at the start is the one loaded when the pump starts, read just
    before the first compared reference edge.
    """
    code = code_waveform(t, w, vdd)
    starts, stops = divider[:-1], divider[1:]
    frequency = RATIO / (stops - starts)
    vp = measure.window_means(t, w["v_xtop_vp_"], starts, stops)
    codes = measure.window_means(t, code, starts, stops)
    # A loop whose vp never moves has no gain to show, which fails the row
    kp = None
    try:
        if np.ptp(codes) > 0:
            (kp, _), (kp_error, _) = measure.regression(frequency, vp, codes)
        else:
            (kp,), (kp_error,) = measure.regression(frequency, vp)
    except measure.MeasureError as error:
        log(f"oscillator gain{suffix}: {error}")
        figure(f"kp_positive{suffix}", 0)
    else:
        figure(f"kp_loop{suffix}_mhz_per_v", kp / 1e6)
        figure(f"kp_loop{suffix}_sigma_mhz_per_v", kp_error / 1e6)
        figure(f"kp_positive{suffix}", int(kp > 3 * kp_error and kp > 0))

    loaded = code[np.searchsorted(t, first - 1e-9)]
    start = abs(loaded - preset)
    end = abs(np.mean(codes[-LOCK_WINDOW:]) - preset)
    figure(f"code_distance_start{suffix}_codes", start)
    figure(f"code_distance_end{suffix}_codes", end)
    figure(f"code_distance_ratio{suffix}", end / start)
    return kp


def pump_figures(t, w, reference, divider, suffix=""):
    """Step of vp across each cycle's PFD pulses, against that cycle's edge error.

    A lagging divider widens UP, whose source charges vp above vcm, so the
    step rises with the error (divider less reference). The step is read
    on vp less vcm, so that a move of vcm with the code is not taken for
    pump charge, and is regressed on the error and on vp's offset before
    the pulses, which the filter decays across the window. The null is the
    error at which the step vanishes with vp at vcm.
    """
    if "v_xtop_vp_" not in w or "v_xtop_vcm_" not in w:
        raise BenchError("pump answer: vp or vcm was not written")
    try:
        errors = divider - reference
        before = np.minimum(reference, divider) - PUMP_BEFORE
        after = np.maximum(reference, divider) + PUMP_AFTER
        held = w["v_xtop_vp_"] - w["v_xtop_vcm_"]
        level = measure.values_at(t, held, before)
        steps = measure.values_at(t, held, after) - level
        intercept, (answer, _), (answer_error, _) = measure.linear_fit(steps, errors, level)
    except measure.MeasureError as error:
        log(f"pump answer{suffix}: {error}")
        figure(f"pump_positive{suffix}", 0)
        return None
    figure(f"pump_answer{suffix}_mv_per_ns", answer * 1e-6)
    figure(f"pump_answer{suffix}_sigma_mv_per_ns", answer_error * 1e-6)
    positive = answer > 3 * answer_error and answer > 0
    figure(f"pump_positive{suffix}", int(positive))

    # A step that does not rise with the error has no null to speak of
    if positive:
        null = -intercept / answer
        log(f"pump answer{suffix}: nil at an edge error of {null * 1e12:.1f} ps")
        figure(f"pump_null{suffix}_ps", abs(null) * 1e12)
    return answer


# ----------------------------------------------------------------------------
# Lock run: every block transistors, logic in d_cosim
# ----------------------------------------------------------------------------

LOCK_VECTORS = (["v(ref_in)", "v(div_clk)", "v(pump_en)", "v(xtop.ring_out)", "v(lead)",
                 "v(xtop.vp)", "v(xtop.vcm)", "v(lock)", "v(lor)", "v(sel_ring)", "v(ratio_load)", "v(bias_en_logic)", "i(vvdd)", "i(vvddo)"] + [f"v({name})" for name in DAC_BITS])


def count_errors(ring_edges, div_edges):
    """Divided periods that do not hold exactly RATIO ring cycles."""
    counts = np.diff(np.searchsorted(ring_edges, div_edges))
    if counts.size == 0:
        raise BenchError("no divided period to count")
    return int(np.sum(counts != RATIO))


def lock_run(env, band, code, pump, step_cycle, name):
    """Every block transistors through the settling and the 1 ns step (make loop-full)."""
    vdd = env["vdd"]
    first_code = start_code(code, -PRESET_OFFSET)
    cycles = step_cycle + STEP_CYCLES

    def make_deck(shift, probe):
        schedule = Schedule(pump, 1 if probe else cycles, shift, None if probe else step_cycle)
        deck = preamble(env, f"lock run at {env['corner']}") + top_instance()
        reference = pwl(clock(vdd, schedule.reference, schedule.stop))
        deck += f"vref_src ref_src 0 {reference}\n" + kit_buffer("ref_src", "ref_in")
        deck += logic_deck(vdd, schedule, band, first_code)
        return deck, schedule

    t, w, counts, schedule = placed(env, name, make_deck, LOCK_VECTORS, RING_STEP,
                                    lambda t, w: ring_edges(t, w, vdd))
    return lock_results(t, w, vdd, code, counts, cycles, schedule.step_at, name)


def pulse_parameters(vdd, start, count="", width=PERIOD / 2):
    """PULSE parameters of 50 MHz edges from `start`, endless or `count` of them.

    start and count may be control-language substitutions such as $&place_at.
    """
    start = start if isinstance(start, str) else f"{start:.6e}"
    return f"0 {vdd} {start} {EDGE:.3e} {EDGE:.3e} {width - EDGE:.4e} {PERIOD:.6e} {count}".rstrip()


def reference_pulse(vdd, start):
    return f"pulse({pulse_parameters(vdd, start)})"


def placed_pulses(vdd, name, node, ground, switch):
    """A 50 MHz source in two parts, early and late, that placement_lines can move."""
    return (f"v{name}_early {name}_mid {ground} {reference_pulse(vdd, switch)}\n"
            f"v{name}_late {node} {name}_mid {reference_pulse(vdd, LATE_NEVER)}\n")


def placement_lines(vdd, schedule, aim, period):
    """Control lines that place the first compared reference edge `aim` from the divider.

    The run stops when pump_en rises, about a nanosecond after the reference
    edge that starts the pump, when the PFD has just been enabled. The next
    divider edges follow from the last one and the divided period, read
    there, or `period` when the reading is more than 2% off it, as when the
    ratio word loaded between the two edges read. The PFD compares the first
    divider edge after the stop, so the first reference edge it sees is
    placed `aim` before that one (positive when the divider lags). The early
    pulses of the reference and the logic clock end with the one in
    progress, cut to CUT_WIDTH, and the late ones start at the placed edge,
    no sooner than EARLIEST after the edge that started the pump; a divider
    edge sooner than that meets the earliest edge instead. The edge that
    started the pump and the compared one pass the same kit buffer, so its
    delay drops out.
    """
    early = f"[ {pulse_parameters(vdd, schedule.switch, '$&place_count', CUT_WIDTH)} ]"
    late = f"[ {pulse_parameters(vdd, '$&place_at')} ]"
    return [
        f"stop when v(pump_en) > {vdd / 2:g}",
        "run",
        "let place_stop = time[length(time) - 1]",
        f"meas tran place_cause WHEN v(ref_in)={vdd / 2:g} RISE=LAST",
        f"meas tran place_last WHEN v(div_clk)={vdd / 2:g} RISE=LAST",
        "let place_cut = place_last - 1n",
        f"meas tran place_prev WHEN v(div_clk)={vdd / 2:g} RISE=LAST TO=$&place_cut",
        "let place_period = place_last - place_prev",
        f"if abs(place_period - {period:.6e}) > {0.02 * period:.6e}",
        f"  let place_period = {period:.6e}",
        "end",
        f"let place_count = floor((place_cause - {schedule.switch:.6e}) / {PERIOD:.6e} + 0.5) + 1",
        f"let place_source = {schedule.switch:.6e} + (place_count - 1) * {PERIOD:.6e}",
        "let place_first = place_last - floor((place_last - place_stop) / place_period) * place_period",
        f"let place_at = place_first - place_cause + place_source - {aim:.4e}",
        f"if place_at < place_source + {EARLIEST:.4e}",
        f"  let place_at = place_source + {EARLIEST:.4e}",
        "end",
        'echo "placement: divided period $&place_period, first compared divider edge $&place_first"',
        f"alter @vref_early[pulse] = {early}",
        f"alter @vlogic_early[pulse] = {early}",
        f"alter @vref_late[pulse] = {late}",
        f"alter @vlogic_late[pulse] = {late}",
        "delete all",
        "resume",
    ]


def transistor_run(env, band, code, offset, pump, slope):
    """Every block transistors, the logic in d_cosim, from a code preset and near lock.

    The code starts `offset` codes from the interpolated preset, in a warm
    start whose acquisition steps one code a cycle, and the first compared
    edges START_AIM apart, on the side that the code's error drives them to.
    The aim is kept small because the PFD is released a few hundred ps after
    the reference edge that starts the pump, and a divider lagging by more
    would reach it first and open a down pulse of nearly a whole period.
    """
    vdd = env["vdd"]
    first_code = start_code(code, offset)
    aim = -np.sign(offset) * START_AIM
    schedule = Schedule(pump, TRANSISTOR_CYCLES)
    divided = RATIO / (TARGET + (first_code - code) * slope)

    deck = preamble(env, f"transistor run at {env['corner']}") + top_instance()
    deck += placed_pulses(vdd, "ref", "ref_src", "0", schedule.switch)
    deck += kit_buffer("ref_src", "ref_in")
    deck += logic_deck(vdd, schedule, band, first_code, fine=True, pulsed=True)
    stop = schedule.stop + PERIOD / 2
    t, w, counts = simulate(env, "lock", deck, stop, LOCK_VECTORS, RING_STEP, cosim=True,
                            before=placement_lines(vdd, schedule, aim, divided))
    bias_held(t, w, vdd)
    log(f"transistor run: code {first_code} against the preset {code:.1f}, "
        f"aimed start error {aim * 1e12:.0f} ps")
    return lock_results(t, w, vdd, code, counts, TRANSISTOR_CYCLES, None, "lock")


def ring_edges(t, w, vdd):
    return measure.crossings(t, w["v_xtop_ring_out_"], vdd / 2, "rise")


def lock_results(t, w, vdd, code, counts, cycles, step_at=None, name="lock"):
    start = pump_start(t, w["v_pump_en_"], vdd)
    reference, divider, errors = loop_edges(t, w, vdd, start)
    if errors.size < cycles - 1:
        raise BenchError(f"{name} run: {errors.size} paired edges, {cycles} expected")
    if step_at is not None:
        step_figures(reference, divider, errors, step_at, name)
        errors, _ = measure.split_at_step(reference, errors, step_at)
        divider, _ = measure.split_at_step(reference, divider, step_at)

    # the two-run form takes the lock rows from the settling run
    largest = lock_figures(errors, "_transistor")
    figure("lock_flag", int(w["v_lock_"][-1] > vdd / 2))
    figure("lor_seen", int(np.any(w["v_lor_"][t > start] > vdd / 2)))
    ring = ring_edges(t, w, vdd)
    figure("count_errors", count_errors(ring, divider))
    correction_figures(t, w, vdd, reference[0], divider, code)
    pump_figures(t, w, reference[:divider.size], divider)

    # The logic selects the ring on the first lock, and until then the output
    # buffer carries the 50 MHz reference, which is no 800 MHz power figure.
    window = (t[-1] - 5 * PERIOD, t[-1])
    core = measure.mean_power(t, w["i_vvdd_"], vdd, *window)
    output = measure.mean_power(t, w["i_vvddo_"], vdd, *window)
    if np.all(w["v_sel_ring_"][t >= window[0]] > vdd / 2):
        figure("analog_power_mw", (core + output) * 1e3)
        figure("outbuf_power_mw", output * 1e3)
    elif "outbuf" in OPEN_POWER:
        # The run ends before the first lock selects the ring, so the output
        # buffer's share is taken from the open-loop run at the preset code,
        # where the bench selects the ring.
        figure("core_power_mw", core * 1e3)
        figure("outbuf_power_mw", OPEN_POWER["outbuf"] * 1e3)
        figure("analog_power_mw", (core + OPEN_POWER["outbuf"]) * 1e3)
        log("output buffer power from the open-loop run, the ring not being selected in the lock run")
    else:
        figure("core_power_unselected_mw", core * 1e3)
        log("the ring was not selected at the end of the run, so no power figure at 800 MHz")
    print_counts(counts, ring.size)
    figure("lock_cycles", errors.size)
    figure(f"{name}_wall_s", counts["wall"])
    if "probe_wall" in counts:
        figure(f"{name}_probe_wall_s", counts["probe_wall"])
    return largest


# ----------------------------------------------------------------------------
# Settling run: fitted ring and divider, every other block transistors
# ----------------------------------------------------------------------------

def oscillator_model(gains, total_ref):
    """Parameters of the fitted ring and divider."""
    return {"ratio": RATIO, "f_target": f"{TARGET:.6e}", "sum_gain": f"{gains.sum_gain:.6e}",
            "copy": f"{gains.copy:.6f}", "track": f"{gains.track:.6f}", "total_ref": total_ref,
            "phase0": "0"}


def settling_calibration(env, band, code, gains):
    """Control current of the fitted oscillator at the preset, settled.

    The bias, DAC and transconductor run as transistors with the pump off,
    at the two whole codes around the preset, so the fitted oscillator is
    calibrated on the currents it will see, long after the DAC has settled.
    """
    vdd = env["vdd"]
    low = int(np.floor(code))
    model = oscillator_model(gains, "1e6")
    deck = preamble(env, f"settling-run calibration at {env['corner']}", settling=model)
    deck += top_instance("enkfab_settling")
    deck += "vref_src ref_src 0 0\n" + kit_buffer("ref_src", "ref_in")
    levels = {}
    for value in (low, low + 1):
        for node, bits in code_levels(band, value).items():
            levels.setdefault(node, []).extend(bits)
    for node, value in (("pump_en", 0), ("bias_fast", 1), ("sel_ring", 0),
                        ("bias_en", 1), ("ratio_load", 1)):
        levels[node] = [value] * 2
    if has_reset_port():
        levels["rst_n"] = [1] * 2
    deck += controls(vdd, levels, CAL_TIME)
    t, w, _ = simulate(env, "settling_cal", deck, 2 * CAL_TIME, ["v(xtop.xvcodiv.total)"],
                       step=CAL_STEP)
    total = w["v_xtop_xvcodiv_total_"]
    means = [np.mean(total[(t > end - 100e-9) & (t <= end)]) for end in (CAL_TIME, 2 * CAL_TIME)]
    drift = np.mean(total[(t > CAL_TIME - 300e-9) & (t <= CAL_TIME - 200e-9)])
    if abs(drift - means[0]) > 1e-3 * abs(means[0]):
        raise BenchError("settling-run calibration: the control current had not settled")
    return means[0] + (code - low) * (means[1] - means[0])


SETTLING_VECTORS = (["v(ref_in)", "v(div_clk)", "v(pump_en)", "v(xtop.vp)", "v(lead)", "v(lock)",
                     "v(lor)", "v(bias_en_logic)",
                     "v(xtop.xvcodiv.phase)"] + [f"v({name})" for name in DAC_BITS])


def step_figures(reference, divider, errors, step_at, suffix):
    """Settling time and peak error about a reference step."""
    before, after = measure.split_at_step(reference, errors, step_at)
    _, after_divider = measure.split_at_step(reference, divider, step_at)
    if before.size < 2 * LOCK_WINDOW or after.size < LOCK_WINDOW:
        raise BenchError(f"{suffix}: {before.size} cycles before the step and {after.size} after")
    largest, drift = measure.lock_figures(before, LOCK_WINDOW)
    quiet = np.mean(before[-LOCK_WINDOW:])
    figure(f"prestep_error_{suffix}_ps", abs(quiet) * 1e12)
    figure(f"prestep_drift_{suffix}_ps", abs(drift) * 1e12)

    periods = np.diff(np.concatenate([[divider[before.size - 1]], after_divider]))
    peak = measure.peak_deviation(periods, FREF) * RATIO
    figure(f"peak_{suffix}_mhz", peak / 1e6)
    # timed from the first stepped reference edge, as the model times it
    _, after_reference = measure.split_at_step(reference, reference, step_at)
    try:
        settle = measure.settling_time(after_reference, after, SETTLE_BAND, quiet)
    except measure.MeasureError as error:
        log(f"{suffix}: {error}")
        figure(f"settled_{suffix}", 0)
        return None, peak
    figure(f"settled_{suffix}", 1)
    figure(f"settle_{suffix}_ns", settle * 1e9)
    return settle, peak


def settling_run(env, band, code, gains, pump):
    """Step response of the loop with the ring and divider as the fitted phase model.

    The model takes the ring's gains from the block runs at the corner, as the
    fitted loop does, so that the two differ only in the other blocks.
    """
    vdd = env["vdd"]
    first_code = start_code(code, -PRESET_OFFSET)
    figure("settling_sum_gain_mhz_per_ua", gains.sum_gain / 1e12)
    figure("settling_copy", gains.copy)
    figure("settling_track", gains.track)
    total_ref = settling_calibration(env, band, code, gains)
    figure("settling_total_ref_v", total_ref)

    def make_deck(shift, probe):
        cycles = 1 if probe else SETTLE_CYCLES + STEP_CYCLES
        schedule = Schedule(pump, cycles, shift, None if probe else SETTLE_CYCLES)
        model = oscillator_model(gains, f"{total_ref:.6e}")
        deck = preamble(env, f"settling run at {env['corner']}", settling=model)
        deck += top_instance("enkfab_settling")
        reference = pwl(clock(vdd, schedule.reference, schedule.stop))
        deck += f"vref_src ref_src 0 {reference}\n" + kit_buffer("ref_src", "ref_in")
        deck += logic_deck(vdd, schedule, band, first_code)
        return deck, schedule

    def phase_edges(t, w):
        # whole cycles of the fitted divider's phase, in ring cycles
        phase = np.maximum.accumulate(w["v_xtop_xvcodiv_phase_"] * RATIO)
        return np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1])), phase, t)

    t, w, counts, schedule = placed(env, "settling", make_deck, SETTLING_VECTORS, MODEL_STEP,
                                    phase_edges)
    start = pump_start(t, w["v_pump_en_"], vdd)
    reference, divider, errors = loop_edges(t, w, vdd, start)
    before, _ = measure.split_at_step(reference, errors, schedule.step_at)
    lock_figures(before)
    before_divider, _ = measure.split_at_step(reference, divider, schedule.step_at)
    correction_figures(t, w, vdd, reference[0], before_divider, code, "_settling")
    settle, peak = step_figures(reference, divider, errors, schedule.step_at, "settling")
    figure("settling_wall_s", counts["wall"])
    return settle, peak


# ----------------------------------------------------------------------------
# Comparison with the fitted model
# ----------------------------------------------------------------------------

def fitted_step(fitted, code):
    """Settling time and peak error of the model fitted to this corner's blocks."""
    from model.loop import step_response

    # A fitted loop that never settles leaves the agreement rows without a figure
    try:
        step = step_response(fitted.loop(RATIO, code=code), step_s=REF_STEP, band=SETTLE_BAND)
    except measure.MeasureError as error:
        log(f"fitted model: {error}")
        return None
    figure("settle_model_ns", step.settle_s * 1e9)
    figure("peak_model_mhz", step.peak_hz * RATIO / 1e6)
    return step.settle_s, step.peak_hz * RATIO


def agreement(measured, model):
    settle, peak = measured
    if settle is None:
        log("the settling run did not settle, so settling time has no agreement figure")
    else:
        figure("settle_agree_pct", abs(model[0] - settle) / settle * 100)
    figure("peak_agree_pct", abs(model[1] - peak) / peak * 100)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def fitted_blocks():
    from model import blocks
    return blocks.measure_blocks(blocks.Environment.from_signoff())


def preset(env, fitted=None):
    if PRESET_GIVEN:
        band, code, slope, gain = (float(value) for value in PRESET_GIVEN.split(","))
        band = int(band)
    else:
        band, code, slope, gain = choose_preset(env, fitted or fitted_blocks())
    figure("preset_band", band)
    figure("preset_code", code)
    figure("preset_residual_codes", abs(code - round(code)))
    figure("ring_mhz_per_code", slope / 1e6)
    figure("ring_loglog_gain", gain)
    return band, code, slope, gain


def loop(env):
    fitted = fitted_blocks()
    band, code, slope, gain = preset(env, fitted)
    gains = fitted.ring_gains(RATIO, code)
    offset = direction(env) * PRESET_OFFSET
    pump = pump_cycle(env, band, start_code(code, offset))
    transistor_run(env, band, code, offset, pump, slope)
    measured = settling_run(env, band, code, gains, pump)
    model = fitted_step(fitted, code)
    if model is not None:
        agreement(measured, model)


def transistor(env):
    band, code, slope, gain = preset(env)
    offset = direction(env) * PRESET_OFFSET
    pump = pump_cycle(env, band, start_code(code, offset))
    transistor_run(env, band, code, offset, pump, slope)


def full(env):
    band, code, slope, gain = preset(env)
    pump = pump_cycle(env, band, start_code(code, -PRESET_OFFSET))
    lock_run(env, band, code, pump, step_cycle=SETTLE_CYCLES, name="full")


def model(env):
    import model_bench
    return model_bench.run(env)


MODES = {
    "loop":       loop,
    "transistor": transistor,
    "full":       full,
    "preset":     preset,
    "model":      model,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise BenchError(f"usage: corner_run.py {'|'.join(MODES)}")
    env = environment()
    if argv[1] == "model":
        return model(env)
    started = time.time()
    MODES[argv[1]](env)
    figure("wall_s", time.time() - started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, ValueError) as error:
        log(f"corner_run: {error}")
        sys.exit(1)

# ============================================================================
# deck.py   deck text of the loop bench runs
# ============================================================================

import re
import threading
from pathlib import Path

import numpy as np

from benches.loop.settings import (ANALOG_TOP, BAND_BITS, BEHAVIOURAL, COSIM, DAC_BITS, DIVIDER, EDGE,
                                   KIT_CELLS, LATE_NEVER, LOGIC_DRIVES, LOOP_MODELS, PERIOD, RATIO, RATIO_RESET,
                                   RESET_BAND, RESET_CODE, STAND_INS, TARGET, BenchError, log)
from model.blocks import subcircuits

_NETLISTS = {}
_NETLIST_LOCK = threading.Lock()


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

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
    Both files are written once a run folder, since the runs go side by side.
    """
    key = str(env["dir"])
    with _NETLIST_LOCK:
        if key in _NETLISTS:
            return _NETLISTS[key]
        cells = Path(env["netlist"]).read_text()
        if BEHAVIOURAL:
            cells = subcircuits(cells, lambda name: name not in BEHAVIOURAL)
            cells += subcircuits(STAND_INS.read_text(), lambda name: name in BEHAVIOURAL)
            log(f"stand-ins for {', '.join(BEHAVIOURAL)}")
        (env["dir"] / "cells_used.spice").write_text(cells)
        defined = set(re.findall(r"^\.subckt\s+(\S+)", cells, re.M | re.I))
        kit = subcircuits(KIT_CELLS.read_text(), lambda name: name not in defined)
        (env["dir"] / "kit_cells.spice").write_text(kit)
        _NETLISTS[key] = env["dir"] / "cells_used.spice", env["dir"] / "kit_cells.spice"
        return _NETLISTS[key]


def settling_top():
    """The analog top with the ring and divider as one fitted phase model.

    The mux and output buffer only pass the ring's clock on, so they are left
    out of this run and measured in the lock run. The fitted divider's edge
    reaches the PFD through the kit clock buffer and flop load of the real
    divider's output.
    """
    text = ANALOG_TOP.read_text()
    dropped = ("xring ", "xdivider ", "xmux ", "xoutbuf ", "cw_ring_out ", "cw_mux_out ")
    lines = [line for line in text.splitlines() if not line.startswith(dropped)]
    text = "\n".join(lines).replace("enkfab_analog", "enkfab_settling")
    return text.replace(
        "* oscillator",
        "* oscillator and divider, fitted\n"
        "xvcodiv iunit band2 band1 band0 isum iprop itrack div_mod vdd vss vcodiv\n"
        "+ ratio={ratio} f_target={f_target} sum_gain={sum_gain} copy={copy} track={track}\n"
        "+ total_ref={total_ref} phase0={phase0}\n"
        "xdivout div_mod div_clk vdd vss vcodiv_output")


def preamble(env, title, settling=None):
    cells, kit = own_netlist(env)
    if settling is None:
        divider = "" if "divider" in BEHAVIOURAL else f".include {DIVIDER}"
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
    # Its decks go straight to gmin stepping for the operating point. Their
    # direct Newton solve does not converge at ss or ff, and at ff on some DAC
    # codes it throws the bias filter's kit resistors out of the range of
    # their expression, an error that ngspice prints before gmin stepping
    # recovers.
    options = " rshunt=1e12" if settling is None else " noopiter"
    return f"""* {title}
.include {env['header']}
.include {cells}
.include {kit}
{divider}
{top}
.options method=trap klu{options}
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


def oscillator_model(gains, total_ref, phase0="0"):
    """Parameters of the fitted ring and divider."""
    return {"ratio": RATIO, "f_target": f"{TARGET:.6e}", "sum_gain": f"{gains.sum_gain:.6e}",
            "copy": f"{gains.copy:.6f}", "track": f"{gains.track:.6f}", "total_ref": total_ref,
            "phase0": phase0}


# ----------------------------------------------------------------------------
# Sources and control lines
# ----------------------------------------------------------------------------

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


def clock(vdd, rises, stop):
    """Clock whose high phase lasts half of each period, rising at `rises`."""
    rises = np.asarray(rises, dtype=float)
    points = [(0.0, 0.0)]
    gaps = np.diff(rises)
    for index, rise in enumerate(rises):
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


# ----------------------------------------------------------------------------
# Logic in d_cosim
# ----------------------------------------------------------------------------

def register_writes(band, code, fine=False, ratio=RATIO):
    """Register bus writes of a start from the band override and code preset.

    The search is skipped and acquisition starts from the preset. A ratio
    other than the reset one is written first.
    """
    control = (1 << 0) | (1 << 1) | (band << 5) | (int(fine) << 3)
    writes = [(0, ratio)] if ratio != RATIO_RESET else []
    return writes + [(1, control), (2, code & 0xFF), (3, code >> 8)]


def held_lines(band, code, release):
    """Band and code lines held at their written values until `release`.

    Each line is forced by one XSPICE gate on the logic's output, an OR for a
    one and an AND for a zero, so the operating point and the first cycles
    see the written band and code, and the logic's reset outputs never reach
    the ring. From `release` on the lines are the logic's own.
    """
    levels = code_levels(band, code)
    deck = f"vrelease release 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} 1)\n"
    deck += "arelease [release] [d_release] held_adc\n"
    deck += "ahold d_release d_hold held_inv\n"
    for node in BAND_BITS + DAC_BITS:
        bit = levels[node][0]
        gate, level = ("held_or", "d_hold") if bit else ("held_and", "d_release")
        deck += f"ahold_{node} [d_{node} {level}] d_{node}_held {gate}\n"
    deck += """.model held_adc adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
.model held_inv d_inverter(rise_delay=1p fall_delay=1p)
.model held_or d_or(rise_delay=1p fall_delay=1p)
.model held_and d_and(rise_delay=1p fall_delay=1p)
"""
    return deck


def logic_deck(vdd, schedule, band, code, fine=False, pulsed=False, release=None):
    """Reset, register writes and the logic in d_cosim, driving the top.

    With pulsed, the 50 MHz part of the logic clock is a pulse source in
    series with the fast edges, so that a stop can move it (placement_lines).
    With release, the band and code lines start at the written values and
    pass to the logic at that time (held_lines).
    """
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; run make cosim")
    deck = schedule.bus(vdd, register_writes(band, code, fine))
    deck += ("* Bench shortcut: the logic clock runs fast through reset and the start\n"
             "* wait to save ring time, and carries exactly the reference edges from\n"
             "* one cycle before the pump starts.\n")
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
               + BAND_BITS + DAC_BITS)
    deck += "aadc [" + " ".join(inputs) + "] [" + " ".join(f"d_{n}" for n in inputs) + "] adc\n"
    deck += "alogic [" + " ".join(f"d_{n}" for n in inputs) + "] [" + \
        " ".join(f"d_{n}" for n in outputs) + "] logic\n"
    driven = [n for n in outputs if n in LOGIC_DRIVES]
    held = BAND_BITS + DAC_BITS if release is not None else []
    if held:
        deck += held_lines(band, code, release)
    deck += "adac [" + " ".join(f"d_{n}_held" if n in held else f"d_{n}" for n in driven) + "] [" + \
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
    deck += "vbias_hold bias_hold_n 0 0\n" + kit_inverter("bias_hold_n", "bias_en")

    # operating point at the logic's reset outputs, which it shows at the
    # first edge, or at the held band and code
    start = code_levels(band, code) if held else code_levels(RESET_BAND, RESET_CODE)
    for bit in range(5):
        start[f"ratio{bit}"] = [(RATIO_RESET >> bit) & 1]
    start.update({"ratio_load": [0], "pump_en": [0], "bias_fast": [1], "sel_ring": [0]})
    deck += ".ic " + " ".join(f"v({node})={vdd * values[0]:g}" for node, values in start.items()) + "\n"
    for node in ("cal_fail", "lor", "lock"):
        deck += f"adac_{node} [d_{node}] [{node}] dac_status\n"
    deck += f""".model adc adc_bridge(in_low={vdd * 0.4:.3f} in_high={vdd * 0.6:.3f} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low={vdd} out_high=0 out_undef={vdd / 2} input_load=1f t_rise=50p t_fall=50p)
.model dac_status dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="{COSIM}")
"""
    return deck

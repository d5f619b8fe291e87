# ============================================================================
# start.py   clock schedule, start side and placement of a run
# ============================================================================

import os

import numpy as np

from benches.loop.deck import kit_inverter, level_at, pulse_parameters, pwl
from benches.loop.settings import (CUT_WIDTH, DIVIDER_GAP, EARLIEST, EDGE, FAST_LIMIT, FAST_PERIOD,
                                   FIRST_EDGE, FOLLOW_CYCLES, PERIOD, PERIOD_CHECK, PHASE_STOP,
                                   REF_STEP, RESET_CYCLES,
                                   START_ERROR, START_KEPT, WAIT_FROM, WAIT_PERIOD, BenchError)


# ----------------------------------------------------------------------------
# Start side
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Clock schedule
# ----------------------------------------------------------------------------

def start_edges(count, wait_from=WAIT_FROM):
    """Logic clock edges through reset and the start wait, before the reference takes over."""
    index = np.arange(count)
    waited = np.maximum(index - (RESET_CYCLES + wait_from), 0)
    return FIRST_EDGE + FAST_PERIOD * (index - waited) + WAIT_PERIOD * waited


class Schedule:
    """Logic clock and reference edges of one start.

    The logic clock runs at FAST_PERIOD through reset and the register
    writes, and at WAIT_PERIOD from `wait_from` edges after the reset's
    release to the end of the start wait, a bench shortcut on the product's
    microsecond. The settling run waits from WAIT_FROM, so that the DAC has
    about half a microsecond after the write. The transistor run starts from
    the operating point at the written band and code and waits only from
    HANDSHAKE_FROM, past the last toggle of the ratio handshake (the reset
    word's repeat, 35 edges after the release), so that the divider has
    about 140 ns, three divided periods even at ratio 31, to load its word
    before the pump starts. From the edge FOLLOW_CYCLES before the one that starts the pump,
    the logic clock and the reference are the same 50 MHz edges, and all of
    them move by `shift`. Without a pump cycle the clock stays fast for
    FAST_LIMIT edges, since the start wait counts edges and the logic alone
    only has to find the pump's edge.

    The first edge comes at FIRST_EDGE, inside reset, because d_cosim shows
    the logic's reset outputs (bias on, mid code) only once it is clocked.
    Reset lasts RESET_CYCLES edges so that the divider, which has no reset,
    clocks its ratio synchroniser before the logic's first toggle of
    ratio_load.
    """

    def __init__(self, pump_cycle, cycles_after, shift=0.0, step_at_cycle=None, wait_from=WAIT_FROM):
        self.release = FIRST_EDGE + (RESET_CYCLES - 0.5) * FAST_PERIOD
        self.shift = shift
        self.wait_from = wait_from
        if pump_cycle is None:
            self.logic = FIRST_EDGE + FAST_PERIOD * np.arange(FAST_LIMIT)
            self.reference = np.array([])
            self.step_at = None
            self.stop = self.logic[-1] + FAST_PERIOD
            return
        first_slow = pump_cycle - FOLLOW_CYCLES
        if first_slow < RESET_CYCLES + wait_from:
            raise BenchError(f"the pump starts on logic clock edge {pump_cycle}, too early")
        fast = start_edges(first_slow, wait_from)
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

    def written(self, writes):
        """Time by which the logic's outputs show the register writes."""
        return self.logic[RESET_CYCLES + 4 + len(writes) + 4]

    def bus(self, vdd, writes):
        """Reset and register writes, changed between logic clock edges."""
        edges = self.logic
        changes = {}
        first = RESET_CYCLES + 4
        if first + len(writes) > RESET_CYCLES + self.wait_from:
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


# ----------------------------------------------------------------------------
# Placement of the first compared edge
# ----------------------------------------------------------------------------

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


def placement_lines(vdd, schedule, aim, period):
    """Control lines that place the first compared reference edge `aim` from the divider.

    The run first stops PHASE_STOP before the slow 50 MHz edges begin, reads
    the divider's last edge and period there, and delays the slow edges of
    the reference and the logic clock so that the first divider edge after
    the one that will start the pump comes DIVIDER_GAP after it. Otherwise a
    divider edge can land within a few ps of the PFD's release, which it
    then takes or misses by chance, and a miss slips the detector by a whole
    period.

    The run then stops when pump_en rises, about a nanosecond after the
    reference edge that starts the pump, when the PFD has just been enabled.
    The next divider edges follow from the last one and the divided period,
    read there, or `period` when a reading is more than PERIOD_CHECK off it,
    as when the ratio word loaded between the two edges read. The PFD
    compares the first divider edge after the stop, so the first reference
    edge it sees is placed `aim` before that one (positive when the divider
    lags). The early pulses of the reference and the logic clock end with
    the one in progress, cut to CUT_WIDTH, and the late ones start at the
    placed edge, no sooner than EARLIEST after the edge that started the
    pump; a divider edge sooner than that meets the earliest edge instead.
    The edge that started the pump and the compared one pass the same kit
    buffer, so its delay drops out.
    """
    level = f"{vdd / 2:g}"
    pump_edge = schedule.switch + FOLLOW_CYCLES * PERIOD
    rephased = f"[ {pulse_parameters(vdd, '$&place_switch')} ]"
    early = f"[ {pulse_parameters(vdd, '$&place_switch', '$&place_count', CUT_WIDTH)} ]"
    late = f"[ {pulse_parameters(vdd, '$&place_at')} ]"

    def divided_period(prefix):
        return [
            f"meas tran {prefix}_last WHEN v(div_clk)={level} RISE=LAST",
            f"let {prefix}_cut = {prefix}_last - 1n",
            f"meas tran {prefix}_prev WHEN v(div_clk)={level} RISE=LAST TO=$&{prefix}_cut",
            f"let {prefix}_period = {prefix}_last - {prefix}_prev",
            f"if abs({prefix}_period - {period:.6e}) > {PERIOD_CHECK * period:.6e}",
            f"  let {prefix}_period = {period:.6e}",
            "end",
        ]

    return [
        f"stop when time > {schedule.switch - PHASE_STOP:.6e}",
        "run",
        *divided_period("phase"),
        f"let phase_next = phase_last + (floor(({pump_edge:.6e} - phase_last) / phase_period) + 1) * phase_period",
        f"let phase_move = phase_next - {pump_edge:.6e} - {DIVIDER_GAP:.6e}",
        "let phase_move = phase_move - floor(phase_move / phase_period) * phase_period",
        f"let place_switch = {schedule.switch:.6e} + phase_move",
        'echo "placement: slow edges delayed by $&phase_move"',
        f"alter @vref_early[pulse] = {rephased}",
        f"alter @vlogic_early[pulse] = {rephased}",
        "delete all",
        f"stop when v(pump_en) > {level}",
        "resume",
        "let place_stop = time[length(time) - 1]",
        f"meas tran place_cause WHEN v(ref_in)={level} RISE=LAST",
        *divided_period("place"),
        f"let place_count = floor((place_cause - place_switch) / {PERIOD:.6e} + 0.5) + 1",
        f"let place_source = place_switch + (place_count - 1) * {PERIOD:.6e}",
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

# ============================================================================
# edges.py   edges, counts and control words read from a run
# ============================================================================

import numpy as np

from benches.loop.settings import (BAND_BITS, DAC_BITS, FAST_PERIOD, FIRST_EDGE, PERIOD, SEGMENT,
                                   SEGMENT_SKIP, SELECT_SKIP, BenchError)
from model import measure


def word(w, bits, vdd):
    """Value of a bus of node waveforms, most significant first."""
    value = 0
    for position, name in enumerate(reversed(bits)):
        value = value + (w[f"v_{name}_"] > vdd / 2) * (1 << position)
    return value


def code_waveform(t, w, vdd):
    return word(w, DAC_BITS, vdd) + np.zeros_like(t)


def ring_edges(t, w, vdd):
    return measure.crossings(t, w["v_xtop_ring_out_"], vdd / 2, "rise")


def loop_edges(t, w, vdd, start):
    reference = measure.crossings(t, w["v_ref_in_"], vdd / 2, "rise")
    divider = measure.crossings(t, w["v_div_clk_"], vdd / 2, "rise")
    return measure.paired_errors(reference, divider, start, PERIOD)


def count_errors(ring_edges, div_edges, ratio):
    """Divided periods that do not hold exactly `ratio` ring cycles."""
    counts = np.diff(np.searchsorted(ring_edges, div_edges))
    if counts.size == 0:
        raise BenchError("no divided period to count")
    return int(np.sum(counts != ratio))


def segment_figures(t, waves, edges, selected, vdd, name):
    """Ring frequency and (core, output) power in each open-loop segment.

    The frequency is read from SEGMENT_SKIP into each segment. The mux passes
    the ring only after its enable flops have taken sel_ring on up to two
    reference edges, so in a segment with the ring selected the power is
    read from SELECT_SKIP.
    """
    frequencies, power = [], []
    for index, chosen in enumerate(selected):
        lo, hi = index * SEGMENT + SEGMENT_SKIP, (index + 1) * SEGMENT
        inside = edges[(edges >= lo) & (edges <= hi)]
        if inside.size < 5:
            raise BenchError(f"{name}: ring stopped in segment {index}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        if chosen:
            inside = edges[(edges >= index * SEGMENT + SELECT_SKIP) & (edges <= hi)]
            if inside.size < 5:
                raise BenchError(f"{name}: too few ring edges after the selection in segment {index}")
        window = (inside[0], inside[-1])
        power.append((measure.mean_power(t, waves["i_vvdd_"], vdd, *window),
                      measure.mean_power(t, waves["i_vvddo_"], vdd, *window)))
    return np.array(frequencies), power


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


# ----------------------------------------------------------------------------
# Checks on the bench's own shortcuts
# ----------------------------------------------------------------------------

def bias_held(t, w, vdd):
    """The logic's own bias_en stays high once it has been clocked."""
    late = t > FIRST_EDGE + 2 * FAST_PERIOD
    if np.any(w["v_bias_en_logic_"][late] < vdd / 2):
        raise BenchError("the logic lowered bias_en, which the bench holds high")


def held_kept(t, w, vdd, band, code, release, stop):
    """The band and code lines hold the written values from time zero to `stop`.

    Before `release` the bench holds them, after it the logic drives them, so
    a change anywhere in between is a logic output that differed from the
    written word at the hand-over.
    """
    inside = t <= stop
    bands = word(w, BAND_BITS, vdd)[inside]
    codes = word(w, DAC_BITS, vdd)[inside]
    if release >= stop:
        raise BenchError("the band and code lines pass to the logic after the pump starts")
    if np.any(bands != band) or np.any(codes != code):
        wrong = np.argmax((bands != band) | (codes != code))
        raise BenchError(f"band {bands[wrong]} and code {codes[wrong]} at {t[inside][wrong] * 1e9:.2f} ns, "
                         f"where the written band {band} and code {code} were held")

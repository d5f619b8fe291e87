#!/usr/bin/env python3
# ============================================================================
# cosim_ports.py   generator of the d_cosim port-order deck
# ============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "cosim_ports.sp"

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

PERIOD_NS    = 20.0
FIRST_EDGE   = 10.0
DIV_PERIOD   = 17.0
DIV_DELAY    = 3.0
EDGE_NS      = 0.1
RESET_END    = 100.0
STOP_AFTER   = 290
RESUME_AT    = 302
LEAD_HIGH_AT = 125
LAST_CYCLE   = 320

# Bit i of the four presets spells i + 1, so each DAC bit has its own pattern.
PRESETS = (0x155, 0x266, 0x078, 0x380)
RATIOS  = (28, 10, 21)

# (cycle, address, data) for each register write
WRITES = (
    (10,  1, 0xC4),
    (11,  2, PRESETS[0] & 0xFF), (12, 3, PRESETS[0] >> 8),
    (17,  1, 0xA4),
    (18,  2, PRESETS[1] & 0xFF), (19, 3, PRESETS[1] >> 8),
    (24,  1, 0x64),
    (25,  2, PRESETS[2] & 0xFF), (26, 3, PRESETS[2] >> 8),
    (31,  2, PRESETS[3] & 0xFF), (32, 3, PRESETS[3] >> 8),
    (38,  0, RATIOS[0]),
    (120, 0, RATIOS[1]),
    (121, 7, 12),
    (285, 0, RATIOS[2]),
)

# (name, cycle, read address, expected read data); status reads as tracking,
# busy, band, cal_fail, lor and lock from bit 7 down. The reads were chosen so
# that no two output bits share a pattern.
SAMPLES = (
    ("s1", 15,   0, 16),
    ("s2", 22,   2, PRESETS[1] & 0xFF),
    ("s3", 29,   1, 0x64),
    ("s4", 35,   4, 0b0_1_011_0_0_0),
    ("ta", 110,  7, 1),
    ("tb", 280,  4, 0b1_0_011_1_0_0),
    ("tc", None, 4, 0b1_1_011_1_1_0),
    ("td", 315,  3, PRESETS[3] >> 8),
)
STOPPED_SAMPLE_NS = FIRST_EDGE + PERIOD_NS * STOP_AFTER + 200.0

INPUTS = (["ref_clk", "div_clk", "rst_n", "lead", "reg_we"]
          + [f"reg_addr{bit}" for bit in range(3)]
          + [f"reg_wdata{bit}" for bit in range(8)])
OUTPUTS = ([f"dac{bit}" for bit in range(10)] + [f"band{bit}" for bit in range(3)]
           + [f"ratio{bit}" for bit in range(5)]
           + ["ratio_load", "pump_en", "bias_en", "bias_fast", "sel_ring", "lock", "lor",
              "cal_fail"]
           + [f"reg_rdata{bit}" for bit in range(8)])


def edge_time(cycle):
    return FIRST_EDGE + PERIOD_NS * cycle


def sample_time(name):
    for sample, cycle, _, _ in SAMPLES:
        if sample == name:
            return STOPPED_SAMPLE_NS if cycle is None else edge_time(cycle) + 8.0
    raise KeyError(name)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def levels_to_pwl(changes):
    """(time, level) steps to PWL points with EDGE_NS transitions."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE_NS, level)]
    return points


def reference_clock():
    changes = [(0.0, 0)]
    for cycle in range(LAST_CYCLE + 1):
        if STOP_AFTER < cycle < RESUME_AT:
            continue
        rise = edge_time(cycle)
        changes += [(rise, 1), (rise + PERIOD_NS / 2, 0)]
    return changes


def bus_levels():
    """Bus fields, set 1 ns after the falling edge before each cycle."""
    writes = {cycle: (address, data) for cycle, address, data in WRITES}
    reads = {}
    for _, cycle, address, _ in SAMPLES:
        if cycle is not None:
            reads.update({k: address for k in range(cycle - 2, cycle + 2)})
    reads.update({k: 4 for k in range(STOP_AFTER - 2, RESUME_AT)})
    if set(writes) & set(reads):
        raise ValueError("a register write falls in a read window")

    fields = {name: [(0.0, 0)] for name in INPUTS[4:]}
    data = 0
    for cycle in range(LAST_CYCLE + 1):
        write, address = 0, reads.get(cycle, 0)
        if cycle in writes:
            write = 1
            address, data = writes[cycle]
        time = edge_time(cycle) - PERIOD_NS / 2 + 1.0
        fields["reg_we"].append((time, write))
        for bit in range(3):
            fields[f"reg_addr{bit}"].append((time, (address >> bit) & 1))
        for bit in range(8):
            fields[f"reg_wdata{bit}"].append((time, (data >> bit) & 1))
    return fields


def input_levels():
    levels = {"ref_clk": reference_clock(),
              "rst_n": [(0.0, 0), (RESET_END, 1)],
              "lead": [(0.0, 0)]}
    for cycle in range(LAST_CYCLE + 1):
        level = 1 if cycle >= LEAD_HIGH_AT else cycle % 2
        levels["lead"].append((edge_time(cycle) + 5.0, level))
    levels.update(bus_levels())
    return levels


# ----------------------------------------------------------------------------
# Expected outputs
# ----------------------------------------------------------------------------

def word_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def expected():
    """Expected output bits at each sample, None where the value dithers."""
    start = {"ratio": 16, "ratio_load": 1, "pump_en": 0, "bias_en": 1, "bias_fast": 1,
             "sel_ring": 0, "lock": 0, "lor": 0, "cal_fail": 0}
    bands = (6, 5, 3, 3)
    rows = {}
    for index, name in enumerate(("s1", "s2", "s3", "s4")):
        rows[name] = dict(start, dac=PRESETS[index], band=bands[index])
    locked = {"dac": None, "band": 3, "ratio": RATIOS[0], "ratio_load": 0, "pump_en": 1,
              "bias_en": 1, "bias_fast": 0, "sel_ring": 1, "lock": 1, "lor": 0, "cal_fail": 0}
    rows["ta"] = locked
    railed = dict(locked, dac=1023, ratio=RATIOS[1], ratio_load=1, lock=0, cal_fail=1)
    rows["tb"] = railed
    rows["tc"] = dict(railed, ratio=RATIOS[2], ratio_load=0, pump_en=0, lor=1)
    rows["td"] = dict(railed, ratio=RATIOS[2], ratio_load=0)
    for name, _, _, data in SAMPLES:
        rows[name]["reg_rdata"] = data

    widths = {"dac": 10, "band": 3, "ratio": 5, "reg_rdata": 8}
    table = {}
    for name, row in rows.items():
        bits = []
        for field in ("dac", "band", "ratio", "ratio_load", "pump_en", "bias_en", "bias_fast",
                      "sel_ring", "lock", "lor", "cal_fail", "reg_rdata"):
            width = widths.get(field, 1)
            value = row[field]
            bits += [None] * width if value is None else word_bits(value, width)
        table[name] = bits
    return table


def signatures_unique(table):
    """True when no two output bits agree at every sample where both are known."""
    names = list(table)
    columns = [[table[name][bit] for name in names] for bit in range(len(OUTPUTS))]
    for first in range(len(columns)):
        for second in range(first + 1, len(columns)):
            pairs = [(a, b) for a, b in zip(columns[first], columns[second])
                     if a is not None and b is not None]
            if all(a == b for a, b in pairs):
                return False
    return True


def input_patterns_distinct(levels):
    seen = set()
    for name in INPUTS:
        if name == "div_clk":
            continue
        pattern = tuple(levels_to_pwl(levels[name]))
        if pattern in seen:
            return False
        seen.add(pattern)
    return True


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl_source(name, changes):
    points = " ".join(f"{time:g}n {level * 1.8:g}" for time, level in levels_to_pwl(changes))
    return f"v{name} {name} 0 pwl({points})\n"


def deck_text():
    levels = input_levels()
    table = expected()
    if not signatures_unique(table) or not input_patterns_distinct(levels):
        raise ValueError("stimulus cannot tell every port apart")

    lines = ["* ============================================================================\n",
             "* cosim_ports.sp   d_cosim port order of every input and output bit\n",
             "* ============================================================================\n",
             "* Generated by tests/logic/cosim_ports.py; edit the generator, not this deck.\n",
             "\n.param vdd = 1.8\n\n"]
    for name in INPUTS:
        if name == "div_clk":
            lines.append(f"vdiv_clk div_clk 0 pulse(0 1.8 {DIV_DELAY:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                         f"{DIV_PERIOD / 2 - EDGE_NS:g}n {DIV_PERIOD:g}n)\n")
        else:
            lines.append(pwl_source(name, levels[name]))

    inputs_msb = " ".join(INPUTS[::-1])
    digital_in = " ".join(f"i{bit}" for bit in range(len(INPUTS) - 1, -1, -1))
    digital_out = " ".join(f"o{bit}" for bit in range(len(OUTPUTS) - 1, -1, -1))
    analog_out = " ".join(f"q{bit}" for bit in range(len(OUTPUTS) - 1, -1, -1))
    lines += [
        "\n* din and dout are listed most significant bit first\n",
        f"abridge_in [{inputs_msb}] [{digital_in}] to_digital\n",
        ".model to_digital adc_bridge (in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)\n",
        f"alogic [{digital_in}] [{digital_out}] logic_model\n",
        '.model logic_model d_cosim (simulation = "build/cosim/enkfab_cosim.so" delay = 1p)\n',
        f"abridge_out [{digital_out}] [{analog_out}] to_analog\n",
        ".model to_analog dac_bridge (out_low = 0 out_high = 1 t_rise = 1p t_fall = 1p)\n",
        "\n.control\nset num_threads = 1\n",
        f"tran 0.1n {edge_time(LAST_CYCLE) + 5:g}n\n",
    ]
    for name, _, _, _ in SAMPLES:
        time = sample_time(name)
        for bit in range(len(OUTPUTS)):
            lines.append(f"meas tran {name}_{bit} find v(q{bit}) at = {time:g}n\n")
    for name, _, _, _ in SAMPLES:
        for bit in range(len(OUTPUTS)):
            lines.append(f'echo "cosim_bit {name} {bit} = ${name}_{bit}"\n'.replace(
                f"${name}_{bit}", f"$&{name}_{bit}"))
    lines.append('echo "cosim_ports = done"\nquit\n.endc\n\n.end\n')
    return "".join(lines)


def main():
    DECK.write_text(deck_text())
    print(f"wrote {DECK.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

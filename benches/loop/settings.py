# ============================================================================
# settings.py   loop bench constants, ratio and environment
# ============================================================================

import os
import sys
import threading
from pathlib import Path

from model.registers import RATIO_RESET

ROOT = Path(__file__).resolve().parents[2]


class BenchError(RuntimeError):
    pass


def ratio_from(text):
    """Division ratio of the run, from ENKFAB_RATIO; the reset ratio when unset."""
    if not text:
        return RATIO_RESET
    try:
        ratio = int(text)
    except ValueError:
        raise BenchError(f"ENKFAB_RATIO is {text!r}, not a whole ratio") from None
    if not 10 <= ratio <= 16:
        raise BenchError(f"ENKFAB_RATIO is {ratio}, outside the 10 to 16 of 500 to 800 MHz")
    return ratio


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

FREF           = 50e6
PERIOD         = 1 / FREF
RATIO          = ratio_from(os.environ.get("ENKFAB_RATIO", ""))
TARGET         = RATIO * FREF
DAC_FULL       = 1023
RESET_BAND     = 4
RESET_CODE     = 512

# ----------------------------------------------------------------------------
# Open loop and preset
# ----------------------------------------------------------------------------

SEGMENT        = 50e-9        # one open-loop point
SEGMENT_SKIP   = 20e-9        # settling before the frequency is read
SELECT_SKIP    = 35e-9        # the same before the power with the ring selected
PRESET_SPAN    = 12           # codes either side of the model's code, open loop
PRESET_OFFSET  = 8            # codes from the interpolated preset at the start

# ----------------------------------------------------------------------------
# Sources and time steps
# ----------------------------------------------------------------------------

EDGE           = 100e-12      # source edge ahead of the kit buffer
RING_STEP      = 25e-12       # 1/50 of an 800 MHz ring cycle
MODEL_STEP     = 50e-12       # fitted divider edge within 0.4 ps of its phase, 17 ps at 200 ps
PROBE_STEP     = 200e-12      # settling run's probe, which only finds the start error
CAL_STEP       = 1e-9
CAL_TIME       = 0.5e-6       # settling-run calibration, per code

# ----------------------------------------------------------------------------
# Start schedule and placement
# ----------------------------------------------------------------------------

FAST_PERIOD    = 1e-9         # logic clock through reset and the register writes
WAIT_PERIOD    = 10e-9        # logic clock through the rest of the start wait
WAIT_FROM      = 8            # edges after reset release before the wait period
HANDSHAKE_FROM = 40           # the same, past the reset word's repeat
FIRST_EDGE     = 0.5e-9
RESET_CYCLES   = 80           # past the divider's first edges
FAST_LIMIT     = 160          # logic clock edges of the start sequence run
FOLLOW_CYCLES  = 1            # reference cycles before the one that starts the pump
START_ERROR    = 1e-9         # aimed start error when the probe lands outside the span below
START_KEPT     = (0.6e-9, 2e-9)
START_AIM      = 100e-12      # first compared edges of the transistor run, near lock
CUT_WIDTH      = 1.2e-9       # high phase of the pulse in progress at the placement stop
EARLIEST       = 2e-9         # placed edge after the one that started the pump, at least
LATE_NEVER     = 1.0          # start of the late pulses before placement
PERIOD_CHECK   = 0.02         # divided period read at the stop, largest part off
PHASE_STOP     = 2e-9         # first stop, ahead of the slow edges
DIVIDER_GAP    = 10e-9        # from the edge that starts the pump to the next divider edge

# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

TRANSISTOR_CYCLES = 14        # transistor run, reference cycles after the start
SETTLE_CYCLES  = 100          # settling run, reference cycles before the step
STEP_CYCLES    = 30           # settling run, reference cycles after the step
REF_STEP       = 1e-9
SETTLE_BAND    = 50e-12
LOCK_WINDOW    = 10
PUMP_BEFORE    = 0.3e-9       # vp read ahead of the earlier compared edge
PUMP_AFTER     = 1.5e-9       # and past the later one, once both pump pulses have ended

# ----------------------------------------------------------------------------
# Files and design-time switches
# ----------------------------------------------------------------------------

COSIM          = ROOT / "build" / "cosim" / "enkfab_cosim.so"
LOOP_MODELS    = ROOT / "benches" / "loop_models.spice"
ANALOG_TOP     = ROOT / "spice" / "enkfab_analog.spice"
DIVIDER        = ROOT / "spice" / "divider.spice"
STAND_INS      = ROOT / "benches" / "design" / "behavioural.spice"
KIT_CELLS      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BEHAVIOURAL    = [name for name in os.environ.get("ENKFAB_BEHAVIOURAL", "").split(",") if name]
PRESET_GIVEN   = os.environ.get("ENKFAB_PRESET", "")

DAC_BITS     = [f"dac{bit}" for bit in range(9, -1, -1)]
BAND_BITS    = ["band2", "band1", "band0"]
LOGIC_DRIVES = (BAND_BITS + DAC_BITS + [f"ratio{bit}" for bit in range(4, -1, -1)]
                + ["ratio_load", "pump_en", "bias_en", "bias_fast", "sel_ring"])


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

_OUTPUT = threading.Lock()


def log(message):
    with _OUTPUT:
        sys.stderr.write(f"{message}\n")
        sys.stderr.flush()


def figure(name, value):
    # figures of a design-time run never carry a signed name
    prefix = "design_" if BEHAVIOURAL or PRESET_GIVEN else ""
    with _OUTPUT:
        sys.stdout.write(f"{prefix}{name} = {value:.6g}\n")
        sys.stdout.flush()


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

# ============================================================================
# test_registers.py   reset values read from the register block
# ============================================================================

import pytest

from model.loop import Loop
from model.registers import RATIO_RESET, STEP_SHIFT, RegisterError, reset_value

BLOCK = """
  localparam logic [4:0] RATIO_RESET    = 5'd16;
  localparam logic [3:0] STEP_RESET     = 4'd3;
  localparam logic [9:0] PRESET_RESET   = 10'd512;
"""


def test_reset_values_read_in_place():
    assert reset_value("STEP_RESET", BLOCK) == 3
    assert reset_value("RATIO_RESET", BLOCK) == 16
    assert reset_value("PRESET_RESET", BLOCK) == 512


@pytest.mark.parametrize("text", ["", BLOCK.replace("STEP_RESET", "STEP_START"), BLOCK + BLOCK,
                                  BLOCK.replace("4'd3", "4'h3")])
def test_missing_doubled_or_garbled_value_fails(text):
    with pytest.raises(RegisterError):
        reset_value("STEP_RESET", text)


def test_model_takes_the_logic_reset_step():
    assert (RATIO_RESET, STEP_SHIFT) == (16, 1)
    assert Loop().step == 2**STEP_SHIFT

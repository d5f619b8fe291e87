# ============================================================================
# registers.py   reset values of the logic's registers
# ============================================================================

import re
from pathlib import Path

REGS = Path(__file__).resolve().parent.parent / "rtl" / "enkfab_regs.sv"


class RegisterError(ValueError):
    pass


def reset_value(name, text=None):
    """Value of `localparam logic [..] NAME = W'dN;` in the register block."""
    if text is None:
        try:
            text = REGS.read_text()
        except OSError as error:
            raise RegisterError(f"{REGS}: {error}") from None
    found = re.findall(rf"^\s*localparam\s+logic\s+\[\d+:0\]\s+{re.escape(name)}\s*=\s*\d+'d(\d+)\s*;",
                       text, re.M)
    if len(found) != 1:
        raise RegisterError(f"{name} is defined {len(found)} times in the register block, once expected")
    return int(found[0])


STEP_SHIFT  = reset_value("STEP_RESET")
RATIO_RESET = reset_value("RATIO_RESET")

# ------------------------------------------------------------------
# printed.py   one figure printed by a bench run
# ------------------------------------------------------------------

import math
import re


def value(text, name):
    """The one number printed as 'name = value'; refuses a missing, repeated, garbled or infinite one."""
    lines = re.findall(rf"^\s*{name}\s*=\s*(\S*)\s*$", text, re.M)
    if len(lines) != 1:
        raise ValueError(f"{name}: {len(lines)} lines in the run's output, not one")
    try:
        number = float(lines[0])
    except ValueError:
        raise ValueError(f"{name}: '{lines[0]}' is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: {number} is not a finite number")
    return number

# ------------------------------------------------------------------
# printed.py   one figure printed by a bench run
# ------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path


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


def judged(tool, parse):
    """(0, what parse makes of the run's log in SIGNOFF_DIR), or (exit code, None) once the reason is on stderr."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2, None
    try:
        return 0, parse((Path(folder) / "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1, None

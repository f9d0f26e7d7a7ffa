# ------------------------------------------------------------------
# worst.py   slowest of the three writes of a 0
# ------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

STARTS = ("t_zero_kicked_ns", "t_zero_vdd_ns", "t_zero_aged_ns")


def read(text):
    """{name: value} of each start, from lines 'name = value'; refuses a missing, repeated or garbled one."""
    found = {}
    for name in STARTS:
        lines = re.findall(rf"^\s*{name}\s*=\s*(\S*)\s*$", text, re.M)
        if len(lines) != 1:
            raise ValueError(f"{name}: {len(lines)} lines in the run's output, not one")
        try:
            value = float(lines[0])
        except ValueError:
            raise ValueError(f"{name}: '{lines[0]}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {value} is no time after the edge")
        found[name] = value
    return found


def worst(found):
    """(name, value) of the slowest start."""
    name = max(found, key=found.get)
    return name, found[name]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("worst.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = read((Path(folder) / "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"worst.py: {error}", file=sys.stderr)
        return 1
    name, value = worst(found)
    print(f"t_zero_worst_ns = {value:.6g}")
    print(f"t_zero_worst_start = {STARTS.index(name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

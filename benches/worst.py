# ------------------------------------------------------------------
# worst.py   slowest of the three writes of a 0
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

from printed import value

STARTS = ("t_zero_kicked_ns", "t_zero_vdd_ns", "t_zero_aged_ns")


def read(text):
    """{name: value} of each start, from lines 'name = value'; refuses a missing, repeated or garbled one."""
    found = {}
    for name in STARTS:
        found[name] = value(text, name)
        if found[name] <= 0:
            raise ValueError(f"{name}: {found[name]} is no time after the edge")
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

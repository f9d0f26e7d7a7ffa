# ------------------------------------------------------------------
# worst.py   slowest of the three writes of a 0
# ------------------------------------------------------------------

import sys

from printed import judged, value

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
    code, found = judged("worst.py", read)
    if code:
        return code
    name, value = worst(found)
    print(f"t_zero_worst_ns = {value:.6g}")
    print(f"t_zero_worst_start = {STARTS.index(name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

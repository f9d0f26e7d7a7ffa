# ------------------------------------------------------------------
# write.py   slowest write of the write bench
# ------------------------------------------------------------------

import sys

from printed import judged, value

ZEROS = ("t_zero_vdd_ns", "t_zero_kicked_ns", "t_zero_aged_ns")
ONES  = ("t_one_ns",)


def read(text):
    """{name: time in ns} of each write; refuses a missing, repeated, garbled or non-positive one."""
    found = {}
    for name in ZEROS + ONES:
        found[name] = value(text, name)
        if found[name] <= 0:
            raise ValueError(f"{name}: {found[name]} is no time after the edge")
    return found


def slowest(found, names):
    """(name, time) of the slowest of the writes named."""
    name = max(names, key=lambda one: found[one])
    return name, found[name]


def main():
    code, found = judged("write.py", read)
    if code:
        return code
    zero_name, zero = slowest(found, ZEROS)
    name, settle = slowest(found, ZEROS + ONES)
    print(f"write_settle_ns = {settle:.6g}")
    print(f"write_zero_worst_ns = {zero:.6g}")
    print(f"write_zero_worst_start = {ZEROS.index(zero_name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------
# write.py   slowest write of the write bench
# ------------------------------------------------------------------

import sys

from printed import judged, value
from write_deck import ALL_ONES, MEASURED

ZEROS   = ("t_zero_vdd_ns", "t_zero_kicked_ns", "t_zero_aged_ns")
ONES    = ("t_one_ns",)
ROW     = tuple(f"t_{ALL_ONES}_c{column}_ns" for column in range(MEASURED))
ENABLES = ("one", ALL_ONES)


def read(text):
    """{name: time in ns} of each write and WBL edge; refuses a missing, repeated, garbled or non-positive one."""
    found = {}
    for name in ZEROS + ONES + ROW + tuple(f"we_wbl_{write}_ns" for write in ENABLES):
        found[name] = value(text, name)
        if found[name] <= 0:
            raise ValueError(f"{name}: {found[name]} is no time after the edge")
    for write in ENABLES:
        found[f"wbl_lead_{write}_ns"] = value(text, f"wbl_lead_{write}_ns")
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
    _, settle = slowest(found, ZEROS + ONES + ROW)
    row_name, row = slowest(found, ROW)
    enable = max(found[f"we_wbl_{write}_ns"] for write in ENABLES)
    lead = min(found[f"wbl_lead_{write}_ns"] for write in ENABLES)
    print(f"write_settle_ns = {settle:.6g}")
    print(f"write_zero_worst_ns = {zero:.6g}")
    print(f"write_zero_worst_start = {ZEROS.index(zero_name)}")
    print(f"row_slowest_ns = {row:.6g}")
    print(f"row_slowest_column = {ROW.index(row_name)}")
    print(f"we_wbl_ns = {enable:.6g}")
    print(f"wbl_lead_ns = {lead:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

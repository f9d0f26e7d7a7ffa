# ------------------------------------------------------------------
# underdrive.py   spread of the WWL underdrive over row widths and tiers
# ------------------------------------------------------------------

import sys

from printed import judged, value
from underdrive_deck import WIDTHS

TIERS    = ("outer", "inner")
CENTRAL  = (max(WIDTHS), "inner")
PATTERNS = ("zero", "one", "kicked")


def read(text):
    """({(pattern, width, tier): depth}, {same: depth at the end of the pulse}), in V.

    Refuses a missing, garbled or non-positive depth. The depth at the end
    of the pulse may have any sign.
    """
    depths, ends = {}, {}
    for pattern in PATTERNS:
        for width in WIDTHS:
            for tier in TIERS:
                key = pattern, width, tier
                name = f"depth_{pattern}_{width}_{tier}_v"
                depths[key] = value(text, name)
                if depths[key] <= 0:
                    raise ValueError(f"{name}: {depths[key]} V is no underdrive")
                ends[key] = value(text, f"end_{pattern}_{width}_{tier}_v")
    return depths, ends


def spread(depths, pattern):
    """Largest departure of a row's depth from that of the inner row of the widest macro, in % of the latter."""
    central = depths[(pattern,) + CENTRAL]
    return max(abs(depths[pattern, width, tier] / central - 1) for width in WIDTHS for tier in TIERS) * 100


def kept(depths, ends):
    """Least depth at the end of the pulse, in % of the deepest point of the same write."""
    return min(ends[key] / depths[key] for key in depths) * 100


def main():
    code, found = judged("underdrive.py", read)
    if code:
        return code
    depths, ends = found
    for pattern in PATTERNS:
        print(f"underdrive_spread_{pattern}_pct = {spread(depths, pattern):.4g}")
    print(f"underdrive_end_pct = {kept(depths, ends):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

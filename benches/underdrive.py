# ------------------------------------------------------------------
# underdrive.py   spread of the WWL underdrive over row widths
# ------------------------------------------------------------------

import sys

from printed import judged, value

WIDTHS   = (3, 9, 17)
CENTRAL  = 17
PATTERNS = ("zero", "one")


def read(text):
    """{(pattern, width): depth in V}; refuses a missing, garbled or non-positive depth."""
    found = {}
    for pattern in PATTERNS:
        for width in WIDTHS:
            name = f"depth_{pattern}_{width}_v"
            found[pattern, width] = value(text, name)
            if found[pattern, width] <= 0:
                raise ValueError(f"{name}: {found[pattern, width]} V is no underdrive")
    return found


def spread(found, pattern):
    """Largest departure of a width's depth from the central width's, in % of the latter."""
    central = found[pattern, CENTRAL]
    return max(abs(found[pattern, width] / central - 1) for width in WIDTHS) * 100


def main():
    code, found = judged("underdrive.py", read)
    if code:
        return code
    for pattern in PATTERNS:
        print(f"underdrive_spread_{pattern}_pct = {spread(found, pattern):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

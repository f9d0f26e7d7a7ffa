# ------------------------------------------------------------------
# underdrive.py   spread of the WWL underdrive over row widths
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

from printed import value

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
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("underdrive.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = read((Path(folder) / "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"underdrive.py: {error}", file=sys.stderr)
        return 1
    for pattern in PATTERNS:
        print(f"underdrive_spread_{pattern}_pct = {spread(found, pattern):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

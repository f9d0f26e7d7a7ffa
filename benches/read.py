# ------------------------------------------------------------------
# read.py   every Q of the read bench against its data
# ------------------------------------------------------------------

import sys

from printed import judged, value

# expected Q of each case and measured column of benches/read.sp
EXPECTED = {f"q_{column}_{case}_v": data for column in ("shallow", "deep")
            for case, data in (("a", 1), ("b", 0), ("c", 1))}
HIGH, LOW = 0.8, 0.2


def level(volts, supply):
    """1 above 80 % of the supply, 0 below 20 %, and None between."""
    if volts >= HIGH * supply:
        return 1
    if volts <= LOW * supply:
        return 0
    return None


def judge(text):
    """(errors, [(case, volts, read, expected)]) of every read."""
    supply = value(text, "supply_v")
    if supply <= 0:
        raise ValueError(f"supply_v: {supply} V is no supply")
    reads = []
    for name, expected in EXPECTED.items():
        volts = value(text, name)
        reads.append((name, volts, level(volts, supply), expected))
    errors = sum(1 for _, _, read, expected in reads if read != expected)
    return errors, reads


def main():
    code, judgement = judged("read.py", judge)
    if code:
        return code
    errors, reads = judgement
    for name, volts, read, expected in reads:
        shown = "undecided" if read is None else read
        print(f"# {name[:-2]}: Q at {volts:.3f} V reads {shown}, expected {expected}")
    print(f"read_errors = {errors}")
    print(f"read_correct = {1 if errors == 0 else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

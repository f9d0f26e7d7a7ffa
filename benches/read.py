# ------------------------------------------------------------------
# read.py   every Q of the read bench against its word
# ------------------------------------------------------------------

import re
import sys

from printed import judged, value
from read_deck import COLUMNS, bit, held, reads, sampled

HIGH, LOW = 0.8, 0.2

# cases of a column by its data over that of the other rows
CASES = {(1, 1): "a", (0, 0): "b", (1, 0): "c", (0, 1): "d"}
CLASSIC = ("a", "b", "c")


def level(volts, supply):
    """1 above 80 % of the supply, 0 below 20 %, and None between."""
    if volts >= HIGH * supply:
        return 1
    if volts <= LOW * supply:
        return 0
    return None


def plan():
    """[(sample name, expected data, case)] of every Q sample of the bench."""
    samples = []
    for index, word in reads():
        others = held(index)[1]
        for column in range(COLUMNS):
            data = bit(word, column)
            case = CASES[data, bit(others, column)]
            for cycle in sampled(index):
                samples.append((f"q_{index}_{column}_{cycle}_v", data, case))
    return samples


def least(text, data):
    """(margin in mV, read cycle, column) of the least margin of the data over every read."""
    margins = []
    for index, word in reads():
        for column in range(COLUMNS):
            if bit(word, column) == data:
                margins.append((value(text, f"margin_{index}_{column}_mv"), index, column))
    if not margins:
        raise ValueError(f"no read of a {data} in the plan")
    return min(margins)


def cost(text):
    """(seconds of one core, accepted time points) of the transient, from the run's usage lines."""
    found = {}
    for key, pattern in (("seconds", r"Transient analysis time"), ("points", r"Accepted timepoints")):
        lines = re.findall(rf"^{pattern}\s*=\s*(\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise ValueError(f"'{pattern}': {len(lines)} lines in the run's output, not one")
        try:
            found[key] = float(lines[0])
        except ValueError:
            raise ValueError(f"'{pattern}': '{lines[0]}' is not a number") from None
    if found["seconds"] <= 0 or found["points"] <= 0:
        raise ValueError(f"run usage of {found['seconds']} s over {found['points']:g} points")
    return found["seconds"], int(found["points"])


def judge(text):
    """Every sample as (name, volts, read, expected, case), the least margins and the cost."""
    supply = value(text, "supply_v")
    if supply <= 0:
        raise ValueError(f"supply_v: {supply} V is no supply")
    samples = []
    for name, expected, case in plan():
        volts = value(text, name)
        samples.append((name, volts, level(volts, supply), expected, case))
    return samples, least(text, 0), least(text, 1), cost(text)


def main():
    code, judgement = judged("read.py", judge)
    if code:
        return code
    samples, zero, one, (seconds, points) = judgement
    wrong = [sample for sample in samples if sample[2] != sample[3]]
    for name, volts, read, expected, case in wrong:
        shown = "undecided" if read is None else read
        print(f"# {name[:-2]}, case {case}: Q at {volts:.3f} V reads {shown}, expected {expected}")
    classic = [sample for sample in wrong if sample[4] in CLASSIC]
    for (margin, index, column), data in ((zero, 0), (one, 1)):
        print(f"# least margin of a {data}: column {column} in the read of cycle {index}")
    print(f"read_samples = {len(samples)}")
    print(f"read_errors = {len(wrong)}")
    print(f"read_word_correct = {0 if wrong else 1}")
    print(f"read_correct = {0 if classic else 1}")
    print(f"read_margin_zero_mv = {zero[0]:g}")
    print(f"read_margin_one_mv = {one[0]:g}")
    print(f"read_run_s = {seconds:g}")
    print(f"read_run_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------
# test_read.py   read bench judge against its words
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import read  # noqa: E402
import read_deck  # noqa: E402

GOOD   = (Path(__file__).parent / "cases" / "read_good.txt").read_text()
SUPPLY = 1.8
STEP   = 0.001
PLAN   = read.plan()


# ------------------------------------------------------------------
# log edits
# ------------------------------------------------------------------

def line_of(name):
    return re.compile(rf"^{re.escape(name)}\s*=.*$", re.M)


def edited(name, value, text=GOOD):
    """The log with the line of name holding value."""
    changed, count = line_of(name).subn(f"{name} = {value}", text)
    assert count == 1, name
    return changed


def dropped(name, text=GOOD):
    changed, count = line_of(name).subn("", text)
    assert count == 1, name
    return changed


def repeated(name, text=GOOD):
    found = line_of(name).search(text)
    assert found, name
    return text + found.group(0) + "\n"


def first(case=None, data=None):
    """Name of the first sample of a case or of a data value."""
    return next(name for name, expected, found in PLAN
                if (case is None or found == case) and (data is None or expected == data))


def wrong_of(text):
    samples, *_ = read.judge(text)
    return [sample for sample in samples if sample[2] != sample[3]]


# ------------------------------------------------------------------
# plan of the samples
# ------------------------------------------------------------------

def test_plan_judges_every_column_at_every_edge_of_every_read():
    names = [name for name, _, _ in PLAN]
    assert len(names) == len(set(names))
    expected = sum(len(read_deck.sampled(index)) for index, _ in read_deck.reads()) * read_deck.COLUMNS
    assert len(names) == expected


def test_every_judged_q_is_echoed_once_by_the_deck():
    deck = (ROOT / "benches" / "read.sp").read_text()
    for name, _, _ in PLAN:
        assert len(re.findall(rf'^echo "{name} = \$&{name[:-2]}"$', deck, re.M)) == 1, name


def test_cases_follow_the_data_and_the_other_rows():
    for index, word in read_deck.reads():
        others = read_deck.held(index)[1]
        for column in range(read_deck.COLUMNS):
            case = read.CASES[read_deck.bit(word, column), read_deck.bit(others, column)]
            for cycle in read_deck.sampled(index):
                assert (f"q_{index}_{column}_{cycle}_v", read_deck.bit(word, column), case) in PLAN


def test_plan_holds_every_case():
    assert {case for _, _, case in PLAN} == set(read.CASES.values())


# ------------------------------------------------------------------
# judged reads
# ------------------------------------------------------------------

def test_good_log_has_no_error():
    samples, zero, one, (seconds, points) = read.judge(GOOD)
    assert len(samples) == len(PLAN)
    assert not [sample for sample in samples if sample[2] != sample[3]]
    assert zero[0] > 0 and one[0] > zero[0]
    assert seconds > 0 and points > 0


@pytest.mark.parametrize("data", [0, 1])
def test_one_wrong_q_is_one_error(data):
    name = first(data=data)
    wrong = wrong_of(edited(name, f"{(1 - data) * SUPPLY:.4f}"))
    assert [sample[0] for sample in wrong] == [name]


@pytest.fixture
def printed(tmp_path, monkeypatch, capsys):
    """The lines that read.py prints for a run's log."""

    def run(text):
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        (folder / "run.log").write_text(text)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        assert read.main() == 0
        return capsys.readouterr().out.splitlines()

    return run


def test_a_wrong_read_of_a_new_case_leaves_the_classic_cases_right(printed):
    lines = printed(edited(first(case="d"), f"{SUPPLY:.4f}"))
    assert {"read_word_correct = 0", "read_correct = 1", "read_errors = 1"} <= set(lines)


def test_a_wrong_read_of_a_classic_case_fails_both_rows(printed):
    lines = printed(edited(first(case="b"), f"{SUPPLY:.4f}"))
    assert {"read_word_correct = 0", "read_correct = 0"} <= set(lines)


def test_good_log_prints_every_figure(printed):
    names = [line.split(" = ")[0] for line in printed(GOOD) if not line.startswith("#")]
    assert names == ["read_samples", "read_errors", "read_word_correct", "read_correct", "read_margin_zero_mv",
                     "read_margin_one_mv", "read_run_s", "read_run_points"]


@pytest.mark.parametrize("fraction", [0.21, 0.5, 0.79])
def test_q_between_the_thresholds_is_undecided(fraction):
    name = first(data=1)
    wrong = wrong_of(edited(name, f"{fraction * SUPPLY:.4f}"))
    assert [(sample[0], sample[2]) for sample in wrong] == [(name, None)]


THRESHOLDS = [
    # data  level                 step   read  errors
    (1,     read.HIGH * SUPPLY,   STEP,  1,    0),
    (1,     read.HIGH * SUPPLY,  -STEP,  None, 1),
    (0,     read.LOW * SUPPLY,   -STEP,  0,    0),
    (0,     read.LOW * SUPPLY,    STEP,  None, 1),
]


@pytest.mark.parametrize("data, level, step, got, count", THRESHOLDS)
def test_levels_just_past_each_threshold(data, level, step, got, count):
    name = first(data=data)
    samples, *_ = read.judge(edited(name, f"{level + step:.4f}"))
    assert len([sample for sample in samples if sample[2] != sample[3]]) == count
    assert {sample[0]: sample[2] for sample in samples}[name] == got


# ------------------------------------------------------------------
# least margins
# ------------------------------------------------------------------

def margin_names(data):
    return [f"margin_{index}_{column}_mv" for index, word in read_deck.reads()
            for column in range(read_deck.COLUMNS) if read_deck.bit(word, column) == data]


@pytest.mark.parametrize("data", [0, 1])
@pytest.mark.parametrize("order", ["first_less", "last_less"])
def test_least_margin_is_the_least_of_its_data(data, order):
    names = margin_names(data)
    one, two = names[0], names[-1]
    low, high = (-3.5, -2.5) if order == "first_less" else (-2.5, -3.5)
    text = edited(two, high, edited(one, low))
    margin, index, column = read.least(text, data)
    assert margin == -3.5
    expected = one if order == "first_less" else two
    assert expected == f"margin_{index}_{column}_mv"


def test_least_margin_of_a_zero_ignores_the_ones():
    text = edited(margin_names(1)[0], -500.0)
    assert read.least(text, 0)[0] > 0
    assert read.least(text, 1)[0] == -500.0


@pytest.mark.parametrize("change", [dropped, repeated, lambda name: edited(name, "nan"),
                                    lambda name: edited(name, "garbled")],
                         ids=["missing", "repeated", "not_finite", "garbled"])
def test_a_bad_margin_line_fails(change):
    with pytest.raises(ValueError, match=margin_names(0)[3]):
        read.judge(change(margin_names(0)[3]))


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

@pytest.mark.parametrize("change", [dropped, repeated, lambda name: edited(name, "x")],
                         ids=["missing", "repeated", "garbled"])
def test_a_bad_q_line_fails(change):
    name = first(case="c")
    with pytest.raises(ValueError, match=name):
        read.judge(change(name))


@pytest.mark.parametrize("supply", ["0", "-1.8"])
def test_no_supply_fails(supply):
    with pytest.raises(ValueError, match="supply"):
        read.judge(edited("supply_v", supply))


@pytest.mark.parametrize("line", ["Transient analysis time", "Accepted timepoints"])
def test_missing_usage_fails(line):
    with pytest.raises(ValueError, match=line):
        read.judge(dropped(line))


@pytest.mark.parametrize("line, value", [("Transient analysis time", "fast"), ("Accepted timepoints", "0"),
                                         ("Transient analysis time", "0")])
def test_garbled_usage_fails(line, value):
    with pytest.raises(ValueError):
        read.judge(edited(line, value))


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert read.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read.main() == 1

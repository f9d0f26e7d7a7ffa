# ------------------------------------------------------------------
# test_read.py   read bench judge against its data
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
CASES  = {case: data for kind, case, data in read_deck.CYCLES if kind == "read"}


# ------------------------------------------------------------------
# log edits
# ------------------------------------------------------------------

def line_of(name):
    return re.compile(rf"^{name} = .*$", re.M)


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


# ------------------------------------------------------------------
# judged reads
# ------------------------------------------------------------------

def test_good_log_has_no_error():
    errors, reads = read.judge(GOOD)
    assert errors == 0
    assert [(name, got, expected) for name, _, got, expected in reads] == [
        ("q_shallow_a_v", 1, 1), ("q_shallow_b_v", 0, 0), ("q_shallow_c_v", 1, 1),
        ("q_deep_a_v", 1, 1), ("q_deep_b_v", 0, 0), ("q_deep_c_v", 1, 1)]
    assert [volts for _, volts, _, _ in reads] == [1.7962, 0.0031, 1.7958, 1.7955, 0.0036, 1.7951]


def test_every_measured_column_reads_every_case():
    assert set(read.EXPECTED) == {f"q_{where}_{case}_v" for where in read_deck.MEASURED for case in CASES}
    for where in read_deck.MEASURED:
        for case, data in CASES.items():
            assert read.EXPECTED[f"q_{where}_{case}_v"] == data, (where, case)


def test_every_judged_figure_is_echoed_once_by_the_deck():
    deck = (ROOT / "benches" / "read.sp").read_text()
    for name in read.EXPECTED:
        assert len(re.findall(rf'^echo "{name} = \$&{name[:-2]}"$', deck, re.M)) == 1, name


@pytest.mark.parametrize("name, value", [
    ("q_shallow_a_v", 0.01), ("q_shallow_b_v", 1.79), ("q_shallow_c_v", 0.0),
    ("q_deep_a_v",    0.01), ("q_deep_b_v",    1.79), ("q_deep_c_v",    0.0),
])
def test_one_wrong_q_is_one_error(name, value):
    errors, reads = read.judge(edited(name, value))
    assert errors == 1
    wrong, = [read_q for read_q in reads if read_q[2] != read_q[3]]
    assert wrong[0] == name


@pytest.mark.parametrize("case, value", [("a", 0.01), ("b", 1.79), ("c", 0.0)])
def test_one_case_wrong_in_both_columns_is_two_errors(case, value):
    errors, reads = read.judge(edited(f"q_deep_{case}_v", value, edited(f"q_shallow_{case}_v", value)))
    assert errors == 2
    assert sorted(name for name, _, got, expected in reads if got != expected) == [
        f"q_deep_{case}_v", f"q_shallow_{case}_v"]


@pytest.mark.parametrize("fraction", [0.21, 0.5, 0.79])
@pytest.mark.parametrize("name", list(read.EXPECTED))
def test_q_between_the_thresholds_is_undecided(name, fraction):
    errors, reads = read.judge(edited(name, f"{fraction * SUPPLY:.4f}"))
    assert errors == 1
    assert dict((case, got) for case, _, got, _ in reads)[name] is None


THRESHOLDS = [
    # case            level                  step   read  errors
    ("q_shallow_a_v", read.HIGH * SUPPLY,    STEP,  1,    0),
    ("q_shallow_a_v", read.HIGH * SUPPLY,   -STEP,  None, 1),
    ("q_shallow_b_v", read.LOW * SUPPLY,    -STEP,  0,    0),
    ("q_shallow_b_v", read.LOW * SUPPLY,     STEP,  None, 1),
    ("q_deep_c_v",    read.HIGH * SUPPLY,    STEP,  1,    0),
    ("q_deep_c_v",    read.HIGH * SUPPLY,   -STEP,  None, 1),
    ("q_deep_b_v",    read.LOW * SUPPLY,    -STEP,  0,    0),
    ("q_deep_b_v",    read.LOW * SUPPLY,     STEP,  None, 1),
]


@pytest.mark.parametrize("name, level, step, got, count", THRESHOLDS)
def test_levels_just_past_each_threshold(name, level, step, got, count):
    errors, reads = read.judge(edited(name, f"{level + step:.4f}"))
    assert errors == count
    assert dict((case, value) for case, _, value, _ in reads)[name] == got


@pytest.mark.parametrize("level, step, got", [
    (read.HIGH, STEP, 1), (read.HIGH, -STEP, None), (read.LOW, STEP, None), (read.LOW, -STEP, 0)])
def test_level_of_one_value(level, step, got):
    assert read.level(level * SUPPLY + step, SUPPLY) == got


# ------------------------------------------------------------------
# unreadable logs
# ------------------------------------------------------------------

# the log of the bench before it measured two columns
ONE_COLUMN = "q_a_v = 1.7962\nq_b_v = 0.0031\nq_c_v = 1.7958\nsupply_v = 1.8\n"

UNREADABLE = [
    ("missing_q",         dropped("q_shallow_b_v")),
    ("missing_deep_q",    dropped("q_deep_c_v")),
    ("one_column_log",    ONE_COLUMN),
    ("repeated_q",        repeated("q_shallow_c_v")),
    ("repeated_same",     GOOD + "q_deep_a_v = 1.7955\n"),
    ("garbled_q",         edited("q_shallow_a_v", "1.79V")),
    ("two_points",        edited("q_deep_a_v", "1.7.9")),
    ("empty_q",           edited("q_shallow_b_v", "")),
    ("words_q",           edited("q_deep_c_v", "high")),
    ("nan_q",             edited("q_shallow_a_v", "nan")),
    ("nan_upper_q",       edited("q_deep_b_v", "NaN")),
    ("infinite_q",        edited("q_shallow_c_v", "inf")),
    ("missing_supply",    dropped("supply_v")),
    ("zero_supply",       edited("supply_v", "0")),
    ("negative_supply",   edited("supply_v", "-1.8")),
    ("nan_supply",        edited("supply_v", "nan")),
    ("empty_log",         ""),
]


@pytest.mark.parametrize("text", [text for _, text in UNREADABLE], ids=[name for name, _ in UNREADABLE])
def test_unreadable_log_is_refused(text):
    with pytest.raises(ValueError):
        read.judge(text)


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def test_no_folder_is_a_usage_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert read.main() == 2
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "run.log" in err


def test_garbled_log_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(edited("q_deep_a_v", "nan"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("read.py: q_deep_a_v")


def test_good_log_reads_correct(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(GOOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read.main() == 0
    out, err = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert figures == {"read_errors": "0", "read_correct": "1"}
    assert err == ""


def test_wrong_read_is_counted(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(edited("q_shallow_b_v", "0.9"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read.main() == 0
    out, _ = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert figures == {"read_errors": "1", "read_correct": "0"}
    assert "# q_shallow_b: Q at 0.900 V reads undecided, expected 0" in out
    assert "# q_deep_b: Q at 0.004 V reads 0, expected 0" in out

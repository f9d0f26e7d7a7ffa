# ------------------------------------------------------------------
# test_write.py   slowest write from the write bench's output
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "write.py"

LOG = ("t_zero_vdd_ns = {}\nstart_zero_vdd = 1.8\ndepth_zero_vdd_v = 0.31\n"
       "t_one_ns = {}\nstart_one = 0.01\nwe_wbl_one_ns = {}\nwbl_lead_one_ns = {}\n"
       "t_zero_kicked_ns = {}\ndepth_zero_kicked_v = 0.30\n"
       "t_zero_aged_ns = {}\n"
       "we_wbl_one_all_ns = {}\nwbl_lead_one_all_ns = {}\n"
       "{}supply_v = 1.8\n")
ROW_CELLS = 15


def log(vdd, kicked, aged, one, row=None, enables=(1.2, 1.1), leads=(2.2, 2.3)):
    row = [0.4] * ROW_CELLS if row is None else row
    cells = "".join(f"t_one_all_c{column}_ns = {time}\n" for column, time in enumerate(row))
    return LOG.format(vdd, one, enables[0], leads[0], kicked, aged, enables[1], leads[1], cells)


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})


def printed(result):
    """{name: value} of the lines the script prints."""
    found = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        found[name] = float(value)
    return found


# ------------------------------------------------------------------
# slowest write
# ------------------------------------------------------------------

ORDERS = [
    # zero_vdd  zero_kicked  zero_aged  one       settle  zero   start
    ((2.3,      1.6,         1.8,       1.7),     2.3,    2.3,   0),
    ((1.6,      2.3,         1.8,       1.7),     2.3,    2.3,   1),
    ((1.6,      1.8,         2.3,       1.7),     2.3,    2.3,   2),
    ((1.6,      1.8,         1.7,       2.3),     2.3,    1.8,   1),
    ((2.001,    1.9,         1.8,       2.0),     2.001,  2.001, 0),
    ((2.0,      1.9,         1.8,       2.001),   2.001,  2.0,   0),
    ((1.9,      2.0,         2.001,     1.8),     2.001,  2.001, 2),
    ((1.9,      2.001,       2.0,       1.8),     2.001,  2.001, 1),
]


@pytest.mark.parametrize("times, settle, zero, start", ORDERS)
def test_slowest_write_in_every_order(tmp_path, times, settle, zero, start):
    result = run(tmp_path, log(*times))
    assert result.returncode == 0, result.stderr
    found = printed(result)
    assert (found["write_settle_ns"], found["write_zero_worst_ns"], found["write_zero_worst_start"]) == \
        (pytest.approx(settle), pytest.approx(zero), start)


def test_slow_one_sets_the_settle_but_not_the_zero(tmp_path):
    result = run(tmp_path, log(1.2, 1.4, 1.3, 3.5))
    assert result.returncode == 0, result.stderr
    assert "write_settle_ns = 3.5" in result.stdout.splitlines()
    assert "write_zero_worst_ns = 1.4" in result.stdout.splitlines()
    assert "write_zero_worst_start = 1" in result.stdout.splitlines()


@pytest.mark.parametrize("first, second, column, slowest", [
    ((3, 0.9),  (11, 0.8), 3,  0.9),
    ((3, 0.8),  (11, 0.9), 11, 0.9),
    ((0, 0.41), (14, 0.4), 0,  0.41),
])
def test_slowest_cell_of_the_row(tmp_path, first, second, column, slowest):
    row = [0.4] * ROW_CELLS
    for index, time in (first, second):
        row[index] = time
    result = run(tmp_path, log(1.2, 1.4, 1.3, 0.2, row=row))
    assert result.returncode == 0, result.stderr
    found = printed(result)
    assert (found["row_slowest_ns"], found["row_slowest_column"]) == (pytest.approx(slowest), column)


def test_slow_cell_of_the_row_sets_the_settle(tmp_path):
    row = [0.4] * ROW_CELLS
    row[7] = 2.4
    result = run(tmp_path, log(1.2, 1.4, 1.3, 0.2, row=row))
    assert result.returncode == 0, result.stderr
    assert printed(result)["write_settle_ns"] == pytest.approx(2.4)


@pytest.mark.parametrize("enables, leads, enable, lead", [
    ((1.2, 1.1), (2.2, 2.3), 1.2, 2.2),
    ((1.1, 1.2), (2.3, 2.2), 1.2, 2.2),
    ((1.1, 1.2), (2.2, -0.3), 1.2, -0.3),
])
def test_slowest_bit_line_and_least_lead(tmp_path, enables, leads, enable, lead):
    result = run(tmp_path, log(1.2, 1.4, 1.3, 0.2, enables=enables, leads=leads))
    assert result.returncode == 0, result.stderr
    found = printed(result)
    assert (found["we_wbl_ns"], found["wbl_lead_ns"]) == (pytest.approx(enable), pytest.approx(lead))


def test_picosecond_apart_is_printed_apart(tmp_path):
    result = run(tmp_path, log(12.345, 12.344, 1.0, 1.0))
    assert result.returncode == 0, result.stderr
    assert "write_settle_ns = 12.345" in result.stdout.splitlines()


# ------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    log(1.6, 1.8, 1.7, 2.3).replace("t_one_ns = 2.3\n", ""),
    log(1.6, 1.8, 1.7, 2.3).replace("t_one_all_c14_ns = 0.4\n", ""),
    log(1.6, 1.8, 1.7, 2.3).replace("wbl_lead_one_all_ns = 2.3\n", ""),
    log(1.6, 1.8, 1.7, 2.3, enables=(1.2, "x")),
    log(1.6, 1.8, 1.7, 2.3, row=[0.4] * 14 + [-0.1]),
    log(1.6, 1.8, 1.7, 2.3).replace("t_zero_aged_ns = 1.7\n", ""),
    log(1.6, 1.8, 1.7, 2.3) + "t_zero_kicked_ns = 1.9\n",
    log(1.6, 1.8, 1.7, 2.3) + "t_one_ns = 2.3\n",
    log(1.6, "", 1.7, 2.3),
    log(1.6, 1.8, 1.7, ""),
    log(1.6, 1.8, "1.7ns", 2.3),
    log(1.6, 1.8, 1.7, "failed"),
    log("nan", 1.8, 1.7, 2.3),
    log(1.6, 1.8, 1.7, "inf"),
    log(1.6, 1.8, 1.7, 0),
    log(1.6, -0.2, 1.7, 2.3),
    log(1.6, 1.8, 1.7, -2.3),
    "",
], ids=["one_missing", "row_cell_missing", "lead_missing", "enable_garbled", "row_cell_negative", "aged_missing", "kicked_twice", "one_twice", "kicked_empty", "one_empty", "with_unit",
        "word", "nan", "infinite", "one_zero", "kicked_negative", "one_negative", "empty_log"])
def test_missing_or_garbled_output_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert not result.stdout


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode != 0


def test_missing_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"PATH": ""})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

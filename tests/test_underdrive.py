# ------------------------------------------------------------------
# test_underdrive.py   spread of the WWL underdrive over row widths
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "underdrive.py"

# the one pattern held at a spread of 4 % while the other is varied
STEADY = (0.25, 0.26, 0.25)


def log(zero, one=STEADY):
    """A run's output with depths (3, 9, 17 cells) of each pattern."""
    lines = []
    for pattern, depths in (("zero", zero), ("one", one)):
        for width, depth in zip((3, 9, 17), depths):
            lines.append(f"depth_{pattern}_{width}_v = {depth}")
        lines.append(f"edge_{pattern}_ns = 1.2")
    return "\n".join(lines) + "\nsupply_v = 1.8\n"


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})


def printed(result):
    """{name: value} of the lines the script prints."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        found[name] = float(value)
    assert set(found) == {"underdrive_spread_zero_pct", "underdrive_spread_one_pct"}
    return found


# ------------------------------------------------------------------
# spread
# ------------------------------------------------------------------

def test_spread_by_hand(tmp_path):
    # 0.30 / 0.32 departs 6.25 %, 0.33 / 0.32 departs 3.125 %
    found = printed(run(tmp_path, log((0.30, 0.33, 0.32))))
    assert found["underdrive_spread_zero_pct"] == pytest.approx(6.25)
    assert found["underdrive_spread_one_pct"] == pytest.approx(4.0)


def test_patterns_are_kept_apart(tmp_path):
    found = printed(run(tmp_path, log((0.40, 0.40, 0.40), (0.50, 0.45, 0.40))))
    assert found["underdrive_spread_zero_pct"] == pytest.approx(0.0)
    assert found["underdrive_spread_one_pct"] == pytest.approx(25.0)


DEPARTURES = [
    # 3 cells  9 cells  17 cells   spread (%)
    ((0.44,    0.42,    0.40),     10.0),
    ((0.42,    0.44,    0.40),     10.0),
    ((0.34,    0.38,    0.40),     15.0),
    ((0.38,    0.34,    0.40),     15.0),
    ((0.46,    0.37,    0.40),     15.0),
    ((0.37,    0.46,    0.40),     15.0),
    ((0.32,    0.43,    0.40),     20.0),
    ((0.43,    0.32,    0.40),     20.0),
]


@pytest.mark.parametrize("depths, spread", DEPARTURES)
def test_largest_departure_in_every_order(tmp_path, depths, spread):
    found = printed(run(tmp_path, log(depths)))
    assert found["underdrive_spread_zero_pct"] == pytest.approx(spread)
    found = printed(run(tmp_path, log(STEADY, depths)))
    assert found["underdrive_spread_one_pct"] == pytest.approx(spread)


@pytest.mark.parametrize("depth, spread", [(0.4404, 10.1), (0.4396, 9.9), (0.3596, 10.1), (0.3604, 9.9)])
def test_just_past_and_just_under_ten(tmp_path, depth, spread):
    found = printed(run(tmp_path, log((depth, 0.40, 0.40))))
    assert found["underdrive_spread_zero_pct"] == pytest.approx(spread)
    assert (found["underdrive_spread_zero_pct"] > 10) == (spread > 10)


# ------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    log((0.30, 0.33, 0.32)).replace("depth_zero_9_v = 0.33\n", ""),
    log((0.30, 0.33, 0.32)).replace("depth_one_17_v = 0.25\n", ""),
    log((0.30, 0.33, 0.32)) + "depth_zero_3_v = 0.30\n",
    log((0.30, "", 0.32)),
    log((0.30, 0.33, "0.32V")),
    log((0.30, 0.33, 0.32), ("nan", 0.26, 0.25)),
    log((0.30, 0.33, 0.32), (0.25, 0.26, "failed")),
    log((0.30, 0.33, 0)),
    log((0.30, 0.33, 0.32), (0.25, 0, 0.25)),
    log((-0.30, 0.33, 0.32)),
    log((0.30, 0.33, 0.32), (0.25, 0.26, -0.25)),
    "",
], ids=["zero_9_missing", "one_17_missing", "zero_3_twice", "empty", "with_unit", "nan", "word", "central_zero",
        "one_9_zero", "zero_3_negative", "central_negative", "empty_log"])
def test_missing_or_garbled_depth_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert not result.stdout


def test_missing_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"PATH": ""})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

# ------------------------------------------------------------------
# test_underdrive.py   spread of the WWL underdrive over widths and tiers
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "underdrive.py"

WIDTHS   = (5, 11, 19)
TIERS    = ("outer", "inner")
PATTERNS = ("zero", "one", "kicked")

# depths of the patterns held still while one is varied
STEADY = {(width, tier): 0.25 for width in WIDTHS for tier in TIERS}


def log(varied=None, pattern="zero", ends=None):
    """A run's output: every depth 0.25 V and every end 0.2 V, but for the varied pattern and the ends given."""
    lines = []
    for name in PATTERNS:
        depths = dict(STEADY)
        if name == pattern and varied:
            depths.update(varied)
        for (width, tier), depth in depths.items():
            lines.append(f"depth_{name}_{width}_{tier}_v = {depth}")
            end = (ends or {}).get((name, width, tier), 0.2)
            lines.append(f"end_{name}_{width}_{tier}_v = {end}")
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
    assert set(found) == {f"underdrive_spread_{name}_pct" for name in PATTERNS} | {"underdrive_end_pct"}
    return found


# ------------------------------------------------------------------
# spread
# ------------------------------------------------------------------

def test_spread_by_hand(tmp_path):
    # 0.25 / 0.32 departs 21.875 %, then 0.30 / 0.32 departs 6.25 % and 0.33 / 0.32 3.125 %
    found = printed(run(tmp_path, log({(5, "outer"): 0.30, (11, "inner"): 0.33, (19, "inner"): 0.32})))
    assert found["underdrive_spread_zero_pct"] == pytest.approx(21.875, rel=1e-3)
    found = printed(run(tmp_path, log({(5, "outer"): 0.30, (11, "inner"): 0.33, (19, "inner"): 0.32,
                                       (5, "inner"): 0.32, (11, "outer"): 0.32, (19, "outer"): 0.32})))
    assert found["underdrive_spread_zero_pct"] == pytest.approx(6.25)


def test_patterns_are_kept_apart(tmp_path):
    found = printed(run(tmp_path, log({(19, "outer"): 0.30}, "kicked")))
    assert found["underdrive_spread_zero_pct"] == pytest.approx(0.0)
    assert found["underdrive_spread_one_pct"] == pytest.approx(0.0)
    assert found["underdrive_spread_kicked_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("first, second, spread", [
    ((5, "outer"), (11, "inner"), 20.0),
    ((11, "inner"), (5, "outer"), 20.0),
    ((19, "outer"), (5, "inner"), 20.0),
    ((5, "inner"), (19, "outer"), 20.0),
])
def test_largest_departure_in_both_orders(tmp_path, first, second, spread):
    found = printed(run(tmp_path, log({first: 0.30, second: 0.22}, "one")))
    assert found["underdrive_spread_one_pct"] == pytest.approx(spread)


@pytest.mark.parametrize("depth, spread", [(0.27525, 10.1), (0.27475, 9.9), (0.22475, 10.1), (0.22525, 9.9)])
def test_just_past_and_just_under_ten(tmp_path, depth, spread):
    found = printed(run(tmp_path, log({(11, "outer"): depth}, "one")))
    assert found["underdrive_spread_one_pct"] == pytest.approx(spread)
    assert (found["underdrive_spread_one_pct"] > 10) == (spread > 10)


# ------------------------------------------------------------------
# depth at the end of the pulse
# ------------------------------------------------------------------

def test_end_by_hand(tmp_path):
    found = printed(run(tmp_path, log(ends={("one", 11, "outer"): 0.1})))
    assert found["underdrive_end_pct"] == pytest.approx(40.0)


@pytest.mark.parametrize("first, second", [(("zero", 5, "inner"), ("kicked", 19, "outer")),
                                           (("kicked", 19, "outer"), ("zero", 5, "inner"))])
def test_least_end_in_both_orders(tmp_path, first, second):
    found = printed(run(tmp_path, log(ends={first: 0.13, second: 0.12})))
    assert found["underdrive_end_pct"] == pytest.approx(48.0)


@pytest.mark.parametrize("end, kept", [(0.12525, 50.1), (0.12475, 49.9)])
def test_end_just_past_and_just_under_half(tmp_path, end, kept):
    found = printed(run(tmp_path, log(ends={("one", 19, "inner"): end})))
    assert found["underdrive_end_pct"] == pytest.approx(kept)


def test_end_above_ground_is_a_figure(tmp_path):
    found = printed(run(tmp_path, log(ends={("zero", 5, "outer"): -0.05})))
    assert found["underdrive_end_pct"] == pytest.approx(-20.0)


# ------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------

GOOD = log()


@pytest.mark.parametrize("text", [
    GOOD.replace("depth_zero_11_outer_v = 0.25\n", ""),
    GOOD.replace("end_kicked_19_inner_v = 0.2\n", ""),
    GOOD + "depth_one_5_inner_v = 0.25\n",
    GOOD.replace("depth_one_11_inner_v = 0.25", "depth_one_11_inner_v = "),
    GOOD.replace("depth_one_11_inner_v = 0.25", "depth_one_11_inner_v = 0.25V"),
    GOOD.replace("end_zero_5_outer_v = 0.2", "end_zero_5_outer_v = nan"),
    GOOD.replace("depth_kicked_5_inner_v = 0.25", "depth_kicked_5_inner_v = failed"),
    GOOD.replace("depth_one_19_inner_v = 0.25", "depth_one_19_inner_v = 0"),
    GOOD.replace("depth_zero_5_outer_v = 0.25", "depth_zero_5_outer_v = -0.25"),
    "",
], ids=["depth_missing", "end_missing", "twice", "empty", "with_unit", "nan", "word", "central_zero", "negative",
        "empty_log"])
def test_missing_or_garbled_depth_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert not result.stdout


def test_missing_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"PATH": ""})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

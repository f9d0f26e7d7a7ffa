# ------------------------------------------------------------------
# test_worst.py   slowest write of a 0 from the bench's output
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import worst  # noqa: E402

LOG = "t_zero_kicked_ns = {}\nt_zero_vdd_ns = {}\nv_aged_v = 1.8\nt_zero_aged_ns = {}\n"


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "worst.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})


@pytest.mark.parametrize("values, slowest", [((1.6, 2.3, 2.2), 2.3), ((2.3, 1.6, 2.2), 2.3), ((1.6, 2.2, 2.3), 2.3),
                                             ((2.0, 2.001, 1.9), 2.001), ((2.001, 2.0, 1.9), 2.001)])
def test_slowest_start_in_every_order(tmp_path, values, slowest):
    result = run(tmp_path, LOG.format(*values))
    assert result.returncode == 0, result.stderr
    assert f"t_zero_worst_ns = {slowest:g}" in result.stdout


def test_slowest_start_is_named():
    assert worst.worst({"t_zero_kicked_ns": 1.6, "t_zero_vdd_ns": 2.3, "t_zero_aged_ns": 2.2}) == ("t_zero_vdd_ns", 2.3)


@pytest.mark.parametrize("text", [
    "t_zero_kicked_ns = 1.6\nt_zero_vdd_ns = 2.3\n",
    LOG.format(1.6, "", 2.2),
    LOG.format(1.6, "nan", 2.2),
    LOG.format(1.6, "2.3ns", 2.2),
    LOG.format(1.6, -0.1, 2.2),
    LOG.format(1.6, 2.3, 2.2) + "t_zero_vdd_ns = 2.4\n",
    "",
])
def test_missing_or_garbled_output_fails(tmp_path, text):
    assert run(tmp_path, text).returncode != 0


def test_missing_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "worst.py")], capture_output=True, text=True,
                            env={"PATH": ""})
    assert result.returncode != 0

# ------------------------------------------------------------------
# test_devices_repeat.py   repeated subcircuits and linearized raw files
# ------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "repeat"
sys.path.insert(0, str(ROOT / "benches"))

import devices  # noqa: E402

TIME  = [0.0, 1e-9, 2e-9]
DRAIN = [0.0, 1.0, 0.5]
GATE  = [0.0, 1.8, 0.9]


# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

def write_raw(path, vectors, plot="Transient Analysis"):
    """A binary ngspice raw file of {name: values}, the time vector first."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    header = ["Title: devices repeat test", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def folder_of(tmp_path, second, plot="Transient Analysis"):
    """A run folder of the repeat deck, leaf.spice first and second after it."""
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "leaf.spice", tmp_path / "first.spice")
    shutil.copy(CASES / second, tmp_path / "second.spice")
    write_raw(tmp_path / "devices.raw", {"time": TIME, "v(a)": DRAIN, "v(b)": GATE}, plot)
    return tmp_path


def check(folder, capsys):
    """(exit status, figures, error output) of the script run on folder."""
    status = devices.main(["sky130", str(folder)])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (-?\d+\.\d+)$", out, re.M)}
    return status, figures, err


def table_rows(folder):
    return [line.split()[0] for line in (folder / "devices.txt").read_text().splitlines()[2:]]


# ------------------------------------------------------------------
# one subcircuit defined twice
# ------------------------------------------------------------------

@pytest.mark.parametrize("second", ["leaf.spice", "leaf_spelled.spice"])
def test_same_definition_twice_is_accepted(tmp_path, capsys, second):
    folder = folder_of(tmp_path, second)
    status, figures, err = check(folder, capsys)
    assert status == 0, err
    assert figures["nmos_gate_source_v"] == pytest.approx(1.8, abs=1e-4)
    assert figures["nmos_drain_source_v"] == pytest.approx(1.0, abs=1e-4)
    assert table_rows(folder) == ["x1.xm"]


@pytest.mark.parametrize("second", ["leaf_ports.spice", "leaf_length.spice", "leaf_extra.spice"])
def test_different_definitions_are_refused(tmp_path, capsys, second):
    status, figures, err = check(folder_of(tmp_path, second), capsys)
    assert status == 1
    assert not figures
    assert "leaf" in err and "differently" in err
    assert "second.spice" in err


def test_different_default_parameters_are_refused(tmp_path, capsys):
    status, figures, err = check(folder_of(tmp_path, "leaf_width.spice"), capsys)
    assert status == 1
    assert "differently" in err


# ------------------------------------------------------------------
# plot names
# ------------------------------------------------------------------

@pytest.mark.parametrize("plot", ["Transient Analysis", "Transient Analysis (linearized)"])
def test_transient_plot_is_accepted(tmp_path, capsys, plot):
    status, figures, err = check(folder_of(tmp_path, "leaf.spice", plot), capsys)
    assert status == 0, err
    assert figures["nmos_gate_source_v"] == pytest.approx(1.8, abs=1e-4)


@pytest.mark.parametrize("plot", ["Transient Analysis (resampled)", "Linearized", "AC Analysis"])
def test_other_plot_is_refused(tmp_path, capsys, plot):
    status, figures, err = check(folder_of(tmp_path, "leaf.spice", plot), capsys)
    assert status == 1
    assert not figures
    assert "not a transient analysis" in err


STAND_IN = """* level-1 stand-in for the kit's NMOS, resampled before writing
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m0 d g s b level1 w=1u l=1u
.ends
.model level1 nmos level=1 vto=0.5 kp=100u
xdut drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vgate  gate   0  pwl(0 0 1n 1.5 2n 0.5)
vdrain drain  0  pwl(0 0 1n 0.8 2n 1.3)
.control
tran 10p 3n
linearize
write devices.raw
.endc
.end
"""


def test_linearized_raw_file_of_ngspice(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(STAND_IN)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert b"Plotname: Transient Analysis (linearized)\n" in (tmp_path / "devices.raw").read_bytes()

    status, figures, err = check(tmp_path, capsys)
    assert status == 0, err
    assert figures["nmos_gate_source_v"] == pytest.approx(1.5, abs=1e-4)
    assert figures["nmos_drain_source_v"] == pytest.approx(1.3, abs=1e-4)

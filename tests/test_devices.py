# ------------------------------------------------------------------
# test_devices.py   device voltage check on small decks and raw files
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from geomat import kits

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import devices  # noqa: E402

SKY130 = kits.load("sky130")
SG13G2 = kits.load("sg13g2")

TIME  = [0.0, 1e-9, 2e-9]
SHAPE = np.array([0.0, 1.0, 0.5])
STEP  = 0.001
LEAN  = 0.05
NODES = ("d", "g", "s", "b")


# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

def write_raw(path, vectors, plot="Transient Analysis", flags="real"):
    """A binary ngspice raw file of {name: values}, the time vector first."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name]) for name in names])
    data = data.astype("<c16" if flags == "complex" else "<f8")
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in names[1:]]
    header = ["Title: devices test", f"Plotname: {plot}", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def write_deck(folder, lines, cells=None):
    (folder / "run.sp").write_text("* devices test\n" + "\n".join(lines) + "\n.end\n")
    if cells is not None:
        (folder / "cells.spice").write_text("\n".join(cells) + "\n")


def nodes(prefix, drain, gate, source, body):
    """Vectors of one device's nets, each held at its value times SHAPE."""
    values = dict(zip(NODES, (drain, gate, source, body)))
    return {f"v({prefix}{node})": values[node] * SHAPE for node in NODES}


def device_line(name, model, prefix=""):
    return f"{name} {' '.join(prefix + node for node in NODES)} {model} w=0.42 l=0.15"


def check(folder, capsys, kit="sky130"):
    """(exit status, figures, text lines, error output) of the script run on folder."""
    status = devices.main([kit, str(folder)])
    out, err = capsys.readouterr()
    figures, texts = {}, []
    for line in out.splitlines():
        figure = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        if figure:
            figures[figure.group(1)] = float(figure.group(2))
        else:
            assert line.startswith("devices: ") and "=" not in line, line
            texts.append(line)
    return status, figures, texts, err


# ------------------------------------------------------------------
# terminals that bring one quantity to a value
# ------------------------------------------------------------------

def terminals(kind, quantity, value):
    """(drain, gate, source, body) at which quantity reaches value, every other quantity well inside its bound.

    The body leans LEAN into forward bias against the nearer terminal, so that no junction
    reaches the drain-source voltage and ties with it.
    """
    half = value / 2
    if quantity.startswith("junction"):
        raised = (kind == "nmos") == (quantity == "junction_forward")
        return (0.0, 0.0, 0.0, value) if raised else (value, value, value, 0.0)
    drain, gate, source = {
        "gate_source":  (half, value, 0.0),
        "gate_drain":   (0.0, value, half),
        "drain_source": (value, half, 0.0),
    }[quantity]
    body = min(drain, source) + LEAN if kind == "nmos" else max(drain, source) - LEAN
    return drain, gate, source, body


def bound(kit, kind, quantity):
    return kit.devices[kind].range[devices.BOUND_OF[quantity]].value


# ------------------------------------------------------------------
# each bound, just past and just inside
# ------------------------------------------------------------------

@pytest.mark.parametrize("side", [1, -1], ids=["past", "inside"])
@pytest.mark.parametrize("quantity", devices.QUANTITIES)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_each_bound_of_sky130(tmp_path, capsys, kind, quantity, side):
    limit = bound(SKY130, kind, quantity)
    write_deck(tmp_path, [device_line("x1", SKY130.devices[kind].model)])
    write_raw(tmp_path / "devices.raw", {"time": TIME, **nodes("", *terminals(kind, quantity, limit + side * STEP))})

    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 0, err
    excess = figures["device_excess_mv"]
    assert (excess > 0) == (side > 0)
    assert abs(excess - side * STEP * 1000) < 0.01
    assert abs(figures[f"{kind}_{quantity}_v"] - (limit + side * STEP)) < 1e-4
    assert f"x1 {SKY130.devices[kind].model} {quantity} " in texts[0]
    assert texts[0].endswith("at 1.0000 ns (run.sp:2)")


# ------------------------------------------------------------------
# largest excess wins
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_larger_excess_of_two_devices_wins(tmp_path, capsys, order):
    held = {"xa": ("nmos", 0.010), "xb": ("pmos", 0.030)}
    vectors = {"time": TIME}
    for name, (kind, over) in held.items():
        vectors.update(nodes(f"{name}_", *terminals(kind, "gate_source", bound(SKY130, kind, "gate_source") + over)))
    write_deck(tmp_path, [device_line(name, SKY130.devices[held[name][0]].model, f"{name}_") for name in order])
    write_raw(tmp_path / "devices.raw", vectors)

    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 0, err
    assert abs(figures["device_excess_mv"] - 30.0) < 0.01
    assert texts[0].startswith("devices: worst xb sky130_fd_pr__pfet_01v8 gate_source")


@pytest.mark.parametrize("first, second, winner, at", [
    (1.96, 1.98, "drain_source", "2.0000"),
    (1.98, 1.96, "gate_source", "1.0000"),
])
def test_larger_excess_of_two_quantities_wins(tmp_path, capsys, first, second, winner, at):
    early = terminals("nmos", "gate_source", first)
    late = terminals("nmos", "drain_source", second)
    write_deck(tmp_path, [device_line("x1", "sky130_fd_pr__nfet_01v8")])
    write_raw(tmp_path / "devices.raw",
              {"time": TIME, **{f"v({node})": [0.0, one, two] for node, one, two in zip(NODES, early, late)}})

    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 0, err
    assert abs(figures["device_excess_mv"] - 30.0) < 0.01
    assert f" {winner} " in texts[0] and texts[0].endswith(f"at {at} ns (run.sp:2)")


# ------------------------------------------------------------------
# bound the kit does not give
# ------------------------------------------------------------------

def test_missing_bound_is_measured_and_not_judged(tmp_path, capsys):
    write_deck(tmp_path, [device_line("x1", "sg13_lv_nmos")])
    write_raw(tmp_path / "devices.raw", {"time": TIME, **nodes("", 2.5, 1.0, 0.0, 0.0)})

    status, figures, texts, err = check(tmp_path, capsys, "sg13g2")
    assert status == 0, err
    assert abs(figures["nmos_drain_source_v"] - 2.5) < 1e-4
    assert abs(figures["device_excess_mv"] - (1.5 - bound(SG13G2, "nmos", "gate_drain")) * 1000) < 0.01
    assert not any(name.startswith("pmos_") for name in figures)
    missing = SG13G2.devices["nmos"].range["drain_source"].missing
    assert f"devices: nmos drain_source measured, not judged, the kit gives no bound, {missing}" in "\n".join(texts)
    assert sum("not judged" in text for text in texts) == 3


# ------------------------------------------------------------------
# devices with no range
# ------------------------------------------------------------------

@pytest.mark.parametrize("line, named", [
    ("x2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5", "sky130_fd_pr__nfet_g5v0d10v5"),
    ("d2 d b sky130_fd_pr__diode_pw2nd_05v5 area=1", "d2"),
    ("q2 d g s sky130_fd_pr__npn_05v5_w1u00l1u00", "q2"),
    ("j2 d g s jmodel", "j2"),
    ("m2 d g s b nch w=1u l=1u", "nch"),
    ("x2 d g s b nocell", "nocell"),
])
def test_device_with_no_range_fails_and_is_named(tmp_path, capsys, line, named):
    write_deck(tmp_path, [device_line("x1", "sky130_fd_pr__nfet_01v8"), line])
    write_raw(tmp_path / "devices.raw", {"time": TIME, **nodes("", 0.0, 1.0, 0.0, 0.0)})

    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 1
    assert not figures
    assert named in err


# ------------------------------------------------------------------
# unreadable input
# ------------------------------------------------------------------

def good(folder):
    write_deck(folder, [device_line("x1", "sky130_fd_pr__nfet_01v8"), "vd d 0 1.8"])
    return write_raw(folder / "devices.raw", {"time": TIME, **nodes("", 1.8, 1.8, 0.0, 0.0), "i(vd)": [0.0] * 3})


def no_deck(folder):
    good(folder)
    (folder / "run.sp").unlink()


def no_raw(folder):
    good(folder).unlink()


def truncated(folder):
    raw = good(folder)
    raw.write_bytes(raw.read_bytes()[:-8])


def not_a_number(folder):
    good(folder)
    write_raw(folder / "devices.raw", {"time": TIME, **nodes("", 1.8, 1.8, 0.0, 0.0), "i(vd)": [0.0, np.nan, 0.0]})


def complex_plot(folder):
    good(folder)
    vectors = {"frequency": [1e3, 1e6, 1e9], **nodes("", 1.8, 1.8, 0.0, 0.0)}
    write_raw(folder / "devices.raw", {name: np.asarray(values, dtype=complex) for name, values in vectors.items()},
              plot="AC Analysis", flags="complex")


def two_plots(folder):
    raw = good(folder)
    raw.write_bytes(raw.read_bytes() * 2)


def operating_point(folder):
    good(folder)
    write_raw(folder / "devices.raw", {"time": [0.0], **{f"v({node})": [0.0] for node in NODES}},
              plot="Operating Point")


def node_missing(folder):
    good(folder)
    vectors = {"time": TIME, **nodes("", 1.8, 1.8, 0.0, 0.0)}
    del vectors["v(b)"]
    write_raw(folder / "devices.raw", vectors)


def no_device(folder):
    good(folder)
    write_deck(folder, ["vd d 0 1.8", "r1 d g 1k", "c1 g 0 1f"])


def unknown_element(folder):
    good(folder)
    write_deck(folder, [device_line("x1", "sky130_fd_pr__nfet_01v8"), "s1 d s g 0 switch"])


@pytest.mark.parametrize("spoil", [no_deck, no_raw, truncated, not_a_number, complex_plot, two_plots,
                                   operating_point, node_missing, no_device, unknown_element])
def test_unreadable_input_fails_with_no_figure(tmp_path, capsys, spoil):
    spoil(tmp_path)
    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 1
    assert not figures and not texts
    assert err.startswith("devices: ")


def test_good_input_passes(tmp_path, capsys):
    good(tmp_path)
    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 0, err
    assert abs(figures["device_excess_mv"] - (1.8 - 1.95) * 1000) < 0.01


def test_waveforms_are_removed_once_read(tmp_path, capsys):
    good(tmp_path)
    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 0, err
    assert not (tmp_path / "devices.raw").exists()
    assert (tmp_path / "devices.txt").exists()


# ------------------------------------------------------------------
# hierarchy
# ------------------------------------------------------------------

NESTED_DECK = [
    ".lib /nonexistent/models.lib tt",
    ".include /nonexistent/models.spice",
    ".include cells.spice",
    ".global vsub",
    "XB A",
    "+ B BRANCH $ top instance",
    ".control",
    "x9 a b c d sky130_fd_pr__nfet_g5v0d10v5",
    ".endc",
]

NESTED_CELLS = [
    "* cells of the nested case",
    ".SUBCKT LEAF D G S params: w=0.42",
    "XM D G S VSUB sky130_fd_pr__nfet_01v8 w={w} l=0.15",
    ".ENDS LEAF",
    ".subckt branch in out",
    "* the leaf's drain is the branch's output",
    "xl out in mid leaf w = 0.84",
    "c1 mid 0 1f",
    ".ends",
]


def test_nested_subcircuits_map_their_ports(tmp_path, capsys):
    write_deck(tmp_path, NESTED_DECK, NESTED_CELLS)
    decoys = ["v(in)", "v(out)", "v(xb.in)", "v(xb.out)", "v(xb.xl.d)", "v(xb.xl.mid)", "v(xb.xl.vsub)", "v(mid)"]
    write_raw(tmp_path / "devices.raw", {"time": TIME, "v(a)": 1.97 * SHAPE, "v(b)": 0.5 * SHAPE,
                                         "v(xb.mid)": 0.0 * SHAPE, "v(vsub)": 0.0 * SHAPE,
                                         **{name: [9.0] * 3 for name in decoys}})

    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 0, err
    assert abs(figures["device_excess_mv"] - 20.0) < 0.01
    expected = {"gate_source": 1.97, "gate_drain": 1.47, "drain_source": 0.5,
                "junction_forward": 0.0, "junction_reverse": 0.5}
    for quantity, value in expected.items():
        assert abs(figures[f"nmos_{quantity}_v"] - value) < 1e-4, quantity
    assert texts[0].startswith("devices: worst xb.xl.xm sky130_fd_pr__nfet_01v8 gate_source")
    assert "cells.spice:3" in texts[0]

    table = (tmp_path / "devices.txt").read_text()
    assert re.search(r"^xb\.xl\.xm\s+sky130_fd_pr__nfet_01v8\s+nmos\s+1\.9700 / 1\.95\s", table, re.M)


def test_subcircuit_called_with_wrong_node_count_fails(tmp_path, capsys):
    cells = [line.replace("xl out in mid leaf", "xl out in leaf") for line in NESTED_CELLS]
    write_deck(tmp_path, NESTED_DECK, cells)
    write_raw(tmp_path / "devices.raw", {"time": TIME, "v(a)": SHAPE, "v(b)": SHAPE, "v(vsub)": SHAPE})
    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 1 and not figures
    assert "leaf" in err


# ------------------------------------------------------------------
# a raw file written by ngspice
# ------------------------------------------------------------------

STAND_IN = """* level-1 stand-in for the kit's NMOS
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m0 d g s b level1 w=1u l=1u
.ends
.model level1 nmos level=1 vto=0.5 kp=100u
xdut drain gate 0 body sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vgate  gate   0  pwl(0 0 1n 1.5 2n 0.5)
vdrain drain  0  pwl(0 0 1n 0.8 2n 1.3)
vbody  body   0  pwl(0 0 2.5n 0.2)
.control
{filetype}
tran 10p 3n
write devices.raw
.endc
.end
"""


@pytest.mark.parametrize("filetype", ["", "set filetype=ascii"], ids=["binary", "ascii"])
def test_raw_file_of_ngspice(tmp_path, capsys, filetype):
    (tmp_path / "run.sp").write_text(STAND_IN.format(filetype=filetype))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "devices.raw").read_bytes().count(b"Values:" if filetype else b"Binary:") == 1

    status, figures, texts, err = check(tmp_path, capsys)
    assert status == 0, err
    expected = {"gate_source": 1.5, "gate_drain": 0.8, "drain_source": 1.3,
                "junction_forward": 0.2, "junction_reverse": 1.14}
    for quantity, value in expected.items():
        assert abs(figures[f"nmos_{quantity}_v"] - value) < 1e-4, quantity
    assert abs(figures["device_excess_mv"] + 100.0) < 0.01
    assert texts[0].endswith("junction_forward 0.2000 V against a bound of 0.3 V at 2.5000 ns (run.sp:6)")


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def command(*arguments, folder=None):
    environment = {"PATH": os.environ.get("PATH", "")}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "devices.py"), *arguments],
                          capture_output=True, text=True, env=environment)


def test_folder_defaults_to_the_run_folder(tmp_path):
    good(tmp_path)
    result = command("sky130", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("device_excess_mv = -150.000\n")
    assert (tmp_path / "devices.txt").is_file()


@pytest.mark.parametrize("arguments", [(), ("sky130",), ("nokit", "."), ("sky130", ".", "extra")])
def test_usage_errors(arguments):
    result = command(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""

# ------------------------------------------------------------------
# test_netlist.py   bitcell, array and tap schematics
# ------------------------------------------------------------------

import re

import pytest

from geomat.cells import bitcell, tap
from geomat.compiler import netlist, tiler

NAME = "gc_core_8x8"


def text_of(kit, part):
    return netlist.document(kit, part.name, part.netlist)


@pytest.fixture
def core_lines(kit):
    return text_of(kit, tiler.core(kit, 8, 8)).splitlines()


def subcircuit(lines, name):
    """The lines from .subckt name to its .ends."""
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = lines.index(".ends", start)
    return lines[start:end + 1]


def bitcell_calls(lines):
    return [line for line in subcircuit(lines, NAME) if line.startswith("X") and line.split()[-1] == bitcell.NAME]


# ------------------------------------------------------------------
# array
# ------------------------------------------------------------------

def test_core_calls_gc2t_64_times(core_lines):
    assert len(bitcell_calls(core_lines)) == 64


def test_core_has_no_multiplier(core_lines):
    calls = [line for line in core_lines if line.startswith("X") and bitcell.NAME in line.split()]
    assert calls
    assert not [line for line in calls if re.search(r"\bm\s*=", line, re.IGNORECASE)]


def test_core_port_order(kit):
    ports = ([f"WWL{row}" for row in range(8)] + [f"WBL{column}" for column in range(8)]
             + [f"RWL{row}" for row in range(8)] + [f"RBL{column}" for column in range(8)] + ["VDD", "VSS"])
    assert list(tiler.core(kit, 8, 8).terminals) == ports


def test_core_subcircuit_lists_ports_in_order(kit, core_lines):
    header = subcircuit(core_lines, NAME)[0].split()
    assert header[2:] == list(tiler.core(kit, 8, 8).terminals)


def test_core_calls_follow_bitcell_ports(core_lines):
    pattern = re.compile(rf"^X\S+ WWL(\d+) WBL(\d+) RWL\1 RBL\2 VDD VSS {bitcell.NAME}$")
    places = [pattern.match(line).groups() for line in bitcell_calls(core_lines) if pattern.match(line)]
    assert len(set(places)) == 64


# ------------------------------------------------------------------
# bitcell and tap
# ------------------------------------------------------------------

def test_bitcell_ports_and_devices(kit):
    lines = text_of(kit, bitcell.part(kit)).splitlines()
    body = subcircuit(lines, bitcell.NAME)
    assert body[0].split()[2:] == ["WWL", "WBL", "RWL", "RBL", "VDD", "VSS"]

    models = [line.split()[5] for line in body if line.startswith("X")]
    assert sorted(models) == sorted([kit.devices["pmos"].model, kit.devices["nmos"].model])


def test_tap_has_supplies_only(kit):
    lines = text_of(kit, tap.part(kit)).splitlines()
    body = subcircuit(lines, tap.NAME)
    assert body == [f".subckt {tap.NAME} VDD VSS", ".ends"]


# ------------------------------------------------------------------
# operating levels
# ------------------------------------------------------------------

def test_levels_are_deck_parameters(kit):
    lines = netlist.levels(kit).splitlines()
    assert lines[0].startswith("* levels:")
    values = dict(word.split("=") for word in lines[1].split()[1:])
    assert float(values["wbl_one"]) == pytest.approx(kit.levels["write_one"])
    assert float(values["wbl_idle"]) == pytest.approx(kit.levels["bitline_idle"])

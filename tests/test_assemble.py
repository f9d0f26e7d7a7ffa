# ------------------------------------------------------------------
# test_assemble.py   channel stubs, landings and small assemblies
# ------------------------------------------------------------------

import pytest

from geomat.cells import periphery
from geomat.layout.assemble import UP, AssemblyError, Terminal, assemble, check_stubs, spread
from geomat.layout.primitives import Mos, Rows

PITCH     = 0.46
STEP      = 0.005
CELL      = "test_inverter"
TERMINALS = (Terminal("IN", "input", UP), Terminal("OUT", "output", UP), *periphery.SUPPLIES)


# ------------------------------------------------------------------
# stubs on the third metal
# ------------------------------------------------------------------

def test_stubs_of_two_nets_closer_than_the_pitch_are_refused():
    stubs = [("A", 1.0, 0.0, 2.0), ("B", 1.0 + PITCH - STEP, 1.0, 3.0)]
    with pytest.raises(AssemblyError, match="would touch"):
        check_stubs("cell", stubs, PITCH)


def test_stubs_of_two_nets_at_the_pitch_pass():
    check_stubs("cell", [("A", 1.0, 0.0, 2.0), ("B", 1.0 + PITCH, 1.0, 3.0)], PITCH)


def test_stubs_of_one_net_may_overlap():
    check_stubs("cell", [("A", 1.0, 0.0, 2.0), ("A", 1.0 + STEP, 1.0, 3.0)], PITCH)


def test_stubs_of_two_nets_with_disjoint_spans_pass():
    check_stubs("cell", [("A", 1.0, 0.0, 1.0), ("B", 1.0, 1.5, 3.0)], PITCH)


def test_stubs_of_two_nets_meeting_end_to_end_are_refused():
    with pytest.raises(AssemblyError):
        check_stubs("cell", [("A", 1.0, 0.0, 1.0), ("B", 1.0, 1.0, 3.0)], PITCH)


def test_stub_check_looks_at_every_pair():
    stubs = [("A", 1.0, 0.0, 2.0), ("B", 3.0, 0.0, 2.0), ("C", 3.0 + STEP, 1.0, 2.0)]
    with pytest.raises(AssemblyError, match="B and C"):
        check_stubs("cell", stubs, PITCH)


# ------------------------------------------------------------------
# landings of lines coming down
# ------------------------------------------------------------------

def test_landing_moves_right_to_clear_the_pitch():
    found = spread("cell", [("A", 1.0), ("B", 1.2), ("C", 3.0)], 0.5, 0.1)
    assert [net for net, _, _ in found] == ["A", "B", "C"]
    assert [x for _, x, _ in found] == [1.0, 1.2, 3.0]
    assert [landing for _, _, landing in found] == pytest.approx([1.0, 1.5, 3.0])


def test_landing_clear_already_stays():
    found = spread("cell", [("A", 1.0), ("B", 2.0)], 0.5, 0.1)
    assert [landing for _, _, landing in found] == [1.0, 2.0]


def test_landing_that_would_cross_the_next_line_is_refused():
    with pytest.raises(AssemblyError, match="would cross C"):
        spread("cell", [("A", 1.0), ("B", 1.2), ("C", 1.55)], 0.5, 0.1)


def test_landing_just_short_of_the_next_line_passes():
    found = spread("cell", [("A", 1.0), ("B", 1.2), ("C", 1.65)], 0.5, 0.1)
    assert found[1][2] == pytest.approx(1.5)
    assert found[2][2] == pytest.approx(2.0)


# ------------------------------------------------------------------
# small assembly of two blocks
# ------------------------------------------------------------------

def children(kit, layout, low_nets=None):
    """An NMOS device and a PMOS row, together one inverter."""
    low = low_nets or {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"}
    return [
        periphery.block(kit, CELL, "low", Mos("nmos", *kit.periphery["logic_n"]), low, layout),
        periphery.block(kit, CELL, "high", Rows("pmos", *kit.periphery["logic_p"], ((("IN",), ("OUT", "VDD")),)),
                        "VDD", layout),
    ]


def test_child_with_unconnected_terminal_is_refused(kit):
    layout = periphery.shared(None)
    parts = children(kit, layout, {"D": "OUT", "S": "VSS", "B": "VSS"})
    with pytest.raises(AssemblyError, match="low leaves G unconnected"):
        assemble(kit, CELL, parts, list(TERMINALS), layout)


def test_net_that_reaches_no_pin_is_refused(kit):
    layout = periphery.shared(None)
    terminals = list(TERMINALS) + [Terminal("SPARE", "input")]
    with pytest.raises(AssemblyError, match="net SPARE reaches no pin"):
        assemble(kit, CELL, children(kit, layout), terminals, layout)


def test_leading_net_that_is_no_net_of_the_cell_is_refused(kit):
    layout = periphery.shared(None)
    with pytest.raises(AssemblyError, match="NOWHERE"):
        assemble(kit, CELL, children(kit, layout), list(TERMINALS), layout, first=("VDD", "NOWHERE"))


def test_leading_net_takes_the_lowest_track(kit):
    layout = periphery.shared(None)
    _, y_of = assemble(kit, CELL, children(kit, layout), list(TERMINALS), layout, first=("VDD",))
    assert y_of["VDD"] == min(y_of.values())


def test_two_blocks_assemble_into_one_part(kit):
    layout = periphery.shared(None)
    parts = children(kit, layout)
    part, y_of = assemble(kit, CELL, parts, list(TERMINALS), layout)

    # ports and size
    assert part.name == CELL
    assert part.terminals == tuple(terminal.name for terminal in TERMINALS)
    for port in part.ports:
        assert port.edges == ("top",)
        assert port.layer == kit.stack["conductors"][-1]
    assert part.width > 0 and part.height > 0
    assert set(y_of) == {"IN", "OUT", "VDD", "VSS"}

    # netlist: children first, the cell last
    *inner, own = part.netlist
    assert inner == [text for child in parts for text in child.part.netlist]
    lines = own.splitlines()
    assert lines[0] == f".subckt {CELL} IN OUT VDD VSS"
    calls = [line.split() for line in lines if line.startswith("X")]
    assert sorted(call[-1] for call in calls) == sorted(child.part.name for child in parts)
    for child in parts:
        call, = [call for call in calls if call[-1] == child.part.name]
        assert call[0] == f"X{child.name}"
        assert call[1:-1] == [child.nets[terminal] for terminal in child.part.terminals]


def test_spacing_widens_the_track_pitch(kit):
    pitches = {}
    for spacing in (1, 3):
        layout = periphery.shared(None)
        _, y_of = assemble(kit, CELL, children(kit, layout), list(TERMINALS), layout, spacing=spacing)
        low = sorted(y_of.values())
        pitches[spacing] = low[1] - low[0]
    space = kit.rule("metal2_space")
    assert pitches[3] - pitches[1] == pytest.approx(2 * space)
